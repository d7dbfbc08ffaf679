"""AS-DFDA decks on the schematic"""
import re
from pathlib import Path

from odeline import bench_decks, library

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "asdfda.spice"
MODEL = ROOT / "models" / "inductor2.lib"
# the specification's corners: transistor, resistor and capacitor sections of the kit's libraries
CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "res_bcs", "cap_bcs"),
    "slow_mos_fast_passives": ("mos_ss", "res_bcs", "cap_bcs"),
    "fast_mos_slow_passives": ("mos_ff", "res_wcs", "cap_wcs"),
}
# line values as drawn in the schematic: inductance between taps (H) and the cells of each line
LINE_CELLS = {
    "lg": ("ind_w6_s2p1_d43p7_n2",),
    "lint": ("ind_w8_s2p1_d72p08_n2",),
    "ld": ("ind_w4_s2p1_d36p34_n2", "ind_w4_s2p1_d36p34_n2"),
}


class DeckError(RuntimeError):
    """A deck of the block that can't be built."""


def netlist():
    if not NETLIST.is_file():
        raise DeckError(f"{NETLIST} is missing: run `make netlists`")
    return NETLIST.read_text()


def with_cells(text):
    """The netlist and an include of each library cell it names without defining it."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
    named = set(re.findall(r"(?m)^x\S+ .* (\S+)$", text)) & set(library.all_cells())
    includes = [f".include {ROOT / 'build' / 'netlist' / (cell + '.spice')}" for cell in sorted(named - defined)]
    return "\n".join([text, *includes])


def deck(bench, text, corner, model=MODEL):
    """The deck of bench (build/benches/BENCH.sp, the cells' copies dropped) with the kit's corner, the
    inductor model and the block put in, as signoff puts them in."""
    if corner not in CORNERS:
        raise DeckError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
    try:
        bench_text = bench_decks.text(bench)
    except bench_decks.BenchDeckError as error:
        raise DeckError(f"bench {bench}: {error}") from None
    mos, res, cap = CORNERS[corner]
    libraries = "\n".join([f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
                           f".include {model}"])
    title, body = bench_text.split("\n", 1)
    return f"{title}\n{libraries}\n{with_cells(text)}\n{body}"
