"""Straight rppd resistor with contacted heads."""
import math
import re
from dataclasses import dataclass

from odeline import tech
from odeline.layout import geom
from odeline.primitives.guard_ring import fmt_um

PORTS = ("PLUS", "MINUS")
MODEL_FILE = "resistors_mod.lib"
CORNER_FILE = "cornerRES.lib"
# model file sections of the res corners, by the corner names that signoff uses
RES_SECTIONS = {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RppdModelError(ValueError):
    """The kit's rppd model cannot be read as this module reads it."""


@dataclass(frozen=True)
class RppdModel:
    """The kit's rppd resistance terms (b = 0): R = sheet l / (w + width_offset) + 2 head / w."""
    sheet_ohm: float          # per square
    head_ohm_um: float        # one head's resistance times the width
    width_offset_um: float    # electrical over drawn width

    def ohm(self, w_um, l_um):
        return self.sheet_ohm * l_um / (w_um + self.width_offset_um) + 2 * self.head_ohm_um / w_um

    def heads_ohm(self, w_um):
        return 2 * self.head_ohm_um / w_um


def rppd_name(w_um, l_um):
    return f"rppd_w{fmt_um(w_um)}_l{fmt_um(l_um)}"


def models_folder():
    return tech.kit_root() / "libs.tech" / "ngspice" / "models"


def _parameters(text, where):
    """{name: text} of every name=value pair in .param lines and their + continuations."""
    values = {}
    in_param = False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        lowered = line.lower()
        if lowered.startswith(".param"):
            in_param, line = True, line[len(".param"):]
        elif line.startswith("+") and in_param:
            line = line[1:]
        else:
            in_param = False
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values[name.lower()] = value
    if not values:
        raise RppdModelError(f"{where}: no .param lines")
    return values


def _number(text, what, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RppdModelError(f"{where}: {what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RppdModelError(f"{where}: {what} = {text!r} is not finite")
    return value


def read_rppd_model(model_path, corner_path, corner="typ"):
    """RppdModel from the kit's resistor model file (subckt rppd) and its res corner file.

    The head term is the subckt's rzspec over w; the width offset is its weff = w + offset plus the
    model card's xw (in um, as r3_cmc takes it); the sheet resistance is the corner section's value
    of the parameter that the model card's rsh names.
    """
    if corner not in RES_SECTIONS:
        raise RppdModelError(f"unknown res corner {corner!r}: one of {', '.join(RES_SECTIONS)}")
    texts = {}
    for path in (model_path, corner_path):
        try:
            texts[path] = path.read_text(errors="replace")
        except OSError as error:
            raise RppdModelError(f"{path}: cannot be read: {error}") from None
    model_text = texts[model_path]
    blocks = re.findall(r"(?ims)^\s*\.subckt\s+rppd\b(.*?)^\s*\.ends\b", model_text)
    if len(blocks) != 1:
        raise RppdModelError(f"{model_path}: {len(blocks)} subckt rppd blocks, not one")
    block = blocks[0]
    where = f"{model_path} (subckt rppd)"
    parameters = _parameters(block, where)
    for name in ("rzspec", "weff"):
        if name not in parameters:
            raise RppdModelError(f"{where}: no parameter {name}")
    head_ohm_um = _number(parameters["rzspec"], "rzspec", where) * 1e6
    offset = re.fullmatch(rf"w\s*\+\s*({NUMBER})", parameters["weff"])
    if offset is None:
        raise RppdModelError(f"{where}: weff = {parameters['weff']} is not 'w+<offset>'")
    width_offset_um = _number(offset.group(1), "the weff offset", where) * 1e6
    sheet_name = re.findall(r"(?im)^\s*\+\s*rsh\s*=\s*(\w+)", block)
    if len(sheet_name) != 1:
        raise RppdModelError(f"{where}: the model card sets rsh {len(sheet_name)} times, not once")
    # add the model card's own width offset xw to the subckt's: r3_cmc widens W by it once more
    card_xw = re.findall(rf"(?im)^\s*\+\s*xw\s*=\s*({NUMBER})\s*(?:;.*)?$", block)
    if len(card_xw) > 1:
        raise RppdModelError(f"{where}: the model card sets xw {len(card_xw)} times")
    if card_xw:
        width_offset_um += _number(card_xw[0], "xw", where)
    if re.search(r"(?im)^\s*\+\s*xl\s*=", block):
        raise RppdModelError(f"{where}: the model card sets xl, which this reading does not take")
    section_name = RES_SECTIONS[corner]
    sections = re.findall(rf"(?ims)^\s*\.lib\s+{section_name}\s*$(.*?)^\s*\.endl\b", texts[corner_path])
    if len(sections) != 1:
        raise RppdModelError(f"{corner_path}: {len(sections)} sections {section_name}, not one")
    corner_parameters = _parameters(sections[0], f"{corner_path} ({section_name})")
    key = sheet_name[0].lower()
    if key not in corner_parameters:
        raise RppdModelError(f"{corner_path} ({section_name}): no parameter {sheet_name[0]}")
    sheet_ohm = _number(corner_parameters[key], sheet_name[0], f"{corner_path} ({section_name})")
    if sheet_ohm <= 0 or head_ohm_um < 0:
        raise RppdModelError(f"{where}: sheet {sheet_ohm} ohm or head {head_ohm_um} ohm um is not positive")
    return RppdModel(sheet_ohm=sheet_ohm, head_ohm_um=head_ohm_um, width_offset_um=width_offset_um)


def kit_rppd_model(corner="typ"):
    folder = models_folder()
    return read_rppd_model(folder / MODEL_FILE, folder / CORNER_FILE, corner)


def on_grid(value_um):
    """True where a size lies on the kit's drawing grid."""
    grid_um = tech.rule_um("grid")
    return abs(value_um / grid_um - round(value_um / grid_um)) < 1e-6


def length_for_ohm(target_ohm, w_um, model=None):
    """Body length (um, on the kit's grid) that gives target_ohm at width w_um at the typical corner."""
    model = model or kit_rppd_model("typ")
    body_ohm = target_ohm - model.heads_ohm(w_um)
    if body_ohm <= 0:
        raise ValueError(f"{target_ohm} ohm is below the two heads' {model.heads_ohm(w_um):.3g} ohm at w {w_um} um")
    grid_um = tech.rule_um("grid")
    l_um = round(body_ohm * (w_um + model.width_offset_um) / model.sheet_ohm / grid_um) * grid_um
    l_um = round(l_um, 6)
    if l_um < tech.rule_um("Rppd.e") - 1e-9:
        raise ValueError(f"{target_ohm} ohm at w {w_um} um needs l {l_um} um, under the kit's Rppd.e "
                         f"{tech.rule_um('Rppd.e')} um: take a wider body")
    return l_um


def _contact_rows(w_um, cnt_um, space_um, enclosure_um):
    """Lower edges of a column of contacts across the head, centred and on the kit's grid."""
    grid_um = tech.rule_um("grid")
    count = geom.cut_count(w_um, cnt_um, space_um, enclosure_um)
    if count == 0:
        raise ValueError(f"no contact fits across a {w_um} um head")
    used_um = count * cnt_um + (count - 1) * space_um
    # round down: the lower enclosure keeps the rule, the upper one takes the rest
    start_um = math.floor(((w_um - used_um) / 2) / grid_um + 1e-6) * grid_um
    return [round(start_um + k * (cnt_um + space_um), 6) for k in range(count)]


def rppd_termination(layout, w_um, l_um, plate_um):
    """A cell holding one straight rppd of body width w_um and length l_um, ports PLUS and MINUS.

    The body (PolyRes under SalBlock, pSD and EXTBlock) runs along x from 0 to l_um and across y
    from 0 to w_um. Each head is salicided GatPoly as wide as the body, with one column of square
    contacts at the kit's fixed SalBlock-to-contact distance (Rppd.c): no contact bars, so rule
    CntB.h1 has nothing to judge. plate_um is the length along x of each head's Metal1 plate, from
    the contacts' inner enclosure outward; the plate spans the body's width, so the label reaches
    every contact on low-resistance metal. PLUS is the head at x < 0, MINUS the one past l_um.
    """
    for what, value in (("w", w_um), ("l", l_um), ("plate", plate_um)):
        if not on_grid(value):
            raise ValueError(f"{what} {value} um is off the kit's {tech.rule_um('grid')} um grid")
    if w_um < tech.rule_um("Rppd.a") - 1e-9:
        raise ValueError(f"w {w_um} um is under the kit's Rppd.a {tech.rule_um('Rppd.a')} um")
    if l_um < tech.rule_um("Rppd.e") - 1e-9:
        raise ValueError(f"l {l_um} um is under the kit's Rppd.e {tech.rule_um('Rppd.e')} um")
    cnt_um, cnt_space_um = tech.rule_um("Cnt.a"), tech.rule_um("Cnt.b")
    cnt_in_poly_um = tech.rule_um("Cnt.d")
    sal_to_cnt_um = tech.rule_um("Rppd.c")
    sal_over_poly_um = tech.rule_um("Sal.c")
    psd_over_poly_um = tech.rule_um("Rppd.b")
    ext_over_poly_um = tech.rule_um("Rppd.d")
    m1_end_um = tech.rule_um("M1.c1")
    if plate_um < cnt_um + 2 * m1_end_um - 1e-9:
        raise ValueError(f"plate {plate_um} um does not cover a contact with the M1.c1 endcap")
    head_um = sal_to_cnt_um + cnt_um + cnt_in_poly_um

    cell = layout.create_cell(rppd_name(w_um, l_um))
    # draw the body under the salicide block
    geom.box(cell, "PolyRes", 0.0, 0.0, l_um, w_um)
    geom.box(cell, "HeatRes", 0.0, 0.0, l_um, w_um)
    geom.box(cell, "SalBlock", 0.0, -sal_over_poly_um, l_um, w_um + sal_over_poly_um)
    # cover body and heads with implant and extraction marker
    geom.box(cell, "pSD", -head_um - psd_over_poly_um, -psd_over_poly_um,
             l_um + head_um + psd_over_poly_um, w_um + psd_over_poly_um)
    ext_across_um = max(ext_over_poly_um, sal_over_poly_um)
    geom.box(cell, "EXTBlock", -head_um - ext_over_poly_um, -ext_across_um,
             l_um + head_um + ext_over_poly_um, w_um + ext_across_um)
    rows = _contact_rows(w_um, cnt_um, cnt_space_um, cnt_in_poly_um)
    # draw each head: salicided poly, one column of square contacts, Metal1 plate
    for inner_x, outward in ((0.0, -1.0), (l_um, 1.0)):
        geom.box(cell, "GatPoly", inner_x, 0.0, inner_x + outward * head_um, w_um)
        cnt_x1 = inner_x + outward * sal_to_cnt_um
        cnt_x2 = cnt_x1 + outward * cnt_um
        for y in rows:
            geom.box(cell, "Cont", cnt_x1, y, cnt_x2, y + cnt_um)
        plate_x1 = cnt_x1 - outward * m1_end_um
        geom.box(cell, "Metal1", plate_x1, 0.0, plate_x1 + outward * plate_um, w_um)
        label = PORTS[0] if outward < 0 else PORTS[1]
        geom.label(cell, "Metal1.text", label, plate_x1 + outward * plate_um / 2, w_um / 2)
    return cell
