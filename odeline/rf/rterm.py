"""DC resistance of the drawn rppd cells against the bare kit rppd."""
import math
from pathlib import Path

from odeline.worst import FigureError, ratio_farthest_from_one
from odeline.wrdata import read_wrdata_real

RTERM_FILE = "rterm_dc.txt"
FORCE = "v(f)"
# cell: (tag for the printed names, source in series with the drawn cell, with the bare rppd)
CELLS = {
    "rppd_w12_l2p04": ("w12", "vdw12", "vbw12"),
    "rppd_w6_l2p275": ("w6", "vdw6", "vbw6"),
    "rppd_w2_l38p42": ("w2", "vdw2", "vbw2"),
    "rppd_w6_l3p2": ("w6l3p2", "vdw6l3p2", "vbw6l3p2"),
}


class RtermError(FigureError):
    """An input from which no resistance or ratio can be told."""


def chord_ohm(volts, amps, what="resistor"):
    """Resistance dV/dI between the first and last points of a sweep."""
    if len(volts) != len(amps) or len(volts) < 2:
        raise RtermError(f"{what}: {len(volts)} voltage(s) and {len(amps)} current(s), a chord needs 2 of each")
    delta_v, delta_a = volts[-1] - volts[0], amps[-1] - amps[0]
    if delta_v == 0:
        raise RtermError(f"{what}: the sweep does not move the voltage")
    if delta_a == 0:
        raise RtermError(f"{what}: no current change for {delta_v:g} V: the resistor is open")
    ohm = delta_v / delta_a
    if not math.isfinite(ohm) or ohm <= 0:
        raise RtermError(f"{what}: resistance {ohm!r} ohm is not a positive number")
    return ohm


def figures(folder):
    """(figures, note) of the rterm bench from the file it wrote in folder.

    Each resistance is the chord dV/dI over the bench's sweep. The row rterm_r_ratio has a min and
    a max, so r_ratio is the drawn-to-bare ratio farthest from 1 over the cells.
    """
    names = [FORCE] + [f"i({source})" for _, *sources in CELLS.values() for source in sources]
    _, columns = read_wrdata_real(Path(folder) / RTERM_FILE, "v-sweep", names)
    volts = columns[FORCE]
    # take each cell's drawn and bare resistance, then the worst ratio
    result, pairs = [], {}
    for cell, (tag, drawn_source, bare_source) in CELLS.items():
        r_drawn_ohm = chord_ohm(volts, columns[f"i({drawn_source})"], f"{cell} drawn")
        r_bare_ohm = chord_ohm(volts, columns[f"i({bare_source})"], f"{cell} bare")
        pairs[cell] = (r_drawn_ohm, r_bare_ohm)
        result += [(f"r_{tag}_drawn_ohm", r_drawn_ohm), (f"r_{tag}_bare_ohm", r_bare_ohm),
                   (f"r_{tag}_ratio", r_drawn_ohm / r_bare_ohm)]
    ratio, cell = ratio_farthest_from_one(pairs)
    result.append(("r_ratio", ratio))
    return result, f"ratio farthest from 1 from {cell}"
