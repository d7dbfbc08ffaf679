"""Pending rows against the block's layout"""
from pathlib import Path

import pytest

from odeline.checks import pending

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pending"


def test_block_pending_rows_follow_its_layout():
    stale = pending.stale_rows(ROOT / "signoff" / "asdfda.toml", ROOT / "signoff" / "pending", "asdfda:")
    print(f"pending: {len(stale)} stale row(s) of the block")
    assert stale == []


def test_a_stale_row_under_a_layout_is_found():
    stale = pending.stale_rows(CASES / "with_layout.toml", CASES / "stale.pending", "asdfda:")
    assert stale == [(3, "asdfda:spec:s21_min_db")]


def test_the_same_rows_without_a_layout_pass():
    assert pending.stale_rows(CASES / "without_layout.toml", CASES / "stale.pending", "asdfda:") == []


def test_a_cell_layout_counts_as_the_block_layout():
    assert pending.has_layout(CASES / "cell_layout.toml")


@pytest.mark.parametrize("case, words", [("garbled.toml", "not readable TOML"), ("missing.toml", "does not exist")])
def test_unreadable_configuration_fails(case, words):
    with pytest.raises(pending.PendingError, match=words):
        pending.stale_rows(CASES / case, CASES / "stale.pending", "asdfda:")


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match="line 2: the row 'asdfda:layout:symmetry' has no reason"):
        pending.rows(CASES / "no_reason.pending")
