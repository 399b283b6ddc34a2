"""Lock flag from a held offset"""

import json

import pytest

from benches.offset_lock import lock_rises, worst_offsets
from model.errors import MeasureError


def test_lock_rises_after_sixteen_cycles_in_a_row():
    assert lock_rises([1] * 16)
    assert not lock_rises([1] * 15)
    assert not lock_rises([1] * 8 + [0] + [1] * 8)
    assert lock_rises([0, 0] + [1] * 16 + [0])


def test_lock_rises_fails_on_an_undecided_reading():
    with pytest.raises(MeasureError):
        lock_rises([1, 2, 1])


def test_worst_offsets_read_the_split_record(tmp_path):
    path = tmp_path / "worst.json"
    path.write_text(json.dumps({"tt_025C_1v80": {"0": {"offset_ps": -140.4, "sample": 4, "level": "vbot"}}}))
    assert worst_offsets(path)["tt_025C_1v80"]["0"]["offset_ps"] == -140.4
    path.write_text("{}")
    with pytest.raises(MeasureError):
        worst_offsets(path)
    with pytest.raises(MeasureError):
        worst_offsets(tmp_path / "missing.json")
