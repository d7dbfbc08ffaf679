"""The benches' post script (benches/figures.py) loaded as a module, for the tests that call it."""
import importlib.util
from pathlib import Path

FIGURES = Path(__file__).resolve().parent.parent / "benches" / "figures.py"


def load_figures():
    spec = importlib.util.spec_from_file_location("bench_figures", FIGURES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
