"""Bench decks netlisted from the testbenches"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "build" / "benches"


class BenchDeckError(RuntimeError):
    """A bench deck that is missing or can't be read as xschem writes it."""


def path(name):
    """The deck that `make benches` writes from benches/tb_NAME.sch."""
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise BenchDeckError(f"{deck} is missing: run `make benches`")
    return deck


def top_level(text):
    """The deck without the subcircuits xschem appends, as signoff drops the deck's copies of the cells."""
    kept, depth = [], 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
            if depth < 0:
                raise BenchDeckError(f"line {number}: .ends with no .subckt")
        elif depth == 0:
            kept.append(line)
    if depth:
        raise BenchDeckError(f"{depth} .subckt without .ends")
    return "\n".join(kept) + "\n"


def text(name):
    """The top level of the deck of bench name."""
    return top_level(path(name).read_text())
