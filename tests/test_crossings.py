"""Crossings runner: summary lines and row verdicts"""

import math

import pytest

from model.crossings import judge, parse_summary

TABLE = {"ring.f_min_mhz": [("range_low", None, 400)], "buffer.duty_pct": [("duty", 45, 55)]}


def test_summary_known_answer():
    text = "noise\nring ss_n40C_1v71: f_min_mhz=350.5, overlap_pct=22\nNot a sign-off.\n"
    figures = parse_summary("ring", "ss_n40C_1v71", text)
    print(figures)
    assert figures == {"f_min_mhz": [350.5], "overlap_pct": [22.0]}


def test_summary_of_another_corner_fails():
    with pytest.raises(ValueError):
        parse_summary("ring", "ff_105C_1v71", "ring ss_n40C_1v71: f_min_mhz=350.5\n")


def test_garbled_value_reads_nan_and_misses():
    figures = parse_summary("ring", "c", "ring c: f_min_mhz=abc\n")
    assert math.isnan(figures["f_min_mhz"][0])
    _, missed = judge("ring", figures, TABLE)
    assert missed == 1


@pytest.mark.parametrize("values, missed", [([350.0], 0), ([401.0], 1), ([350.0, 401.0], 1), ([401.0, 350.0], 1)])
def test_max_row(values, missed):
    lines, count = judge("ring", {"f_min_mhz": values}, TABLE)
    print(lines)
    assert count == missed


@pytest.mark.parametrize("value, missed", [(44.9, 1), (45.0, 0), (55.0, 0), (55.1, 1)])
def test_range_row(value, missed):
    assert judge("buffer", {"duty_pct": [value]}, TABLE)[1] == missed
