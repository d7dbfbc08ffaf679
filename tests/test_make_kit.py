"""make with another kit or no kit"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BLOCK_NETLIST = Path("build/netlist/asdfda.spice")


# copy the sources make needs into a scratch clone, without build/
def _scratch_clone(tmp_path):
    clone = tmp_path / "clone"
    clone.mkdir()
    shutil.copy2(REPO / "Makefile", clone / "Makefile")
    shutil.copytree(REPO / "schematics", clone / "schematics")
    return clone


def _make(clone, tmp_path, environment, *targets):
    env = dict(os.environ)
    env.update(environment)
    env["HOME"] = str(tmp_path / "home")
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    print(f"make {' '.join(targets)} in {clone} with {environment}")
    return subprocess.run(["make", "--no-print-directory", *targets], cwd=clone, env=env,
                          capture_output=True, text=True, timeout=600)


# hold that a shell naming another kit still builds the block's netlist
def test_netlists_build_when_the_shell_names_another_kit(tmp_path):
    clone = _scratch_clone(tmp_path)
    result = _make(clone, tmp_path, {"PDK": "nokit"}, "netlists")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "PDK=nokit from the environment replaced by PDK=ihp-sg13g2" in result.stdout
    netlist = clone / BLOCK_NETLIST
    assert netlist.is_file() and netlist.stat().st_size > 0
    assert ".subckt asdfda" in netlist.read_text()


# hold that the kit's value prints no replacement line
def test_the_kit_itself_is_taken_silently(tmp_path):
    clone = _scratch_clone(tmp_path)
    result = _make(clone, tmp_path, {"PDK": "ihp-sg13g2"}, "-n", "netlists")
    assert result.returncode == 0, result.stderr[-2000:]
    assert "replaced" not in result.stdout


# hold that a missing kit folder stops make and names the folder
def test_missing_kit_folder_stops_make(tmp_path):
    clone = _scratch_clone(tmp_path)
    empty_root = tmp_path / "empty_root"
    empty_root.mkdir()
    result = _make(clone, tmp_path, {"PDK_ROOT": str(empty_root)}, "netlists")
    assert result.returncode != 0
    assert f"kit folder {empty_root}/ihp-sg13g2 is missing" in result.stderr
    assert not (clone / BLOCK_NETLIST).exists()


# hold that an unset PDK_ROOT stops make with its own message
def test_unset_kit_root_stops_make(tmp_path):
    clone = _scratch_clone(tmp_path)
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env["HOME"] = str(tmp_path / "home")
    env.pop("MAKEFLAGS", None)
    result = subprocess.run(["make", "netlists"], cwd=clone, env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


# hold that make puts the build's own environment first on PATH
def test_make_puts_the_build_environment_first_on_path(tmp_path):
    clone = _scratch_clone(tmp_path)
    makefile = clone / "Makefile"
    makefile.write_text(makefile.read_text() + "\nshow-path:\n\t@echo \"$$PATH\"\n")
    result = _make(clone, tmp_path, {}, "show-path")
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.strip().splitlines()[-1].split(":")[0] == str(clone / "build" / "venv" / "bin")

