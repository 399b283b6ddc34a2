"""Lock-window bench measurements on synthetic waveforms"""

import numpy as np
import pytest

from benches.lockwin_bench import (
    PERIOD, bracket, extension, levels_at, pin_offset, power_uw, settle_time, window_edge,
)
from benches.measure import MeasureError

VDD = 1.8
PS = 1e-12


def square(t, edges, start_high=False):
    """Return a 0 to VDD square wave that toggles at each edge with 20 ps ramps."""
    vertices = [(t[0], VDD if start_high else 0.0)]
    level = start_high
    for edge in edges:
        vertices += [(edge - 10 * PS, VDD if level else 0.0), (edge + 10 * PS, 0.0 if level else VDD)]
        level = not level
    vertices.append((t[-1], VDD if level else 0.0))
    times, values = zip(*vertices)
    return np.interp(t, times, values)


# window edge

def test_window_edge_midway_between_last_in_and_first_out():
    errors = np.arange(60, 71) * PS
    inside = (errors < 64.5 * PS).astype(int)
    edge, gap = window_edge(errors, inside)
    assert edge == pytest.approx(64.5 * PS, abs=1e-15)
    assert gap == pytest.approx(1 * PS, abs=1e-15)


def test_window_edge_negative_side_reads_a_magnitude():
    errors = -np.arange(100, 111) * PS
    inside = (np.abs(errors) < 106.5 * PS).astype(int)
    edge, _ = window_edge(errors, inside)
    assert edge == pytest.approx(106.5 * PS, abs=1e-15)


def test_window_edge_does_not_depend_on_order():
    errors = np.arange(80, 91) * PS
    inside = (errors < 84.5 * PS).astype(int)
    order = np.array([10, 3, 7, 0, 5, 1, 9, 2, 8, 4, 6])
    forward, _ = window_edge(errors, inside)
    shuffled, _ = window_edge(errors[order], inside[order])
    backward, _ = window_edge(errors[::-1], inside[::-1])
    assert forward == shuffled == backward == pytest.approx(84.5 * PS, abs=1e-15)


def test_window_edge_takes_a_marginal_crossing_within_the_spread():
    errors = np.array([60, 61, 62, 63, 64, 65, 66]) * PS
    inside = np.array([1, 1, 1, 0, 1, 0, 0])
    edge, gap = window_edge(errors, inside, spread=6 * PS)
    assert edge == pytest.approx(63.5 * PS, abs=1e-15)
    assert gap == pytest.approx(1 * PS, abs=1e-15)


def test_window_edge_fails_on_a_crossing_wider_than_the_spread():
    errors = np.arange(60, 80, 2) * PS
    inside = np.array([1, 1, 0, 0, 0, 0, 1, 0, 0, 0])
    with pytest.raises(MeasureError):
        window_edge(errors, inside, spread=6 * PS)


@pytest.mark.parametrize("inside", [[1, 1, 1, 1], [0, 0, 0, 0], [0, 1, 1, 0]])
def test_window_edge_fails_when_not_bracketed(inside):
    with pytest.raises(MeasureError):
        window_edge(np.array([60, 62, 64, 66]) * PS, np.array(inside))


@pytest.mark.parametrize("errors, inside", [
    (np.array([-60, 62, 64]) * PS, np.array([1, 1, 0])),
    (np.array([0, 62, 64]) * PS, np.array([1, 1, 0])),
    (np.array([60, 62, 64]) * PS, np.array([1, 0])),
    (np.array([60, 62, 64]) * PS, np.array([1, 2, 0])),
    (np.array([60]) * PS, np.array([1])),
])
def test_window_edge_fails_on_garbled_input(errors, inside):
    with pytest.raises(MeasureError):
        window_edge(errors, inside)


# levels

def test_levels_at_reads_each_instant():
    t = np.linspace(0, 100e-9, 10001)
    v = square(t, [10e-9, 30e-9, 50e-9])
    assert list(levels_at(t, v, [5e-9, 20e-9, 40e-9, 60e-9], VDD)) == [0, 1, 0, 1]


def test_levels_at_fails_mid_swing():
    t = np.linspace(0, 100e-9, 10001)
    v = np.full_like(t, VDD / 2)
    with pytest.raises(MeasureError):
        levels_at(t, v, [50e-9], VDD)


