"""AS-DFDA at both substrate bounds"""
import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from odeline import spice
from odeline.blocks import asdfda
from odeline.extract import lines
from odeline.models import inductor
from odeline.rf import noise, p1db, sparams, split
from odeline.tech import KIT_NAME, KitError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "asdfda.limits.toml"
PENDING = ROOT / "signoff" / "pending"
OUT = ROOT / "build" / "bounds"
# spiral substrate: the network derived from the stack, or its top held at ground
BOUNDS = {"derived": False, "shorted": True}
BENCHES = {"sp": sparams.figures, "split": split.figures}
# stretch figures, printed only: (bench, figure, temperature C or None, least is worst)
STRETCH = {
    "s21_min_22g_db": ("sp", "s21_min_22g_db", None, True),
    "nf_max_db": ("noise", "nf_max_db", None, False),
    "op1db_min_dbm": ("p1db", "op1db_min_dbm", None, True),
    "gd_ripple_ps": ("sp", "gd_ripple_ps", None, False),
    "mu_min": ("sp", "mu_min", None, True),
    "s21_min_db at -40 C": ("sp", "s21_min_db", -40, True),
    "s21_min_db at 125 C": ("sp", "s21_min_db", 125, True),
}
STRETCH_BENCHES = {"sp": sparams.figures, "noise": noise.figures, "p1db": p1db.figures}
SHORTED_MODEL = "inductor2_shorted.lib"
# the block's own extractions, one at each bound, each with its lines file beside it
EXTRACTED = {"derived": ROOT / "build" / "extracted" / "asdfda.spice",
             "shorted": ROOT / "build" / "extracted" / "shorted" / "asdfda.spice"}
# the spiral subckts of an extraction made with --sub-short say so
SHORTED_MARK = "(--sub-short)"
MISS_PREFIX = "miss:bound_"


class BoundsError(RuntimeError):
    """A run, limit or pending row from which the bounds table can't be made."""


def binding_rows(text):
    """{row: (bench, figure, least or None, greatest or None)} of the binding rows judged at every corner."""
    try:
        specs = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise BoundsError(f"limits: {error}") from None
    rows = {}
    for spec in specs:
        if spec.get("stretch") or "samples" in spec or "at" in spec:
            continue
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench not in BENCHES:
            continue
        least, greatest = spec.get("min"), spec.get("max")
        if least is None and greatest is None:
            raise BoundsError(f"limits: row {spec.get('name')} has neither min nor max")
        rows[spec["name"]] = (bench, figure, least, greatest)
    if not rows:
        raise BoundsError("limits: no binding row of the sp or split bench")
    return rows


def worst(values, least, greatest):
    """(value, corner) of values {corner: value} farthest towards the row's limit."""
    if not values:
        raise BoundsError("no corner has a value")
    pick = min if least is not None else max
    corner = pick(values, key=values.get)
    return values[corner], corner


def met(value, least, greatest):
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def listed_bound_misses(text):
    """Rows that signoff/pending lists as missed at the shorted bound."""
    return {line.split()[0][len(MISS_PREFIX):] for line in text.splitlines()
            if line.startswith(MISS_PREFIX) and len(line.split()) > 1}


def judge(rows, figures, listed):
    """[(row, bound, value, corner, verdict)] and the errors: a shorted-bound miss not listed, or listed and met.

    figures is {(bound, corner, bench): {figure: value}}; the derived bound is printed only, as signoff
    judges it.
    """
    lines, errors = [], []
    corners = sorted({corner for _, corner, _ in figures})
    for row, (bench, figure, least, greatest) in rows.items():
        for bound in BOUNDS:
            values = {}
            for corner in corners:
                printed = figures.get((bound, corner, bench))
                if printed is None or figure not in printed:
                    raise BoundsError(f"{bench} at {corner}, {bound} bound: no figure {figure}")
                values[corner] = printed[figure]
            value, corner = worst(values, least, greatest)
            ok = met(value, least, greatest)
            if bound == "derived":
                verdict = "met" if ok else "missed (signoff judges it)"
            elif ok:
                verdict = "met"
                if row in listed:
                    errors.append(f"{row} is met at the shorted bound ({value:.4g} at {corner}) but "
                                  f"signoff/pending lists {MISS_PREFIX}{row}: remove the row")
            else:
                verdict = "missed, listed" if row in listed else "missed, not listed"
                if row not in listed:
                    errors.append(f"{row} misses at the shorted bound ({value:.4g} at {corner}) and "
                                  f"signoff/pending has no {MISS_PREFIX}{row} row")
            lines.append((row, bound, value, corner, verdict))
    return lines, errors


