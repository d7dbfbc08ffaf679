"""AS-DFDA design study: the re-centring attempts at both substrate bounds"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from odeline import spice  # noqa: E402
from odeline.blocks import asdfda, bounds  # noqa: E402
from odeline.models import inductor  # noqa: E402
from odeline.rf import sparams  # noqa: E402
from odeline.tech import KIT_NAME  # noqa: E402

ROWS = ("s21_min_db", "s11_max_db", "s22_max_db", "pdc_mw", "k_min")
WORST = {"s21_min_db": min, "s11_max_db": max, "s22_max_db": max, "pdc_mw": max, "k_min": min}
OUT = ROOT / "build" / "study"
# spiral instances of each line: inductance (H), trace width (um), turns; spacing 2.1 um
LINES = {
    "lg": (("xlg1",), 0.31e-9, 6.0, 2),
    "lint": (("xlil1", "xlir1", "xlf1"), 0.52e-9, 8.0, 2),
    "half": (("xlg0", "xlg2", "xlil0", "xlil2", "xlir0", "xlir2", "xlf0", "xlf2", "xld1", "xld2"), 0.26e-9, 4.0, 2),
    "ld_end": (("xld0", "xld3"), 0.35e-9, 6.0, 2),
    "choke": (("xlcl", "xlcr", "xlcd"), 3.5e-9, 4.0, 4),
}
BIAS_LINE = ".param ibias_as_a=286u ibias_df_a=286u"


def with_spirals(text, scale=1.0, choke_h=None):
    """The netlist with every spiral drawn by the model at its line's inductance times scale."""
    for line, (instances, l_h, w_um, turns) in LINES.items():
        if line == "choke":
            l_h = choke_h or l_h
        else:
            l_h *= scale
        d_um = inductor.diameter_for(l_h, w_um, 2.1, turns)
        for instance in instances:
            found = re.search(rf"(?m)^{instance} (\S+) (\S+) (\S+) \S+$", text)
            if found is None:
                raise SystemExit(f"study: instance {instance} is not in {asdfda.NETLIST}")
            text = text.replace(found.group(0), f"{instance} {found.group(1)} {found.group(2)} {found.group(3)} "
                                                 f"inductor2 w={w_um:g}e-6 s=2.1e-6 d={d_um:g}e-6 nr_r={turns}")
    return text


CHOKES = ("xlcl", "xlcr", "xlcd")


def with_chokes(text, l_h, w_um, s_um, turns, parts=1):
    """The netlist with each choke drawn by the model at l_h, as one spiral or parts spirals in series."""
    d_um = inductor.diameter_for(l_h / parts, w_um, s_um, turns)
    size = f"inductor2 w={w_um:g}e-6 s={s_um:g}e-6 d={d_um:g}e-6 nr_r={turns}"
    for instance in CHOKES:
        found = re.search(rf"(?m)^{instance} (\S+) (\S+) (\S+) \S+$", text)
        if found is None:
            raise SystemExit(f"study: instance {instance} is not in {asdfda.NETLIST}")
        nodes = [found.group(1)] + [f"{instance}_{k}" for k in range(1, parts)] + [found.group(2)]
        lines = [f"{instance}_{k} {a} {b} {found.group(3)} {size}" for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]
        text = text.replace(found.group(0), "\n".join(lines))
    return text


ATTEMPTS = {
    # (netlist change, bias current A)
    "0 each spiral at its line's inductance": (lambda text: with_spirals(text), 286e-6),
    "1 bias up 8 %": (lambda text: with_spirals(text), 309e-6),
    "2 line spirals x1.1": (lambda text: with_spirals(text, 1.1), 286e-6),
    "3 line spirals x1.1, chokes 3.0 nH": (lambda text: with_spirals(text, 1.1, 3.0e-9), 286e-6),
    "4 chokes 1.5 nH, w 3, s 2.5 um, 3 turns": (lambda text: with_chokes(text, 1.5e-9, 3.0, 2.5, 3), 286e-6),
    "5 chokes 2.0 nH, w 3, s 3 um, 4 turns": (lambda text: with_chokes(text, 2.0e-9, 3.0, 3.0, 4), 286e-6),
    "6 chokes two 1.5 nH in series, w 3, s 2.5 um, 3 turns": (lambda text: with_chokes(text, 3.0e-9, 3.0, 2.5, 3, 2),
                                                              286e-6),
    "the schematic": (lambda text: text, 286e-6),
}


def main(argv):
    only = argv[1:]
    OUT.mkdir(parents=True, exist_ok=True)
    models = {bound: bounds.model_for(bound, OUT) for bound in bounds.BOUNDS}
    text = asdfda.netlist()
    print("attempt | bound | " + " | ".join(ROWS) + " | corner of the least S21")
    for name, (change, bias_a) in ATTEMPTS.items():
        if only and not any(name.startswith(prefix) for prefix in only):
            continue
        netlist = change(text)
        for bound in bounds.BOUNDS:
            values = {}
            for corner in asdfda.CORNERS:
                deck = asdfda.deck("sp", netlist, corner, models[bound])
                if BIAS_LINE not in deck:
                    raise SystemExit(f"study: the sp deck no longer sets the bias as '{BIAS_LINE}'")
                deck = deck.replace(BIAS_LINE, f".param ibias_as_a={bias_a:g} ibias_df_a={bias_a:g}")
                _, (figures, _) = spice.run(deck, kit=KIT_NAME, read=sparams.figures)
                values[corner] = dict(figures)
            worst = {row: WORST[row](values[corner][row] for corner in values) for row in ROWS}
            corner = min(values, key=lambda key: values[key]["s21_min_db"])
            print(f"{name} | {bound} | " + " | ".join(f"{worst[row]:.2f}" for row in ROWS) + f" | {corner}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
