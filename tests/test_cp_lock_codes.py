"""The pump codes that cp_lock runs, against the logic's default pump table"""

import re
from pathlib import Path

import pytest

from model import pump_table
from model.params import CODES

DECK = Path(__file__).resolve().parent.parent / "benches" / "cp_lock.sp"


def deck_codes(text):
    """The codes of the deck's `compose codes values` line, in its order."""
    found = re.findall(r"^\s*compose\s+codes\s+values\s+(.+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} code lines, one expected")
    return [int(value) for value in found[0].split()]


def test_deck_codes_read_the_compose_line():
    text = "* lock bench\n.control\ncompose codes values 0 1 2 3\nlet m = 0\n.endc\n"
    assert deck_codes(text) == [0, 1, 2, 3]


def test_deck_codes_need_exactly_one_line():
    with pytest.raises(ValueError):
        deck_codes("compose codes values 0 1\ncompose codes values 2\n")
    with pytest.raises(ValueError):
        deck_codes("let codes = vector(3)\n")


def test_cp_lock_runs_every_code_of_the_default_table():
    print(f"reading {DECK.name} and {pump_table.TABLE.name}")
    codes = deck_codes(DECK.read_text())
    used = sorted({code for row in pump_table.read_table() for code in row})
    print(f"deck codes {codes}, table codes {used}")
    assert len(set(codes)) == len(codes)
    assert all(0 <= code < CODES for code in codes)
    assert set(used) <= set(codes)
