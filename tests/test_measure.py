"""Measurement checks on synthetic waveforms"""

import numpy as np
import pytest

from benches.measure import (
    Leg, MeasureError, crossings, differential_edges, duty_pct, freq_error_ppm, leg_falling_pct, mean_frequency, periods, phase_error_ui, phase_errors_s, power_mw, worst,
)

VDD = 1.8
F_OUT = 750e6
PERIOD = 1 / F_OUT
EDGE = 0.1 * PERIOD
STEP = 1.7e-12


def trapezoid(vertices, t):
    """Return the piecewise-linear waveform through (time, value) vertices at times t."""
    times, values = zip(*vertices)
    return np.interp(t, times, values)


def clock(period, duty, edge, starts, t):
    """Return a 0 to VDD clock whose rises start at the given times, duty taken at 50%."""
    vertices = []
    for start in starts:
        vertices += [
            (start, 0.0),
            (start + edge, VDD),
            (start + duty * period, VDD),
            (start + duty * period + edge, 0.0),
        ]
    return trapezoid(vertices, t)


def test_crossings_of_a_750_mhz_clock():
    t = np.arange(0, 20 * PERIOD, STEP)
    starts = 0.2e-9 + PERIOD * np.arange(-1, 21)
    v = clock(PERIOD, 0.5, EDGE, starts, t)

    # check rises and falls mid-edge, half a period apart
    inside = starts[(starts > 0) & (starts + PERIOD / 2 + EDGE < t[-1])]
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    print(f"rises {rises.size}, first {rises[0]:.6e} s; falls {falls.size}, first {falls[0]:.6e} s")
    np.testing.assert_allclose(rises, inside + EDGE / 2, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, inside + PERIOD / 2 + EDGE / 2, rtol=0, atol=1e-15)

    # check a 90% level late in the rise and early in the fall
    np.testing.assert_allclose(crossings(t, v, 0.9 * VDD, "rise"), inside + 0.9 * EDGE, atol=1e-15)
    np.testing.assert_allclose(
        crossings(t, v, 0.9 * VDD, "fall"), inside + PERIOD / 2 + 0.1 * EDGE, atol=1e-15
    )

    # swap rises and falls by inverting the signal
    np.testing.assert_allclose(crossings(t, -v, -VDD / 2, "rise"), falls, atol=1e-15)


def test_differential_edges_meet_between_the_two_sides():
    t = np.arange(0, 10 * PERIOD, STEP)
    starts = 0.2e-9 + PERIOD * np.arange(-1, 11)
    skew = 20e-12
    positive = clock(PERIOD, 0.5, EDGE, starts, t)
    negative = VDD - clock(PERIOD, 0.5, EDGE, starts + skew, t)

    # expect the crossing halfway between the two mid points, as both ramps share one slope
    inside = starts[(starts > 0) & (starts + PERIOD / 2 + EDGE < t[-1])]
    expected = inside + EDGE / 2 + skew / 2
    np.testing.assert_allclose(differential_edges(t, positive, negative), expected, atol=1e-15)
    np.testing.assert_allclose(
        differential_edges(t, negative, positive, "fall"), expected, atol=1e-15
    )
    assert np.all(np.abs(differential_edges(t, negative, positive)[:3] - expected[:3]) > EDGE)


def test_crossings_reject_garbled_input():
    t = np.arange(0, 1e-9, 1e-12)
    v = np.sin(2 * np.pi * 3e9 * t)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.0, "up")
    with pytest.raises(MeasureError):
        crossings(t, v[:-1], 0.0, "rise")
    with pytest.raises(MeasureError):
        crossings(t, None, 0.0, "rise")
    with pytest.raises(MeasureError):
        crossings(t, np.where(t > 0.5e-9, np.nan, v), 0.0, "rise")
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, 0.0, "rise")
    with pytest.raises(MeasureError):
        crossings(np.concatenate(([0.0], t[:-1])), v, 0.0, "rise")
    with pytest.raises(MeasureError):
        crossings(t, v, float("nan"), "rise")


def test_frequency_and_periods_in_a_window():
    settling = np.arange(0, 100e-9, 2e-9)
    locked = 100e-9 + np.arange(1, 301) * PERIOD
    edges = np.concatenate((settling, locked))

    # keep the settling edges out of the window
    frequency = mean_frequency(edges, 100e-9, locked[-1])
    print(f"frequency {frequency / 1e6:.6f} MHz")
    assert frequency == pytest.approx(F_OUT, rel=1e-9)
    np.testing.assert_allclose(periods(edges, 100e-9, locked[-1]), PERIOD, rtol=1e-6)
    assert mean_frequency(edges) < 0.95 * F_OUT


