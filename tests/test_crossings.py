"""Crossings runner: summary lines and the sign-off command's row lines as recorded"""

import pytest

from benches.crossings import parse_summary, verdicts


def test_summary_known_answer():
    text = "noise\nring ss_n40C_1v71: f_min_mhz=350.5, overlap_pct=22\nNot a sign-off.\n"
    figures = parse_summary("ring", "ss_n40C_1v71", text)
    assert figures == {"f_min_mhz": ["350.5"], "overlap_pct": ["22"]}


def test_summary_of_a_mismatch_run():
    text = "ring_start tt_025C_1v80 mismatch: swing_min_v=1.69..1.73(sigma 0.009), started=1\n"
    figures = parse_summary("ring_start", "tt_025C_1v80", text)
    assert figures["started (mismatch)"] == ["1"]
    assert figures["swing_min_v (mismatch)"] == ["1.69..1.73(sigma 0.009)"]


def test_summary_of_another_corner_fails():
    with pytest.raises(ValueError):
        parse_summary("ring", "ff_105C_1v71", "ring ss_n40C_1v71: f_min_mhz=350.5\n")


def test_rows_recorded_as_printed():
    text = ("row range_low, met on the schematic: 347 MHz (at most 400) at ss_n40C_1v71\n"
            "row band_overlap, missed on the schematic: 12 % (at least 15) at ss_n40C_1v71\n"
            "row duty, not measured: 1 of 1 runs gave no value\n"
            "ring ss_n40C_1v71: f_min_mhz=347\n")
    lines, missed = verdicts(text)
    assert lines[0].startswith("range_low: met")
    assert len(lines) == 3
    assert missed == 2


def test_no_rows_no_misses():
    assert verdicts("ring c: f_min_mhz=1\n") == ([], 0)


def test_summary_with_a_temperature_and_a_mismatch_line():
    text = ("ring ff_105C_1v71 temp=-40: f_min_mhz=300\n"
            "ring ff_105C_1v71 temp=105: f_min_mhz=250\n"
            "buffer ff_105C_1v71 mismatch: duty_pct=48.7..51.9(sigma 1.04)\n")
    assert parse_summary("ring", "ff_105C_1v71", text) == {"f_min_mhz (temp=-40)": ["300"],
                                                           "f_min_mhz (temp=105)": ["250"]}
    assert parse_summary("buffer", "ff_105C_1v71", text) == {"duty_pct (mismatch)": ["48.7..51.9(sigma 1.04)"]}
