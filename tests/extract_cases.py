"""Test inputs of the extractor"""
import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def load_case(name):
    """The generator tests/cases/NAME.py, as a module."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_line():
    """The generator of the 200 um x 8 um TopMetal2 test line, as a module."""
    return load_case("line_tm2_200x8")


def load_block():
    """The generator of the small block of a spiral, a cmim and an rppd, as a module."""
    return load_case("extract_block")
