"""The block's bench step as signoff starts it"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from odeline import tech
from odeline.extract import lines

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / "benches" / "line_step.py"
BLOCK = ROOT / "build" / "netlist" / "asdfda.spice"
CASES = ROOT / "tests" / "cases"
REWRITTEN = ROOT / "tests" / "fixtures" / "signoff_cmim_w18p2_l18p2_r1_c1.spice"
CMIM = "cmim_w18p2_l18p2_r1_c1"
STEP_TIMEOUT_S = 600
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def header():
    """The typical corner's header as signoff writes it."""
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join(["* typical",
                      f".lib {models}/cornerMOSlv.lib mos_tt",
                      f".lib {models}/cornerMOShv.lib mos_tt",
                      f".lib {models}/cornerRES.lib res_typ",
                      f".lib {models}/cornerCAP.lib cap_typ",
                      f".lib {models}/cornerHBT.lib hbt_typ",
                      f".lib {models}/cornerDIO.lib dio_tt",
                      ".temp 27", ".param vdd=1.2",
                      f'.include "{ROOT / "models" / "inductor2.lib"}"']) + "\n"


def step(tmp_path, netlist_text, bench="sp", lines_folder=None, drop=()):
    """(exit code, stdout, stderr) of the step in a run folder of its own, started as signoff starts it."""
    if not BLOCK.is_file() or not (ROOT / "build" / "benches" / "sp.sp").is_file():
        pytest.fail("the block's netlist or bench deck is missing: run make netlists benches first")
    folder = tmp_path / "run"
    folder.mkdir()
    init = tmp_path / "init"
    init.mkdir()
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", init / ".spiceinit")
    (tmp_path / "header.spice").write_text(header())
    (tmp_path / "cells.spice").write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SPICE_USERINIT_DIR=str(init),
                       PDK="ihp-sg13g2")
    for name in drop:
        environment.pop(name, None)
    command = [sys.executable, str(STEP), bench]
    if lines_folder is not None:
        command += ["--lines-folder", str(lines_folder)]
    print(f"line step: {' '.join(command[1:])}")
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=STEP_TIMEOUT_S)
    return run.returncode, run.stdout, run.stderr


def with_extracted_cmim(text):
    """The block's netlist with its C_C cmim as the own extraction that signoff hands over."""
    start = text.index(f".subckt {CMIM} ")
    end = text.index(".ends", start)
    end = text.index("\n", end) + 1
    rewritten = REWRITTEN.read_text()
    cell = rewritten[rewritten.index(".subckt"):]
    return text[:start] + cell + text[end:]


def test_schematic_run_inserts_nothing(tmp_path):
    code, out, err = step(tmp_path, BLOCK.read_text())
    assert code == 0, err[-2000:]
    assert "no line inductance inserted" in out
    figures = dict(FIGURE.findall(out))
    print(f"line step: schematic s21_min_db {figures.get('s21_min_db')}")
    assert {"s21_min_db", "s11_max_db", "s22_max_db", "pdc_mw", "k_min"} <= set(figures)
    assert (tmp_path / "cells.spice").read_text() == (tmp_path / "run" / "cells_lines.spice").read_text()


def test_extracted_cell_gets_its_lines(tmp_path):
    code, out, err = step(tmp_path, with_extracted_cmim(BLOCK.read_text()), lines_folder=CASES)
    assert code == 0, err[-2000:]
    _, table = lines.read_lines(CASES / f"{CMIM}.lines.csv")
    assert f"{CMIM}: {len(table)} sections" in out
    written = (tmp_path / "run" / "cells_lines.spice").read_text()
    for name, value_h in table.items():
        assert re.search(rf"^L{name} {name}_line \S+ {value_h:.6g}$", written, re.M), name
    assert "s21_min_db" in dict(FIGURE.findall(out))


@pytest.mark.parametrize("case, message", [("missing", "is missing"), ("stale", "is stale")])
def test_extracted_cell_with_a_bad_table_fails(tmp_path, case, message):
    folder = tmp_path / "tables"
    folder.mkdir()
    if case == "stale":
        digest_value, table = lines.read_lines(CASES / f"{CMIM}.lines.csv")
        lines.write_lines(folder / f"{CMIM}.lines.csv", digest_value + 1, sorted(table.items()), "stale copy")
    code, out, err = step(tmp_path, with_extracted_cmim(BLOCK.read_text()), lines_folder=folder)
    assert code == 1
    assert message in err and f"{CMIM}.lines.csv" in err
    assert not FIGURE.search(out)


def test_failed_simulation_fails(tmp_path):
    broken = BLOCK.read_text().replace(".subckt asdfda ", ".subckt asdfda_renamed ", 1)
    code, out, err = step(tmp_path, broken)
    assert code == 1 and "ngspice" in err
    assert not FIGURE.search(out)


def test_outside_signoff_fails(tmp_path):
    code, out, err = step(tmp_path, BLOCK.read_text(), drop=("SIGNOFF_DIR",))
    assert code == 1 and "SIGNOFF_DIR is not set" in err


def test_unknown_bench_is_refused(tmp_path):
    code, _, err = step(tmp_path, BLOCK.read_text(), bench="nobench")
    assert code == 2 and "invalid choice" in err
