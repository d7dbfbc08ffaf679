"""Line step of the block's benches"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the repo's odeline, installed or not
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402

from odeline import bench_decks, spice  # noqa: E402
from odeline.extract import lines  # noqa: E402

LINES_FOLDER = ROOT / "build" / "extracted"
DECK = "run.sp"
NETLIST = "cells_lines.spice"
LOG = "run.log"
TIMEOUT_S = 1800


class StepError(RuntimeError):
    """A run that can't be made or whose simulation failed."""


def body(bench):
    """The testbench's deck without its title, its copies of the cells and its .end."""
    kept = bench_decks.text(bench).splitlines()[1:]
    return [line for line in kept if line.strip().lower() != ".end"]


def header_params(header):
    """The header's .param cards, written again after the testbench's own defaults so that signoff's win."""
    return [line for line in header.splitlines() if line.strip().lower().startswith(".param")]


def deck(bench, header, netlist_name):
    """The run's deck: signoff's header, the netlist with its lines, the testbench."""
    return "\n".join([f"* {bench}: written by benches/line_step.py from signoff's header and netlist and "
                      f"build/benches/{bench}.sp", header.rstrip(), f".include {netlist_name}", *body(bench),
                      *header_params(header), ".end"]) + "\n"


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise StepError(f"{name} is not set: run this step as a signoff command bench")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise StepError(f"{name} names {path}, which does not exist")
    return path


def simulate(folder):
    """Run ngspice once on the deck in folder; a StepError when it fails or says so."""
    # take signoff's own init from SPICE_USERINIT_DIR: the same options and models as its deck runs
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                              errors="replace", timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StepError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StepError(f"ngspice ran past {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    if done.returncode != 0:
        raise StepError(f"ngspice exited with {done.returncode}; see {folder / LOG}")
    failures = spice.failure_lines(log)
    if failures:
        raise StepError(f"ngspice reported {' | '.join(failures[:3])}; see {folder / LOG}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 benches/line_step.py",
                                     description="Run a bench of the block as a signoff command bench, with each "
                                                 "listed line section's L in series with its R.")
    parser.add_argument("bench", choices=sorted(figures.BENCHES))
    parser.add_argument("--lines-folder", default=str(LINES_FOLDER),
                        help="the folder of CELL.lines.csv (default: build/extracted)")
    arguments = parser.parse_args(argv[1:])
    bench = arguments.bench
    try:
        folder = environment_path("SIGNOFF_DIR")
        header = environment_path("SIGNOFF_HEADER").read_text()
        netlist = environment_path("SIGNOFF_NETLIST")
        text, log = lines.split(netlist.read_text(), arguments.lines_folder)
        for line in log:
            print(f"line step: {line}")
        (folder / NETLIST).write_text(text)
        (folder / DECK).write_text(deck(bench, header, NETLIST))
        print(f"line step: running ngspice on {folder / DECK}")
        simulate(folder)
    except (StepError, lines.LinesError, bench_decks.BenchDeckError, OSError) as error:
        print(f"Error: line_step.py {bench}: {error}", file=sys.stderr)
        return 1
    return figures.main(["figures.py", bench])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
