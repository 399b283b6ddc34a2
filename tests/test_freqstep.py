"""Frequency-step measurement checks"""

import numpy as np
import pytest

from benches.freqstep import (
    band_edge_level, cycle_trajectories, echoed, mean_over_cycles, running_level, settle_index, without_bypass,
)
from benches.freqstep_plot import NEEDED
from benches.freqstep_record import TABLE_KEYS, judge
from benches.measure import MeasureError, frequency_errors_hz, normalised_error_pct, phase_errors_s
from model.params import Params

T_REF = 20e-9
GRID = np.linspace(0.0, 1.8, 10)
GAIN = -200e6
VMID = 0.75


def stepped_params(shifts):
    """Bands 50 MHz apart whose centres sit on the levels at vmid, some moved by shifts (Hz)."""
    centres = 400e6 + 50e6 * np.arange(8)
    for band, shift in shifts.items():
        centres[band] += shift
    freq = centres[:, None] + GAIN * (GRID[None, :] - VMID)
    codes = np.arange(16)[:, None]
    pump = 20e-6 * (1 + 0.5 * codes) * np.ones((1, 2))
    return Params(corner="tt_025C_1v80", source="example", vdd=1.8, temp=25.0, vbot=0.45, vmid=VMID, vtop=1.05,
                  ring_vctrl=GRID, ring_freq=freq, pump_vctrl=[0.0, 1.8], pump_up=pump, pump_dn=pump,
                  r_ohm=16e3, c1_f=25e-12, c2_f=1.6e-12, pfd_overlap_s=280e-12, div_latency_cycles=14.7,
                  preset_settle_s=100e-9, lockwin_s=85e-12)


TABLE = [[(band + level) % 16 for level in range(8)] for band in range(8)]


@pytest.mark.parametrize("shifts, level, band, vlock", [
    ({5: 20e6, 2: -10e6}, 5, 5, VMID + 0.10),
    ({5: 10e6, 2: -30e6}, 2, 2, VMID - 0.15),
])
def test_band_edge_level_takes_the_farthest_lock_voltage_either_side(shifts, level, band, vlock):
    point = band_edge_level(stepped_params(shifts), TABLE)
    print(point)
    assert point["level"] == level
    assert point["band"] == band
    assert point["divide"] == 8 + level
    assert point["code"] == TABLE[band][level]
    assert point["vlock"] == pytest.approx(vlock, abs=1e-9)


def test_band_edge_level_refuses_a_level_out_of_reach():
    params = stepped_params({})
    params.ring_freq[:, :] = 300e6 + GAIN * (GRID[None, :] - VMID)
    with pytest.raises(MeasureError):
        band_edge_level(params, TABLE)


# ---- frequency error over each reference cycle ----

REF = T_REF * np.arange(30)


@pytest.mark.parametrize("period, error", [(25e-9, -100e6), (16e-9, 125e6)])
def test_frequency_errors_known_answer_slow_and_fast(period, error):
    # N = 10: fb at 40 MHz is 100 MHz low at the output, at 62.5 MHz 125 MHz high
    fb = 1e-9 + period * np.arange(60)
    starts, errors = frequency_errors_hz(REF, fb, 10, 2e-9, 300e-9)
    print(errors[:3])
    np.testing.assert_allclose(starts, REF[1:16])
    np.testing.assert_allclose(errors, error, rtol=1e-9)


def test_frequency_errors_follow_a_changing_period():
    # fb slows from 20 ns to 22 ns at 200 ns; the cycle that holds the change reads its mix
    fb = np.concatenate((T_REF * np.arange(11), 200e-9 + 22e-9 * np.arange(1, 15)))
    _, errors = frequency_errors_hz(REF, fb, 15, 100e-9, 260e-9)
    expected = np.array([0, 0, 0, 0, 0] + [15 * (20 / 22 - 1) / T_REF] * 4)
    np.testing.assert_allclose(errors, expected, atol=1e-3)


@pytest.mark.parametrize("t_from, t_to", [(0.0, 100e-9), (100e-9, REF[-1]), (100e-9, 700e-9)])
def test_frequency_errors_outside_the_fb_edges_fail(t_from, t_to):
    fb = 1e-9 + T_REF * np.arange(20)
    with pytest.raises(MeasureError):
        frequency_errors_hz(REF, fb, 10, t_from, t_to)


