"""ngspice runs: a good deck, and each way a run fails."""
import pytest

from odeline import spice
from odeline.tech import KitError

GOOD = "* divider\nV1 a 0 DC 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\nwrdata out.txt v(b)\n.endc\n.end\n"


def test_good_deck_gives_its_log_and_what_it_wrote():
    log, written = spice.run(GOOD, read=lambda folder: (folder / "out.txt").read_text())
    print(f"ngspice log tail: {log.strip().splitlines()[-1]}")
    assert "v(b) = 5" in log
    assert written.strip()


def test_kit_deck_runs_beside_the_kit_spiceinit():
    log, _ = spice.run(GOOD, kit="ihp-sg13g2")
    assert "v(b) = 5" in log


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(GOOD)


def test_non_zero_exit_fails():
    with pytest.raises(spice.SpiceError, match="exited with"):
        spice.run("* bad value\nV1 a 0 DC 0\nR1 a 0 abc\n.end\n")


def test_error_line_with_exit_zero_fails():
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(GOOD.replace("wrdata out.txt v(b)", "wrdata out.txt v(nonode)"))


def test_time_out_fails():
    slow = "* slow\nV1 a 0 SIN(0 1 1k)\nR1 a 0 1k\n.control\ntran 1n 10\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ran past 1 s"):
        spice.run(slow, timeout_s=1)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        spice.run(GOOD, kit="nokit")


# hold a singular matrix to a failure unless gmin or source stepping recovered it later
def test_singular_matrix_recovered_by_stepping_passes():
    log = "Warning: singular matrix:  check node n1\nNote: Starting dynamic gmin stepping\n" \
          "Note: Dynamic gmin stepping completed\n"
    assert spice.failure_lines(log) == []


def test_singular_matrix_without_recovery_fails():
    log = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node n1\n"
    assert spice.failure_lines(log) == ["Warning: singular matrix:  check node n1"]


def test_recovery_does_not_excuse_other_failures():
    log = "Error: unknown subckt: x1\nWarning: singular matrix\nNote: Dynamic gmin stepping completed\n"
    assert spice.failure_lines(log) == ["Error: unknown subckt: x1"]
