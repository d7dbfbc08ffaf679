"""Post script of the benches: `python3 benches/figures.py BENCH` reads the vectors that BENCH's deck
wrote with wrdata into $SIGNOFF_DIR (the current folder where that is not set) and prints its
figures as `name = number` (architecture D23). A missing or garbled file exits non-zero with a
message; no figure is ever printed as zero in its place. Each bench adds one function to BENCHES.
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the repo's odeline, installed or not

from odeline.rf.ft import FtError, ft_hz, ft_ratio_min  # noqa: E402
from odeline.wrdata import read_wrdata  # noqa: E402


def _h21(vectors, drain, gate):
    return [i_d / i_g if i_g != 0 else math.nan for i_d, i_g in zip(vectors[f"i({drain})"], vectors[f"i({gate})"])]


# mos: cell -> (tag for the printed names, drain and gate sources of the drawn cell, of the bare device,
# then of the same transistor finger by finger without wiring)
MOS_CELLS = {
    "nmos_f10_w1p25_l0p13_m3": ("f10", "vdf10", "vgf10", "vdb10", "vgb10", "vdw10", "vgw10"),
    "nmos_f14_w1p25_l0p13_m3": ("f14", "vdf14", "vgf14", "vdb14", "vgb14", "vdw14", "vgw14"),
}
MOS_FILE = "mos_ac.txt"


def mos(folder):
    """fT of each drawn cell, its bare device and its fingers without wiring, from h21 = i(drain)/i(gate).

    ft_ratio_min is drawn over bare (the row mos_ft_ratio_min); ft_wiring_ratio_min, drawn over
    finger by finger, is the wiring's cost alone and is informational.
    """
    names = [f"i({source})" for _, *sources in MOS_CELLS.values() for source in sources]
    freq_hz, vectors = read_wrdata(Path(folder) / MOS_FILE, names)
    figures, pairs, wiring_pairs = [], {}, {}
    for cell, (tag, drain_drawn, gate_drawn, drain_bare, gate_bare, drain_fingers, gate_fingers) in MOS_CELLS.items():
        try:
            ft_drawn_hz = ft_hz(freq_hz, _h21(vectors, drain_drawn, gate_drawn))
            ft_bare_hz = ft_hz(freq_hz, _h21(vectors, drain_bare, gate_bare))
            ft_fingers_hz = ft_hz(freq_hz, _h21(vectors, drain_fingers, gate_fingers))
        except FtError as error:
            raise FtError(f"{cell}: {error}") from None
        pairs[cell] = (ft_drawn_hz, ft_bare_hz)
        wiring_pairs[cell] = (ft_drawn_hz, ft_fingers_hz)
        figures += [(f"ft_{tag}_drawn_ghz", ft_drawn_hz / 1e9), (f"ft_{tag}_bare_ghz", ft_bare_hz / 1e9),
                    (f"ft_{tag}_ratio", ft_drawn_hz / ft_bare_hz),
                    (f"ft_{tag}_fingers_ghz", ft_fingers_hz / 1e9),
                    (f"ft_{tag}_wiring_ratio", ft_drawn_hz / ft_fingers_hz)]
    ratio, cell = ft_ratio_min(pairs)
    wiring_ratio, wiring_cell = ft_ratio_min(wiring_pairs)
    figures += [("ft_ratio_min", ratio), ("ft_wiring_ratio_min", wiring_ratio)]
    return figures, f"least fT ratio from {cell}; least wiring ratio from {wiring_cell}"


BENCHES = {"mos": mos}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 benches/figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench, folder = argv[1], os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, note = BENCHES[bench](folder)
    except (OSError, ValueError) as error:  # Garbled and FtError are ValueErrors
        print(f"Error: figures.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