@pytest.mark.parametrize("ref, fb, divide", [
    (REF, [1e-9], 10),
    (REF, [1e-9, np.nan, 41e-9], 10),
    (REF, 1e-9 + T_REF * np.arange(40)[::-1], 10),
    (REF, 1e-9 + T_REF * np.arange(40), 0),
    (None, 1e-9 + T_REF * np.arange(40), 10),
])
def test_frequency_errors_garbled_fail(ref, fb, divide):
    with pytest.raises(MeasureError):
        frequency_errors_hz(ref, fb, divide, 20e-9, 200e-9)


# ---- phase error through cycle slips ----

def test_phase_errors_keep_slips_when_asked():
    # fb 20% slow from 1 ns: the error grows 4 ns a cycle and wraps at half an fb period
    fb = 1e-9 + 24e-9 * np.arange(30)
    with pytest.raises(MeasureError):
        phase_errors_s(REF, fb, 0, 200e-9)
    _, errors = phase_errors_s(REF, fb, 0, 200e-9, slips=True)
    print(errors * 1e9)
    expected = np.array([1, 5, 9, -11, -7, -3, 1, 5, 9, -11, -7]) * 1e-9
    np.testing.assert_allclose(errors, expected, atol=1e-15)


def test_cycle_trajectories_skip_the_cycle_before_a_late_first_edge():
    late = cycle_trajectories(REF, 3e-9 + T_REF * np.arange(20), 10, 0.0, 10)
    early = cycle_trajectories(REF, 17e-9 + T_REF * np.arange(20), 10, 10e-9, 10)
    assert late["skipped"] == 1 and late["frequency_hz"].size == 9
    assert early["skipped"] == 0 and early["frequency_hz"].size == 10
    np.testing.assert_allclose(late["phase_s"], 3e-9)
    np.testing.assert_allclose(early["phase_s"], -3e-9)


def test_cycle_trajectories_short_run_fails():
    with pytest.raises(MeasureError):
        cycle_trajectories(REF, 3e-9 + T_REF * np.arange(40), 10, 0.0, 40)


def test_settle_index_needs_the_lock_window_after_it():
    settled = np.concatenate((np.full(10, 5e-9), np.zeros(40)))
    late = np.concatenate((np.full(35, 5e-9), np.zeros(15)))
    assert settle_index(settled, 15) == 30
    assert settle_index(late, 15) is None


# ---- normalised rms error ----

MEASURED = 1e6 * np.array([-55.0, -30.0, -10.0, 4.0, 9.0, 8.0, 5.0, 2.0, 1.0, 0.0])


def test_normalised_error_is_zero_for_identical_trajectories():
    assert normalised_error_pct(MEASURED.copy(), MEASURED) == 0.0


@pytest.mark.parametrize("model, measured, error", [
    (1.1 * MEASURED, MEASURED, 10.0),
    (MEASURED, 1.1 * MEASURED, 100 * 0.1 / 1.1),
    (-MEASURED, MEASURED, 200.0),
    (0.5 * MEASURED, MEASURED, 50.0),
])
def test_normalised_error_known_factor_both_orders(model, measured, error):
    assert normalised_error_pct(model, measured) == pytest.approx(error, rel=1e-12)


@pytest.mark.parametrize("model, measured", [
    (MEASURED[:5], MEASURED[:5]),
    (MEASURED, MEASURED[:-1]),
    (np.where(np.arange(10) == 3, np.nan, MEASURED), MEASURED),
    (MEASURED, np.where(np.arange(10) == 3, np.nan, MEASURED)),
    (MEASURED, np.zeros(10)),
    (MEASURED.reshape(2, 5), MEASURED.reshape(2, 5)),
])
def test_normalised_error_short_garbled_or_empty_fails(model, measured):
    with pytest.raises(MeasureError):
        normalised_error_pct(model, measured, least=8)


# ---- the record's verdict ----

def record(**changes):
    values = {name: 1.0 for name in NEEDED + TABLE_KEYS}
    values.update(freq_error_pct=12.0, settle_s=1.8e-6, tail_phase_s=20e-12, tail_ppm=3.0)
    values.update(changes)
    return values