def table_text(rows, figures, judged):
    """Markdown: every figure of every bench at each corner and bound, then the worst of each row."""
    corners = sorted({corner for _, corner, _ in figures})
    parts = ["# AS-DFDA at both substrate bounds", ""]
    for bench in BENCHES:
        names = sorted({name for (_, _, b), printed in figures.items() if b == bench for name in printed})
        parts += [f"## {bench}", "", "| bound | corner | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        for bound in BOUNDS:
            for corner in corners:
                printed = figures.get((bound, corner, bench), {})
                parts.append(f"| {bound} | {corner} | "
                             + " | ".join(f"{printed[name]:.4g}" if name in printed else "" for name in names) + " |")
        parts.append("")
    parts += ["## Binding rows, worst over the corners", "", "| row | limit | bound | worst | where | verdict |",
              "|---|---|---|---|---|---|"]
    for row, bound, value, corner, verdict in judged:
        _, _, least, greatest = rows[row]
        limit = f"at least {least:g}" if least is not None else f"at most {greatest:g}"
        parts.append(f"| {row} | {limit} | {bound} | {value:.4g} | {corner} | {verdict} |")
    return "\n".join(parts) + "\n"


def model_for(bound, folder):
    """The inductor model file of bound: the committed one, or a copy written with the substrate shorted."""
    if not BOUNDS[bound]:
        return asdfda.MODEL
    path = Path(folder) / SHORTED_MODEL
    path.write_text(inductor.library_text(sub_short=True))
    return path


def extracted_netlist(bound, paths=EXTRACTED):
    """The own extraction of bound with each listed section's L put in series with its R, as the line step
    does for signoff; a missing or stale file, or an extraction of the other bound, fails."""
    path = Path(paths[bound])
    if not path.is_file():
        raise BoundsError(f"{path} is missing: run `make extract`")
    text = path.read_text()
    if not lines.digest_cards(text):
        raise BoundsError(f"{path} holds no extract_digest card: it is no own extraction")
    if (SHORTED_MARK in text) != BOUNDS[bound]:
        raise BoundsError(f"{path} is an extraction of the other bound: the {bound} bound needs "
                          f"{'' if BOUNDS[bound] else 'no '}{SHORTED_MARK}")
    try:
        split_text, _ = lines.split(text, path.parent)
    except lines.LinesError as error:
        raise BoundsError(f"{bound} bound: {error}") from None
    return split_text


def run_all(netlists, corners, models, jobs, progress=print):
    """{(bound, corner, bench): {figure: value}}, one ngspice run per bound, corner and bench, each bound on
    its own netlist."""
    tasks = [(bound, corner, bench) for bound in BOUNDS for corner in corners for bench in BENCHES]

    def one(task):
        bound, corner, bench = task
        started = time.monotonic()
        deck = asdfda.deck(bench, netlists[bound], corner, models[bound])
        _, (printed, _) = spice.run(deck, kit=KIT_NAME, read=BENCHES[bench])
        progress(f"bounds: {bench} at {corner}, {bound} bound, {time.monotonic() - started:.1f} s")
        return task, dict(printed)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks))


def run_stretch(netlists, corners, models, jobs, progress=print):
    """{(bound, corner, bench, temperature): {figure: value}} of the stretch rows' runs."""
    tasks = sorted({(bound, corner, bench, temp) for bound in BOUNDS for corner in corners
                    for bench, _, temp, _ in STRETCH.values()}, key=str)

    def one(task):
        bound, corner, bench, temp = task
        started = time.monotonic()
        deck = asdfda.deck(bench, netlists[bound], corner, models[bound])
        if temp is not None:
            title, body = deck.split("\n", 1)
            deck = f"{title}\n.temp {temp}\n{body}"
        _, (printed, _) = spice.run(deck, kit=KIT_NAME, read=STRETCH_BENCHES[bench], timeout_s=900)
        progress(f"bounds: {bench} at {corner}, {temp if temp is not None else 27} C, {bound} bound, "
                 f"{time.monotonic() - started:.1f} s")
        return task, dict(printed)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, tasks))


def stretch_text(figures, corners):
    """Markdown: the worst of each stretch row over the corners at each bound."""
    parts = ["# AS-DFDA stretch rows at both substrate bounds (printed only)", "",
             "| row | bound | worst | where |", "|---|---|---|---|"]
    for row, (bench, figure, temp, least_is_worst) in STRETCH.items():
        for bound in BOUNDS:
            values = {corner: figures[(bound, corner, bench, temp)][figure] for corner in corners}
            pick = min if least_is_worst else max
            corner = pick(values, key=values.get)
            parts.append(f"| {row} | {bound} | {values[corner]:.4g} | {corner} |")
    return "\n".join(parts) + "\n"


def cores():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.blocks.bounds",
                                     description="The block's sp and split figures at both substrate bounds.")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder of the table (default {OUT})")
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at a time (default: the cores)")
    parser.add_argument("--stretch", action="store_true",
                        help="also run the stretch rows (noise, P1dB, -40 and 125 C) into stretch.md")
    parser.add_argument("--schematic", action="store_true",
                        help="run the schematic with the model at each bound, not the two own extractions")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        rows = binding_rows(LIMITS.read_text())
        listed = listed_bound_misses(PENDING.read_text())
        arguments.out.mkdir(parents=True, exist_ok=True)
        if arguments.schematic:
            models = {bound: model_for(bound, arguments.out) for bound in BOUNDS}
            netlists = {bound: asdfda.netlist() for bound in BOUNDS}
        else:
            # the extractions carry each spiral's shunt network as elements: one model at both bounds
            models = {bound: asdfda.MODEL for bound in BOUNDS}
            netlists = {bound: extracted_netlist(bound) for bound in BOUNDS}
        figures = run_all(netlists, list(asdfda.CORNERS), models, arguments.jobs)
        judged, errors = judge(rows, figures, listed)
    except (BoundsError, asdfda.DeckError, spice.SpiceError, KitError, OSError, ValueError) as error:
        print(f"bounds FAIL: {error}", flush=True)
        return 1
    text = table_text(rows, figures, judged)
    (arguments.out / "table.md").write_text(text)
    print(text, end="")
    for error in errors:
        print(f"bounds FAIL: {error}")
    if errors:
        return 1
    print(f"bounds: wrote {arguments.out / 'table.md'}; every shorted-bound miss is listed in signoff/pending")
    if arguments.stretch:
        try:
            stretch = run_stretch(netlists, list(asdfda.CORNERS), models, arguments.jobs)
        except (asdfda.DeckError, spice.SpiceError, KitError, OSError, ValueError) as error:
            print(f"bounds FAIL: stretch rows: {error}", flush=True)
            return 1
        text = stretch_text(stretch, list(asdfda.CORNERS))
        (arguments.out / "stretch.md").write_text(text)
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
