"""Kit metal stack from the ITF file"""
import math
import re
from pathlib import Path

from odeline import tech

EPS0_F_PER_M = 8.8541878128e-12
MU0_H_PER_M = 4e-7 * math.pi
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _fields(path, kind, name, body, wanted):
    fields = dict(re.findall(rf"(\w+)\s*=\s*({NUMBER})(?![\w.])", body))
    missing = [key for key in wanted if key not in fields]
    if missing:
        raise tech.KitError(f"stack file {path}: {kind} {name} has no {', '.join(missing)}")
    values = {key: float(fields[key]) for key in wanted}
    bad = [key for key, value in values.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise tech.KitError(f"stack file {path}: {kind} {name} has a bad {', '.join(bad)}")
    return values


def _text(path):
    path = Path(tech.stack_file() if path is None else path)
    if not path.is_file():
        raise tech.KitError(f"stack file {path} does not exist")
    return path, path.read_text(errors="replace")


def read_stack(path=None):
    """({conductor: {z_um, t_um, rpsq_ohm}}, [(z_lo_um, z_hi_um, er)] of dielectrics, bottom up)."""
    path, text = _text(path)
    rows = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", text, re.M)
    if not rows:
        raise tech.KitError(f"stack file {path} holds no layers")
    # Walk the top-down ITF rows bottom up; a conductor sits on the dielectrics below it
    conductors, dielectrics, z_um = {}, [], 0.0
    for kind, name, body in reversed(rows):
        if kind == "DIELECTRIC":
            fields = _fields(path, kind, name, body, ("THICKNESS", "ER"))
            if fields["ER"] <= 0:
                raise tech.KitError(f"stack file {path}: DIELECTRIC {name} has a bad ER")
            dielectrics.append((z_um, z_um + fields["THICKNESS"], fields["ER"]))
            z_um += fields["THICKNESS"]
        else:
            fields = _fields(path, kind, name, body, ("THICKNESS", "RPSQ"))
            conductors[name] = {"z_um": z_um, "t_um": fields["THICKNESS"], "rpsq_ohm": fields["RPSQ"]}
    return conductors, dielectrics


def read_vias(path=None):
    """{via: {from, to, area_um2, rpv_ohm}} from the ITF's VIA rows."""
    path, text = _text(path)
    vias = {}
    for name, body in re.findall(r"^\s*VIA\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        ends = dict(re.findall(r"(FROM|TO)\s*=\s*(\w+)", body))
        if set(ends) != {"FROM", "TO"}:
            raise tech.KitError(f"stack file {path}: VIA {name} has no FROM or TO")
        fields = _fields(path, "VIA", name, body, ("AREA", "RPV"))
        vias[name] = {"from": ends["FROM"], "to": ends["TO"], "area_um2": fields["AREA"],
                      "rpv_ohm": fields["RPV"]}
    if not vias:
        raise tech.KitError(f"stack file {path} holds no vias")
    return vias


def er_between(dielectrics, z_lo_um, z_hi_um):
    """Series (plate) permittivity of the dielectrics between two heights."""
    if not z_hi_um > z_lo_um:
        raise ValueError(f"no dielectric between {z_lo_um} um and {z_hi_um} um")
    h_over_er = 0.0
    for lo, hi, er in dielectrics:
        part_um = min(hi, z_hi_um) - max(lo, z_lo_um)
        if part_um > 0:
            h_over_er += part_um / er
    return (z_hi_um - z_lo_um) / h_over_er


def gap(conductors, dielectrics, lower, upper):
    """(height um, permittivity) from the top of `lower` (or the substrate) to the bottom of `upper`."""
    for name in (lower, upper):
        if name is not None and name not in conductors:
            raise tech.KitError(f"the stack has no conductor {name}")
    z_lo_um = 0.0 if lower is None else conductors[lower]["z_um"] + conductors[lower]["t_um"]
    z_hi_um = conductors[upper]["z_um"]
    return z_hi_um - z_lo_um, er_between(dielectrics, z_lo_um, z_hi_um)
