"""Datasheet rows read from sign-off item texts"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "datasheet_rows.py"
spec = importlib.util.spec_from_file_location("datasheet_rows", SCRIPT)
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)

ROWS = [{"name": "range_low", "figure": "ring.f_min_mhz", "max": 400},
        {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0},
        {"name": "jitter_stretch", "figure": "model.jitter_ps", "max": 9, "stretch": True}]


def report(*items):
    return {"checks": {"spec": {"items": [{"name": name, "status": status, "text": text}
                                         for name, status, text in items]}}}


def test_item_with_spread():
    parsed = rows.parse_item("293.713 MHz (at most 400) at ff_n40C_1v89 temp=-40; 6 values from 152.91 to 293.71")
    assert parsed["value"] == "293.713" and parsed["unit"] == "MHz"
    assert parsed["limit"] == "at most 400" and parsed["where"] == "ff_n40C_1v89 temp=-40"
    assert (parsed["low"], parsed["high"]) == ("152.91", "293.71")


def test_item_of_one_run_and_negative_value():
    parsed = rows.parse_item("-154.176 dB (at most -140) at tt_025C_1v80")
    assert parsed["value"] == "-154.176" and parsed["count"] is None


def test_garbled_item_fails():
    with pytest.raises(rows.RowError):
        rows.parse_item("there is no [[bench]] named flow yet")


def test_table_keeps_order_and_marks_misses():
    text = rows.table(report(("flow_setup", "fail", "there is no [[bench]] named flow yet"),
                             ("range_low", "pass", "293.713 MHz (at most 400) at ff_n40C_1v89 temp=-40"),
                             ("jitter_stretch", "pass", "6.50806 ps (at most 9) at tt_025C_1v80")), ROWS)
    lines = text.splitlines()[2:]
    assert [line.split("|")[1].strip() for line in lines] == ["range_low", "flow_setup", "jitter_stretch"]
    assert "293.713 MHz, ff_n40C_1v89 temp=-40" in lines[0] and "extracted ring" in lines[0]
    assert "no [[bench]] named flow" in lines[1] and "at least 0" in lines[1] and lines[1].endswith("| fail |")
    assert lines[2].endswith("| stretch |")


def test_row_missing_from_report_fails():
    with pytest.raises(rows.RowError):
        rows.table(report(("range_low", "pass", "293.713 MHz (at most 400) at tt_025C_1v80")), ROWS)


def test_splice_needs_both_markers():
    text = f"intro\n{rows.BEGIN}\nold\n{rows.END}\nafter\n"
    spliced = rows.splice(text, "| new |", "a run")
    assert "old" not in spliced and "| new |" in spliced and spliced.endswith("after\n")
    with pytest.raises(rows.RowError):
        rows.splice("no markers", "| new |", "a run")
    with pytest.raises(rows.RowError):
        rows.splice(f"{rows.END}\n{rows.BEGIN}", "| new |", "a run")


def test_stretch_row_read_from_notes():
    data = report(("range_low", "pass", "293.713 MHz (at most 400) at tt_025C_1v80"))
    data["checks"]["spec"]["notes"] = ["stretch row jitter_stretch, met on the schematic: 6.50806 ps (at most 9) at "
                                       "tt_025C_1v80"]
    text = rows.table(data, [ROWS[0], ROWS[2]])
    assert "6.50806 ps, tt_025C_1v80" in text.splitlines()[3] and text.endswith("| stretch |")