def test_frequency_fails_without_two_edges():
    edges = np.arange(0, 20e-9, 2e-9)
    with pytest.raises(MeasureError):
        mean_frequency(edges, 5.0e-9, 5.5e-9)
    with pytest.raises(MeasureError):
        mean_frequency(edges, 10e-9, 10e-9)
    with pytest.raises(MeasureError):
        mean_frequency([])
    with pytest.raises(MeasureError):
        mean_frequency(edges, None, 5e-9)
    with pytest.raises(MeasureError):
        periods(edges[::-1])
    with pytest.raises(MeasureError):
        mean_frequency(np.append(edges, np.nan))


def test_duty_over_whole_cycles():
    period = 1 / 400e6
    t = np.arange(0, 10.3 * period, STEP)

    # start and stop mid-cycle, so partial cycles would pull the figure
    starts = -0.35 * period + period * np.arange(0, 12)
    for duty in (0.6, 0.4):
        v = clock(period, duty, 0.1 * period, starts, t)
        value = duty_pct(t, v, VDD / 2)
        print(f"duty {duty:.1f}: {value:.6f} %")
        assert value == pytest.approx(100 * duty, abs=1e-6)
        assert duty_pct(t, VDD - v, VDD / 2) == pytest.approx(100 * (1 - duty), abs=1e-6)


def test_duty_fails_without_a_whole_cycle():
    period = 1 / 400e6
    t = np.arange(0, 3 * period, STEP)
    v = clock(period, 0.6, 0.1 * period, [0.2e-9, 0.2e-9 + period], t)
    with pytest.raises(MeasureError):
        duty_pct(t, v, VDD / 2, 0, 2e-9)
    with pytest.raises(MeasureError):
        duty_pct(t, np.full_like(t, VDD), VDD / 2)
    with pytest.raises(MeasureError):
        duty_pct(t, v, VDD / 2, 2e-9, 1e-9)


REF_PERIOD = 20e-9
REF = 10e-9 + REF_PERIOD * np.arange(30)


def test_phase_error_of_a_2_ns_step():
    late = phase_error_ui(REF, REF + 2e-9, F_OUT, 0, REF[-1])
    early = phase_error_ui(REF, REF - 2e-9, F_OUT, 0, REF[-1])
    print(f"phase error {late:.6f} UI late, {early:.6f} UI early")
    assert late == pytest.approx(1.5, abs=1e-9)
    assert early == pytest.approx(1.5, abs=1e-9)

    # check that the signed error is positive while the reference leads
    _, errors = phase_errors_s(REF, REF + 2e-9, 0, REF[-1])
    np.testing.assert_allclose(errors, 2e-9, atol=1e-18)


def test_phase_error_takes_the_worst_in_the_window_in_either_order():
    settling = np.full(10, 5e-9)
    locked = np.linspace(0.05e-9, -0.3e-9, 20)
    window = (REF[10] - 1e-9, REF[-1] + 1e-9)
    forward = phase_error_ui(REF, REF + np.concatenate((settling, locked)), F_OUT, *window)
    reverse = phase_error_ui(REF, REF + np.concatenate((settling, locked[::-1])), F_OUT, *window)
    print(f"phase error {forward:.6f} UI, reversed {reverse:.6f} UI")
    assert forward == pytest.approx(0.3e-9 * F_OUT, abs=1e-9)
    assert reverse == pytest.approx(forward, abs=1e-12)


def test_phase_error_fails_on_a_missing_feedback_edge():
    feedback = np.delete(REF + 1e-9, 25)
    with pytest.raises(MeasureError):
        phase_error_ui(REF, feedback, F_OUT, REF[10], REF[-1])
    with pytest.raises(MeasureError):
        phase_error_ui(REF, REF[::2] + 1e-9, F_OUT, REF[10], REF[-1])
    with pytest.raises(MeasureError):
        phase_error_ui(REF, [], F_OUT, REF[10], REF[-1])
    with pytest.raises(MeasureError):
        phase_error_ui(REF, REF, F_OUT, REF[-1] + 1e-9, REF[-1] + 5e-9)
    with pytest.raises(MeasureError):
        phase_error_ui(REF, REF, float("nan"), REF[10], REF[-1])


def test_frequency_error_in_ppm():
    window = (100e-9, 500e-9)
    for error in (+50e-6, -50e-6):
        settling = np.arange(0, 100e-9, 1 / 700e6)
        locked = 100e-9 + np.arange(0, 301) / (F_OUT * (1 + error))
        edges = np.concatenate((settling, locked))
        value = freq_error_ppm(edges, 15, 50e6, *window)
        print(f"frequency error {error * 1e6:+.0f} ppm reads {value:.6f} ppm")
        assert value == pytest.approx(50.0, abs=1e-4)
    with pytest.raises(MeasureError):
        freq_error_ppm(edges, 0, 50e6, *window)
    with pytest.raises(MeasureError):
        freq_error_ppm(edges, 15, 50e6, 600e-9, 700e-9)