@pytest.mark.parametrize("changes, status, passed, verdict", [
    ({}, 0, True, "met"),
    ({"freq_error_pct": 20.0}, 0, True, "met"),
    ({"freq_error_pct": 20.01}, 0, False, "missed"),
    ({"freq_error_pct": np.nan}, 0, False, "missed"),
    ({"settle_s": np.nan}, 1, False, "met"),
    ({}, 1, False, "met"),
    ({}, None, False, "met"),
])
def test_judge_needs_the_limit_the_settling_and_a_clean_exit(changes, status, passed, verdict):
    result = judge("ss_105C_1v71", record(**changes), status)
    print(result["misses"])
    assert result["passed"] is passed
    assert result["verdict"] == verdict


@pytest.mark.parametrize("given", [None, {"freq_error_pct": 5.0}])
def test_judge_fails_a_missing_or_short_record(given):
    result = judge("ff_n40C_1v89", given, 0, "error: ngspice ran past 4200 s")
    assert not result["passed"] and result["verdict"] == "failed"


# ---- the band lines' current and vband with the ring running ----

PERIOD = 1.5e-9
WAVE_T = np.linspace(0.0, 60e-9, 24001)


def test_mean_over_cycles_drops_the_ripple():
    # 40 nA drawn under a 2 uA ripple at the ring's period, edges off the time grid
    current = -40e-9 + 2e-6 * np.sin(2 * np.pi * WAVE_T / PERIOD)
    edges = 0.37e-9 + PERIOD * np.arange(30)
    mean = mean_over_cycles(WAVE_T, current, edges)
    print(mean)
    assert mean == pytest.approx(-40e-9, abs=0.05e-9)


def test_mean_over_cycles_of_a_ramp_is_its_middle():
    mean = mean_over_cycles(WAVE_T, 1e6 * WAVE_T, [10e-9, 30e-9])
    assert mean == pytest.approx(0.02, rel=1e-9)


@pytest.mark.parametrize("t, value, edges", [
    (WAVE_T, np.full(WAVE_T.size, np.nan), [1e-9, 2e-9]),
    (WAVE_T, np.zeros(WAVE_T.size), [1e-9]),
    (WAVE_T, np.zeros(WAVE_T.size), [2e-9, 1e-9]),
    (WAVE_T, np.zeros(WAVE_T.size), [1e-9, 70e-9]),
    (WAVE_T[::-1], np.zeros(WAVE_T.size), [1e-9, 2e-9]),
    (WAVE_T, np.zeros(10), [1e-9, 2e-9]),
])
def test_mean_over_cycles_refuses_garbled_input(t, value, edges):
    with pytest.raises(MeasureError):
        mean_over_cycles(t, value, edges)


@pytest.mark.parametrize("drawn, level", [(44e-9, 0.8 - 0.044), (-10e-9, 0.81)])
def test_running_level_known_answer_either_sign(drawn, level):
    # current drawn out of vband pulls it below the bias's level, current into it pushes it up
    assert running_level(0.8, drawn, 1e6) == pytest.approx(level, abs=1e-12)


@pytest.mark.parametrize("fitted, drawn, resistance", [(0.8, 40e-9, 0.0), (0.8, 40e-9, -1e6), (np.nan, 40e-9, 1e6),
                                                       (0.8, "forty", 1e6)])
def test_running_level_refuses_garbled_input(fitted, drawn, resistance):
    with pytest.raises(MeasureError):
        running_level(fitted, drawn, resistance)


def test_without_bypass_turns_it_off_once():
    deck = "* title\n.option klu bypass=1\n.end\n"
    assert without_bypass(deck) == "* title\n.option klu bypass=0\n.end\n"


@pytest.mark.parametrize("deck", ["* title\n.end\n", "* title\n.option klu bypass=1\n.option klu bypass=1\n"])
def test_without_bypass_refuses_a_deck_without_one_bypass_line(deck):
    with pytest.raises(MeasureError):
        without_bypass(deck)


def test_echoed_reads_one_line():
    log = "op done\nfilter at rest 0.798753\nfilter loaded 0.679376\n"
    assert echoed(log, "filter at rest") == pytest.approx(0.798753)
    assert echoed(log, "filter loaded") == pytest.approx(0.679376)


@pytest.mark.parametrize("log", ["op done\n", "filter at rest 0.79\nfilter at rest 0.80\n", "filter at rest volts\n"])
def test_echoed_refuses_a_missing_repeated_or_garbled_line(log):
    with pytest.raises(MeasureError):
        echoed(log, "filter at rest")
