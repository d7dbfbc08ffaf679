"""AS-DFDA design study: the recorded attempts"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odeline import library  # noqa: E402
from odeline.blocks import asdfda  # noqa: E402
from odeline.models import inductor  # noqa: E402
from odeline.rf import sparams  # noqa: E402
from odeline.spice import run  # noqa: E402
from odeline.tech import KIT_NAME  # noqa: E402

ROWS = ("s21_min_db", "s11_max_db", "s22_max_db", "pdc_mw", "k_min")
LG, LINT, LD, HALF = "ind_w6_s2p1_d39p86_n2", "ind_w8_s2p1_d66_n2", "ind_w8_s2p1_d86p56_n2", "ind_w4_s2p1_d33p22_n2"


def swap(text, instance, line):
    """The netlist with one instance line of the block replaced."""
    found = re.subn(rf"(?m)^{instance} .*$", line, text)
    if found[1] != 1:
        raise SystemExit(f"study: instance {instance} is not in {asdfda.NETLIST}")
    return found[0]


def spiral(l_h):
    """An inductor2 instance's parameters at l_h, as the model draws it."""
    for w_um, turns in ((8.0, 2), (6.0, 2), (4.0, 2), (8.0, 1)):
        try:
            d_um = inductor.diameter_for(l_h, w_um, 2.1, turns)
        except ValueError:
            continue
        return f"w={w_um:g}e-6 s=2.1e-6 d={d_um:g}e-6 nr_r={turns}"
    raise SystemExit(f"study: no drawable spiral of {l_h * 1e9:.3f} nH")


def first(text):
    """The analysis's proposed lines, each end section as large as a whole one, no centre resistor."""
    for instance in ("xlg0", "xlg2"):
        nodes = {"xlg0": "g_in gt1", "xlg2": "gt2 g_end"}[instance]
        text = swap(text, instance, f"{instance} {nodes} {LG}")
    for instance, nodes in (("xlil0", "idle_l dl1"), ("xlil2", "dl2 ASL"), ("xlir0", "idle_r dr1"),
                            ("xlir2", "dr2 ASR"), ("xlf0", "ASL fg1"), ("xlf2", "fg2 ASR")):
        text = swap(text, instance, f"{instance} {nodes} {LINT}")
    return drain_line_whole(text, LD)


def drain_line_whole(text, end_cell):
    """One Ld between the dual-feed drains in place of the two halves and their centre resistor."""
    text = swap(text, "xld0", f"xld0 comb DFD_L {end_cell}")
    text = swap(text, "xld3", f"xld3 DFD_R comb {end_cell}")
    text = swap(text, "xld1", f"xld1 DFD_L DFD_R {LD}")
    text = swap(text, "xld2", "")
    return swap(text, "xrc", "")


def halves(text):
    """Half sections at every line end (Lg/2 as a one-turn spiral of its own), no centre resistor."""
    for instance, nodes in (("xlg0", "g_in gt1"), ("xlg2", "gt2 g_end")):
        text = swap(text, instance, f"x{instance[1:]} {nodes} sub! inductor2 {spiral(0.155e-9)}")
    return drain_line_whole(text, "ind_w6_s2p1_d44p82_n2")


ATTEMPTS = {
    "1 first": first,
    "2 half sections": halves,
    "3 centre resistor (the schematic)": lambda text: text,
}


def main():
    if set(library.SPIRAL_CELLS) < {LG, LINT, LD, HALF}:
        raise SystemExit("study: a spiral cell of the attempts is not in the library")
    text = asdfda.netlist()
    print("attempt | corner | " + " | ".join(ROWS))
    for name, change in ATTEMPTS.items():
        netlist = change(text)
        for corner in asdfda.CORNERS:
            _, (figures, _) = run(asdfda.deck("sp", netlist, corner), kit=KIT_NAME, read=sparams.figures)
            values = dict(figures)
            print(f"{name} | {corner} | " + " | ".join(f"{values[row]:.2f}" for row in ROWS), flush=True)


if __name__ == "__main__":
    main()
