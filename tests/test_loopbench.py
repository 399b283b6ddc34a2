"""Loop bench arithmetic"""

import numpy as np
import pytest

from model.bench import bits
from model.loopbench import LOCK_PPM, T_REF, WINDOW_CYCLES, high_time, settled_from
from model.measure import MeasureError

UNIT = T_REF / 15


def test_bits_least_significant_first():
    assert bits(6, 3) == [0, 1, 1]
    assert bits(1, 4) == [1, 0, 0, 0]


def test_settled_from_decay_known_answer():
    # 2 ns halving each cycle is inside 0.1 UI (133 ps) from edge 4, but the mean frequency over
    # 20 cycles, e[k - 20] / (20 T_ref), stays above 100 ppm until e[k - 20] < 40 ps, k = 26
    errors = 2e-9 * 0.5 ** np.arange(60)
    index = settled_from(errors)
    print(index)
    assert index == 26
    assert settled_from(errors[:26]) == 26


def test_settled_from_slow_drift_reads_unsettled():
    # a phase inside 0.1 UI that still drifts 150 ppm of the reference period a cycle
    errors = 1.5 * LOCK_PPM * 1e-6 * T_REF * np.arange(40)
    errors = errors - errors[-1] / 2
    assert settled_from(errors) == errors.size


@pytest.mark.parametrize("where, index", [(45, 46), (30, 51)])
def test_settled_from_late_excursion_moves_the_index(where, index):
    # 0.5 UI at one edge fails the phase there, and 167 ppm of mean frequency 20 edges later
    errors = np.zeros(60)
    errors[where] = 0.5 * UNIT
    assert settled_from(errors) == index


@pytest.mark.parametrize("bad", [[], [1e-12] * WINDOW_CYCLES, [np.nan] * 30])
def test_settled_from_garbled_fails(bad):
    with pytest.raises(MeasureError):
        settled_from(bad)


class Corner:
    vdd = 1.8


def pulses(width_up, width_dn, edge=100e-9):
    t = np.arange(0, 200e-9, 5e-12)
    up = np.where((t >= edge) & (t < edge + width_up), 1.8, 0.0)
    dn = np.where((t >= edge) & (t < edge + width_dn), 1.8, 0.0)
    return {"time": t, "v(up)": up, "v(dn)": dn}


@pytest.mark.parametrize("up, dn", [(1.3e-9, 0.3e-9), (0.3e-9, 1.3e-9)])
def test_high_time_known_answer_both_orders(up, dn):
    data = pulses(up, dn)
    assert high_time(Corner(), data, "up", 100e-9) == pytest.approx(up, abs=6e-12)
    assert high_time(Corner(), data, "dn", 100e-9) == pytest.approx(dn, abs=6e-12)


def test_high_time_outside_half_period_is_not_counted():
    data = pulses(1e-9, 1e-9, edge=100e-9)
    assert high_time(Corner(), data, "up", 100e-9 + 0.6 * T_REF) == 0.0
