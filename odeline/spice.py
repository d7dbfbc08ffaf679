"""ngspice runs in their own folders."""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from odeline.tech import kit_root

TIMEOUT_S = 120
# Catch ngspice's own failure lines: it can exit 0 after them
FAILURE = re.compile(r"\berror\b|^\s*fatal\b|simulation\(s\) aborted|singular matrix|timestep too small", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
# Accept a singular matrix that a later gmin or source stepping got past: the operating point converged
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


class SpiceError(RuntimeError):
    """An ngspice run that could not start, failed or said so."""


def _tail(text, lines=6):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-lines:])


def failure_lines(log):
    """ngspice's failure lines of log, less singular-matrix warnings that a later stepping recovered."""
    lines = log.splitlines()
    last_recovery = max((index for index, line in enumerate(lines) if RECOVERED.search(line)), default=-1)
    return [line.strip() for index, line in enumerate(lines)
            if FAILURE.search(line) and not (SINGULAR.search(line) and index < last_recovery)]


def run(deck, kit=None, read=None, timeout_s=TIMEOUT_S):
    """(log, read(folder)) of one batch run of deck in a fresh temporary folder.

    kit names a kit whose .spiceinit goes beside the deck; read, if given, takes what the deck wrote
    before the folder is removed.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ)
    spiceinit = None
    if kit is not None:
        spiceinit = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SpiceError(f"the kit's {spiceinit} is missing")
        environment["PDK"] = kit
    with tempfile.TemporaryDirectory(prefix="ngspice_") as folder:
        if spiceinit is not None:
            shutil.copy(spiceinit, Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(deck)
        try:
            done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                  errors="replace", env=environment, timeout=timeout_s,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice ran past {timeout_s} s") from None
        log = done.stdout + done.stderr
        if done.returncode != 0:
            raise SpiceError(f"ngspice failed: exited with {done.returncode}: {_tail(log)}")
        failures = failure_lines(log)
        if failures:
            raise SpiceError(f"ngspice failed: reported {' | '.join(failures[:3])}")
        return log, (read(Path(folder)) if read is not None else None)