@pytest.mark.parametrize("instants", [[], [-1e-9], [101e-9]])
def test_levels_at_fails_outside_the_run(instants):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        levels_at(t, np.zeros_like(t), instants, VDD)


# pins

def test_pin_offset_finds_the_fb_delay_with_its_sign():
    nominal = np.array([0, 40, -40, 80, -80, 0]) * PS
    ref = 5e-9 + PERIOD * np.arange(nominal.size)
    assert pin_offset(nominal, ref, ref + nominal + 2 * PS) == pytest.approx(2 * PS, abs=1e-15)
    assert pin_offset(nominal, ref, ref + nominal - 2 * PS) == pytest.approx(-2 * PS, abs=1e-15)


def test_pin_offset_fails_on_a_stray_cycle():
    nominal = np.array([0, 40, -40, 80]) * PS
    ref = 5e-9 + PERIOD * np.arange(nominal.size)
    fb = ref + nominal
    fb[2] += 8 * PS
    with pytest.raises(MeasureError):
        pin_offset(nominal, ref, fb)


def test_pin_offset_fails_on_missing_edges():
    nominal = np.zeros(4)
    ref = 5e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        pin_offset(nominal, ref[:3], ref)
    with pytest.raises(MeasureError):
        pin_offset(nominal, ref, np.array([]))
    with pytest.raises(MeasureError):
        pin_offset(nominal, ref, ref[:2])


# settling after falling ref

def test_settle_time_takes_the_latest_change():
    t = np.linspace(0, 80e-9, 80001)
    falls = np.array([15e-9, 35e-9, 55e-9])
    for late, early in ((0.5e-9, 0.3e-9), (0.3e-9, 0.5e-9)):
        v = square(t, [falls[0] + late, falls[1] + early])
        assert settle_time(t, v, VDD, falls) == pytest.approx(0.5e-9, abs=2e-12)


def test_settle_time_counts_a_change_just_before_rising_ref():
    t = np.linspace(0, 80e-9, 80001)
    falls = np.array([15e-9, 35e-9, 55e-9])
    v = square(t, [falls[0] + 0.4e-9, falls[1] + 9.9e-9])
    assert settle_time(t, v, VDD, falls) == pytest.approx(9.9e-9, abs=2e-12)


def test_settle_time_fails_without_a_change_or_before_the_first_edge():
    t = np.linspace(0, 80e-9, 8001)
    falls = np.array([15e-9, 35e-9])
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), VDD, falls)
    with pytest.raises(MeasureError):
        settle_time(t, square(t, [5e-9]), VDD, falls)


# power

def test_power_uw_from_a_source_current():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full_like(t, -10e-6)
    assert power_uw(t, current, VDD, 20e-9, 80e-9) == pytest.approx(18.0, rel=1e-9)


def test_power_uw_averages_a_pulse():
    t = np.linspace(0, 100e-9, 100001)
    current = np.where((t >= 40e-9) & (t < 60e-9), -40e-6, 0.0)
    assert power_uw(t, current, VDD, 0, 100e-9) == pytest.approx(14.4, rel=1e-3)


def test_power_uw_fails_on_an_empty_span():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        power_uw(t, np.zeros_like(t), VDD, 50e-9, 50e-9)
    with pytest.raises(MeasureError):
        power_uw(t, np.zeros_like(t), VDD, 200e-9, 300e-9)


# search steps

def test_bracket_on_each_side():
    offsets = [0, 40, 60, 80, 100, -40, -60, -80, -100, 300, -300, 0]
    readings = [1, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1]
    assert bracket(offsets, readings, 1) == (60, 80)
    assert bracket(offsets, readings, -1) == (80, 100)


def test_bracket_fails_without_a_change():
    offsets = [0, 40, 60, -40, -60]
    with pytest.raises(MeasureError):
        bracket(offsets, [1, 1, 1, 1, 0], 1)


def test_extension_runs_outward_or_inward():
    assert extension([60, 61, 62, -60, -61], [1, 1, 1, 1, 0], 1) == [63, 64, 65, 66, 67, 68]
    assert extension([60, 61, 62, -60, -61], [1, 1, 1, 0, 0], -1) == [-54, -55, -56, -57, -58, -59]
    assert extension([60, 61, 62], [1, 0, 0], 1) == []


def test_extension_fails_on_an_empty_side():
    with pytest.raises(MeasureError):
        extension([60, 61], [1, 0], -1)
