"""Helpers of the bench tests: the post script as a module, numbers ngspice printed"""
import importlib.util
import re
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parent.parent / "benches" / "figures.py"


def load_figures():
    spec = importlib.util.spec_from_file_location("bench_figures", FIGURES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(log, name):
    """The one number ngspice printed as `name = value` in log; none or several fail the test."""
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(values) != 1:
        pytest.fail(f"ngspice printed {name} {len(values)} times, not once")
    return float(values[0])
