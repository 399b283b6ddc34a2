"""Loop bench arithmetic"""

import numpy as np
import pytest

from benches.bench import bits
from benches.loopbench import (
    F_TARGET, INWIN_READ_S, LOCK_PPM, SEARCH_AIM_PPM, SEARCH_PPM, T_REF, WINDOW_CYCLES, high_time, inwin_readings, next_vctrl, search_slope, search_vctrl, settled_frequency, settled_from,
)
from benches.measure import MeasureError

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


# ---- the ring search ----

KVCO = -346e6


def line(lock_v, slope=KVCO):
    """A tuning curve through 750 MHz at lock_v."""
    return lambda volts: F_TARGET + slope * (volts - lock_v)


def counted(curve):
    calls = []

    def frequency_at(volts):
        calls.append(volts)
        return curve(volts)
    return frequency_at, calls


def ppm(frequency):
    return (frequency / F_TARGET - 1) * 1e6


def test_search_line_meets_in_two_runs():
    # the fitted gain is the true one, so one step from the fit's point lands on the lock point
    frequency_at, calls = counted(line(0.9492))
    volts, frequency, points = search_vctrl(frequency_at, 0.9543, KVCO)
    assert len(calls) == 2
    assert volts == pytest.approx(0.9492, abs=1e-7)
    assert abs(ppm(frequency)) < SEARCH_AIM_PPM


def test_search_gain_off_by_half_still_converges():
    # the ring is 1.5 times steeper than the fit, so the first step overshoots and the
    # slope of the first two points mends it
    frequency_at, calls = counted(line(0.9492, 1.5 * KVCO))
    volts, frequency, points = search_vctrl(frequency_at, 0.9543, KVCO)
    assert len(calls) == 3
    assert abs(ppm(frequency)) < SEARCH_AIM_PPM
    assert volts == pytest.approx(0.9492, abs=1e-6)


def test_search_curved_ring():
    # a gain that doubles over 0.2 V, started 30 mV off
    def curve(volts):
        return F_TARGET + KVCO * (volts - 0.9) * (1 + 2.5 * (volts - 0.9))

    volts, frequency, points = search_vctrl(curve, 0.93, KVCO)
    assert abs(ppm(frequency)) < SEARCH_AIM_PPM
    assert len(points) <= 4


def test_search_first_reading_off():
    # the first reading alone runs 300 ppm fast, so the slope of the first two points is 6% off
    calls = []

    def curve(volts):
        calls.append(volts)
        return line(0.95)(volts) * (1 + (300e-6 if len(calls) == 1 else 0))

    volts, frequency, points = search_vctrl(curve, 0.96, KVCO)
    assert abs(ppm(frequency)) < SEARCH_AIM_PPM
    assert len(points) <= 4


@pytest.mark.parametrize("noise", [[60, -60, 60, -60, 60], [0, 80, -30, 50, -70]])
def test_search_noisy_reading_stays_within_limit(noise):
    # each reading carries up to 80 ppm of wander, as the cut does at ff
    noise = iter(noise)

    def curve(volts):
        return line(0.95)(volts) * (1 + next(noise) * 1e-6)

    volts, frequency, points = search_vctrl(curve, 0.96, KVCO)
    assert abs(ppm(frequency)) <= SEARCH_PPM
    assert abs(volts - 0.95) * abs(KVCO) / F_TARGET * 1e6 < SEARCH_AIM_PPM


def test_search_ring_that_never_reaches_fails():
    # the ring saturates 0.5% below 750 MHz
    def curve(volts):
        return F_TARGET * 0.995 + 1e3 * volts

    with pytest.raises(MeasureError, match="no nearer"):
        search_vctrl(curve, 0.9, KVCO)


def test_search_slope_from_the_first_two_points():
    points = [(0.96, line(0.95, 0.8 * KVCO)(0.96)), (0.95, F_TARGET), (0.9501, F_TARGET + 1e6)]
    assert search_slope(points, KVCO) == pytest.approx(0.8 * KVCO)


def test_search_slope_wrong_sign_falls_back_on_the_fit():
    # two readings that rise with vctrl are not trusted
    points = [(0.90, F_TARGET - 2e6), (0.91, F_TARGET - 1e6)]
    assert search_slope(points, KVCO) == KVCO
    assert search_slope(points[:1], KVCO) == KVCO


def test_next_vctrl_newton_step_and_its_limit():
    assert next_vctrl([(0.9, F_TARGET - 1e6)], KVCO) == pytest.approx(0.9 + 1e6 / KVCO)
    # a ring 200 MHz off asks for 0.58 V, which is cut to the largest step
    assert next_vctrl([(0.9, F_TARGET - 200e6)], KVCO, largest_step=0.1) == pytest.approx(0.8)


def test_next_vctrl_averages_all_but_the_first():
    # two readings 60 ppm either side of a line through 0.95 V agree on 0.95 V; the first is left out
    curve = line(0.95)
    points = [(0.97, F_TARGET), (0.951, curve(0.951) + 45e3), (0.949, curve(0.949) - 45e3)]
    assert next_vctrl(points, KVCO) == pytest.approx(0.95, abs=1e-9)


# ---- settled frequency and the lock window's reading ----

def test_settled_frequency_skips_the_start():
    # three fast cycles from the start, then 750 MHz
    start = np.cumsum([1.0e-9, 1.1e-9, 1.2e-9])
    steady = start[-1] + np.arange(1, 30) / F_TARGET
    frequency, drift = settled_frequency(np.concatenate([start, steady]), 4e-9, 24)
    assert frequency == pytest.approx(F_TARGET, rel=1e-12)
    assert abs(drift) < 1e-6


def test_settled_frequency_drift_between_halves():
    # the period grows 10 ppm a cycle, so the halves, 12 cycles apart, differ by about 120 ppm
    periods = (1 / F_TARGET) * (1 + 10e-6 * np.arange(40))
    frequency, drift = settled_frequency(np.cumsum(periods), 4e-9, 24)
    assert drift == pytest.approx(-120, abs=5)


def test_settled_frequency_too_few_edges_fails():
    with pytest.raises(MeasureError, match="ring edges"):
        settled_frequency(np.arange(10) / F_TARGET, 4e-9, 24)


def test_inwin_readings_at_the_register_time():
    # inwin falls 0.4 ns after the second cycle's falling ref and rises again a cycle later;
    # the fifth edge's reading lies past the end of the run
    t = np.arange(0, 4.5 * T_REF, 10e-12)
    low = (t > 1.5 * T_REF + 0.4e-9) & (t < 2.5 * T_REF + 0.4e-9)
    data = {"time": t, "v(inwin)": np.where(low, 0.0, 1.8)}
    edges = np.arange(5) * T_REF + 1e-9
    readings = inwin_readings(Corner(), data, edges)
    assert readings.tolist() == [1, 0, 1, 1]
    assert INWIN_READ_S > T_REF / 2
