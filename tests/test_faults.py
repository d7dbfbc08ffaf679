"""The block's planted faults: each patch applies and changes the netlist"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from odeline.tech import KIT_NAME

REPO = Path(__file__).resolve().parents[1]
FAULTS = sorted((REPO / "tests" / "faults").glob("*.patch"))


def netlist(folder):
    """The block's netlist lines, comments left out, as `make netlists` writes it from folder's schematics."""
    out = folder / "netlist"
    out.mkdir()
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(out), "--rcfile", "schematics/xschemrc",
                           "--tcl", "set top_is_subckt 1; set undo_type memory", "schematics/asdfda.sch"],
                          cwd=folder, capture_output=True, text=True, env=dict(os.environ, PDK=KIT_NAME), stdin=subprocess.DEVNULL)
    assert done.returncode == 0, f"xschem failed: {done.stdout[-500:]} {done.stderr[-500:]}"
    return [line for line in (out / "asdfda.spice").read_text().splitlines() if line and not line.startswith("*")]


def clean_and_faulty(folder, patch):
    """The block's netlist lines from a copy of the schematics, before and after patch."""
    shutil.copytree(REPO / "schematics", folder / "schematics")
    clean = netlist(folder)
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout} {done.stderr}"
    shutil.rmtree(folder / "netlist")
    return clean, netlist(folder)


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_patch_applies_and_changes_the_netlist(tmp_path, patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    clean, faulty = clean_and_faulty(tmp_path, patch)
    changed = sorted(set(faulty) ^ set(clean))
    print(f"fault {patch.stem}: {len(changed)} netlist lines differ, e.g. {changed[:2]}")
    assert changed


def test_three_faults_are_planted():
    assert [path.stem for path in FAULTS] == ["cc_shorted", "df_halved", "lint_scaled"]


# hold that the Lint patch changes the right-hand instance alone, so the halves differ
def test_lint_patch_changes_the_right_hand_instance_only(tmp_path):
    clean, faulty = clean_and_faulty(tmp_path, REPO / "tests" / "faults" / "lint_scaled.patch")
    instance_lines = {line.split()[0]: line for line in clean if line.split()[0].startswith("x")}
    faulty_instances = {line.split()[0]: line for line in faulty if line.split()[0].startswith("x")}
    changed = sorted(name for name in instance_lines if faulty_instances.get(name) != instance_lines[name])
    print(f"lint_scaled changes the instances {changed}")
    assert changed == ["xlir1"]
    assert faulty_instances["xlir1"].split()[-1] == "ind_w8_s2p1_d103p72_n2"
    assert faulty_instances["xlil1"] == instance_lines["xlil1"]
