"""Cells that the documents cite"""
import re
from pathlib import Path

import pytest

from odeline import library

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"\d+(?:p\d+)?"
CELL_NAME = re.compile(
    rf"\b(?:ind_w{NUMBER}_s{NUMBER}_d{NUMBER}_n\d+"
    rf"|(?:pair_)?nmos_f\d+_w{NUMBER}_l{NUMBER}_m\d+"
    rf"|mirror_\d+to\d+_w{NUMBER}_l{NUMBER}"
    rf"|cmim_w{NUMBER}_l{NUMBER}_r\d+_c\d+"
    rf"|rppd_w{NUMBER}_l{NUMBER}"
    rf"|guard_ring_{NUMBER}x{NUMBER}_r{NUMBER})\b")
# xschem text objects: T {text} x y ...
SCHEMATIC_TEXT = re.compile(r"^T \{(.*?)\}", re.M | re.S)


def cited(text):
    """The cell names a text cites."""
    return set(CELL_NAME.findall(text))


def documents():
    """{path: text} of the README, every document under docs/ and the schematics' text blocks."""
    found = {ROOT / "README.md": (ROOT / "README.md").read_text()}
    for path in sorted((ROOT / "docs").rglob("*.md")):
        found[path] = path.read_text()
    for path in sorted((ROOT / "schematics").glob("*.sch")) + sorted((ROOT / "benches").glob("*.sch")):
        found[path] = "\n".join(SCHEMATIC_TEXT.findall(path.read_text()))
    return found


def stale(texts, cells):
    """{path: sorted names} of the cited names that are not cells."""
    found = {}
    for path, text in texts.items():
        missing = sorted(cited(text) - set(cells))
        if missing:
            found[path] = missing
    return found


def test_every_cited_cell_is_a_cell_of_the_library():
    cells = set(library.builders())
    texts = documents()
    count = sum(len(cited(text)) for text in texts.values())
    print(f"cited cells: {count} names in {len(texts)} files, {len(cells)} cells in the library")
    assert count > 0
    missing = stale(texts, cells)
    assert not missing, "; ".join(f"{path.relative_to(ROOT)}: {', '.join(names)}" for path, names in missing.items())


@pytest.mark.parametrize("text, names", [
    ("the choke ind_w4_s2p1_d94_n4 and pair_nmos_f10_w1p25_l0p13_m3", {"ind_w4_s2p1_d94_n4",
                                                                        "pair_nmos_f10_w1p25_l0p13_m3"}),
    ("`rppd_w12_l2p04`, cmim_w18p2_l18p2_r1_c1.", {"rppd_w12_l2p04", "cmim_w18p2_l18p2_r1_c1"}),
    ("mirror_2to120_w1p25_l0p13 guard_ring_17p88x3p89_r0p36", {"mirror_2to120_w1p25_l0p13",
                                                               "guard_ring_17p88x3p89_r0p36"}),
    ("rows mirror_layout_error_pct, pair_id_imbalance_pct and cmim_c_ratio", set()),
])
def test_names_are_read(text, names):
    assert cited(text) == names


def test_a_resized_cell_is_stale():
    texts = {Path("one.md"): "uses ind_w4_s2p1_d32p32_n2", Path("two.md"): "uses ind_w4_s2p1_d36p34_n2"}
    assert stale(texts, {"ind_w4_s2p1_d36p34_n2"}) == {Path("one.md"): ["ind_w4_s2p1_d32p32_n2"]}
    assert stale(texts, {"ind_w4_s2p1_d32p32_n2"}) == {Path("two.md"): ["ind_w4_s2p1_d36p34_n2"]}


def test_schematic_text_blocks_are_read():
    sheet = 'v {xschem version=3.4.7}\nT {choke ind_w4_s2p1_d94_n4\nsecond line} 10 20 0 0 0.4 0.4 {}\n' \
            'C {ind_w9_s2p1_d99_n2.sym} 0 0 0 0 {name=x1}\n'
    assert cited("\n".join(SCHEMATIC_TEXT.findall(sheet))) == {"ind_w4_s2p1_d94_n4"}
