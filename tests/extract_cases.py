"""Test inputs of the extractor"""
import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def load_line():
    """The generator of the 200 um x 8 um TopMetal2 test line, as a module."""
    spec = importlib.util.spec_from_file_location("line_tm2_200x8", CASES / "line_tm2_200x8.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