def leg(name, enabled, peak, residue, t, output_starts):
    """Return a leg whose current sits at residue x peak through each falling output edge."""
    residues = np.resize(residue, len(output_starts))
    vertices = []
    for start, residue in zip(output_starts, residues):
        vertices += [
            (start, 0.0),
            (start + EDGE, 0.5 * peak),
            (start + EDGE + 0.1 * PERIOD, peak),
            (start + EDGE + 0.2 * PERIOD, peak),
            (start + PERIOD / 2, residue * peak),
            (start + PERIOD / 2 + EDGE, residue * peak),
        ]
    current = -trapezoid(vertices, t)
    output = clock(PERIOD, 0.5, EDGE, output_starts, t)
    return Leg(name, enabled, current, output, VDD)


def test_leg_falling_excludes_off_legs_and_takes_the_worst():
    t = np.arange(0, 12 * PERIOD, STEP)
    starts = 0.1e-9 + PERIOD * np.arange(-1, 13)
    off = leg("b2", False, 1e-9, 0.8, t, starts)
    low = leg("fixed", True, 100e-6, 0.03, t, starts)
    high = leg("b0", True, 60e-6, 0.07, t, starts + 0.2e-9)
    window = (2 * PERIOD, 10 * PERIOD)

    for legs in ([off, low, high], [high, tuple(low), off]):
        value, per_leg = leg_falling_pct(t, legs, *window)
        print(f"leg falling {value:.6f} %, {per_leg}")
        assert value == pytest.approx(7.0, abs=1e-6)
        assert per_leg == pytest.approx({"fixed": 3.0, "b0": 7.0}, abs=1e-6)

    # count the off leg as on to show its leakage ratio
    value, _ = leg_falling_pct(t, [off._replace(enabled=True), low], *window)
    assert value == pytest.approx(80.0, abs=1e-6)


def test_leg_falling_takes_the_worst_edge_in_either_order():
    t = np.arange(0, 12 * PERIOD, STEP)
    starts = 0.1e-9 + PERIOD * np.arange(-1, 13)
    window = (2 * PERIOD, 10 * PERIOD)
    residues = np.linspace(0.02, 0.06, starts.size)

    # place the largest residue at either end of the window, which holds cycles 2 to 9
    for order in (residues, residues[::-1]):
        value, _ = leg_falling_pct(t, [leg("fixed", True, 100e-6, order, t, starts)], *window)
        print(f"leg falling over edges {value:.6f} %")
        assert value == pytest.approx(100 * order[3:11].max(), abs=1e-6)


def test_leg_falling_fails_without_an_edge_or_a_leg():
    t = np.arange(0, 12 * PERIOD, STEP)
    starts = 0.1e-9 + PERIOD * np.arange(-1, 13)
    on = leg("fixed", True, 100e-6, 0.03, t, starts)
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [on._replace(enabled=False)], 0, t[-1])
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [], 0, t[-1])
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [on._replace(output=np.zeros_like(t))], 0, t[-1])
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [on], 3.0 * PERIOD, 3.2 * PERIOD)
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [on._replace(current=np.full_like(t, np.nan))], 0, t[-1])
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [on._replace(current=None)], 0, t[-1])
    with pytest.raises(MeasureError):
        leg_falling_pct(t, [on, on], 0, t[-1])


def power_trace():
    """Return a time axis, dense early and sparse late, and a rising supply current."""
    t = np.concatenate((np.linspace(0, 9.99e-9, 1000), np.linspace(10e-9, 20e-9, 11)))
    current = -(1e-3 + 2e-3 * t / 20e-9)
    return t, current


def test_power_is_time_weighted_over_the_window():
    t, current = power_trace()
    supplies = [(1.8, current), (1.2, np.full_like(t, -0.5e-3))]

    # expect the ramp's value at 7.5 ns as its mean from 2.5 to 12.5 ns
    value = power_mw(t, supplies, 2.5e-9, 12.5e-9)
    print(f"power {value:.6f} mW")
    assert value == pytest.approx(1.8 * 1.75 + 1.2 * 0.5, abs=1e-9)
    assert power_mw(t, supplies[::-1], 0, 20e-9) == pytest.approx(1.8 * 2 + 0.6, abs=1e-9)


def test_power_fails_on_bad_input():
    t, current = power_trace()
    with pytest.raises(MeasureError):
        power_mw(t, [], 0, 10e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [(1.8, -current)], 0, 10e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [(1.8, current)], 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [(1.8, current)], 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [(1.8, np.where(t > 3e-9, np.nan, current))], 0, 10e-9)
    with pytest.raises(MeasureError):
        power_mw(t, [(1.8, None)], 0, 10e-9)


def test_worst_ignores_order_and_rejects_gaps():
    assert worst([3.0, 7.0]) == 7.0
    assert worst([7.0, 3.0]) == 7.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([3.0, float("nan")])
