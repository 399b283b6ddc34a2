"""Charge pump bench measurements on synthetic sweeps and presets"""

import numpy as np
import pytest

from benches.cp_bench import (
    MARGIN_V, PRESET_STEPS, SIDE_STEPS, mismatch_pct, preset_error, read_levels, settle_time, sweep_commands,
    sweep_currents, sweep_points, window_var_pct,
)
from model.errors import MeasureError

VDD = 1.8
UA = 1e-6
NS = 1e-9
POINTS = 2 * SIDE_STEPS + 1


def ramp(start, end):
    """Currents that change linearly from start to end uA over the sweep."""
    return np.linspace(start, end, POINTS) * UA


# window levels

def test_read_levels_from_the_session_line():
    text = "Circuit: charge pump\nlevels 0.6463 0.8782 1.1101\n"
    assert read_levels(text) == pytest.approx((0.6463, 0.8782, 1.1101))


@pytest.mark.parametrize("text", [
    "",
    "levels 0.6463 0.8782\n",
    "levels 0.6463 0.87x2 1.1101\n",
    "levels 0.6463 nan 1.1101\n",
    "levels 0.8782 0.6463 1.1101\n",
    "levels 0.6 0.8 1.1\nlevels 0.6 0.8 1.1\n",
])
def test_read_levels_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(MeasureError):
        read_levels(text)


# sweep points

def test_sweep_points_reach_past_both_ends_with_vmid_in_the_middle():
    points = sweep_points(0.6463, 0.8782, 1.1101, VDD)
    print(f"points {points[0]:.4f} to {points[-1]:.4f} V")
    assert points.size == POINTS >= 10
    assert points[SIDE_STEPS] == pytest.approx(0.8782, abs=1e-12)
    assert points[0] == pytest.approx(0.6463 - MARGIN_V, abs=1e-9)
    assert points[-1] == pytest.approx(1.1101 + MARGIN_V, abs=1e-9)
    assert np.allclose(np.diff(points), np.diff(points)[0])


def test_sweep_points_take_the_wider_side_of_an_uneven_window():
    points = sweep_points(0.5, 0.8, 1.2, VDD)
    assert points[-1] == pytest.approx(1.3, abs=1e-9)
    assert points[0] == pytest.approx(0.3, abs=1e-9)
    points = sweep_points(0.4, 0.8, 1.0, VDD)
    assert points[0] == pytest.approx(0.3, abs=1e-9)
    assert points[-1] == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("levels", [(0.6, 0.9, 1.75), (0.05, 0.5, 0.9), (0.9, 0.8, 1.1)])
def test_sweep_points_fail_outside_the_supply_or_out_of_order(levels):
    with pytest.raises(MeasureError):
        sweep_points(*levels, VDD)


def test_sweep_command_gives_the_planned_points():
    points = sweep_points(0.6463, 0.8782, 1.1101, VDD)
    line = [command for command in sweep_commands(VDD, points, "up", "run") if command.startswith("dc ")]
    start, stop, step = (float(value) for value in line[0].split()[2:])
    swept = start + step * np.arange(int((stop - start) / step + 1e-9) + 1)
    assert swept == pytest.approx(points, abs=1e-8)


def test_sweep_commands_hold_one_switch_on():
    up = sweep_commands(VDD, sweep_points(0.6, 0.8, 1.0, VDD), "up", "run")
    dn = sweep_commands(VDD, sweep_points(0.6, 0.8, 1.0, VDD), "dn", "run")
    assert {"alter vup dc=1.8", "alter vupb dc=0", "alter vdn dc=0", "alter vdnb dc=1.8"} <= set(up)
    assert {"alter vup dc=0", "alter vupb dc=1.8", "alter vdn dc=1.8", "alter vdnb dc=0"} <= set(dn)


# sweep currents

def test_sweep_currents_read_the_sink_and_the_source_as_magnitudes():
    points = sweep_points(0.6, 0.8, 1.0, VDD)
    up = sweep_currents({"v(vforce)": points, "i(vforce)": -ramp(10, 11)}, points, "up")
    dn = sweep_currents({"v(vforce)": points, "i(vforce)": ramp(9, 10)}, points, "dn")
    assert up == pytest.approx(ramp(10, 11))
    assert dn == pytest.approx(ramp(9, 10))


@pytest.mark.parametrize("table", [
    {"v(vforce)": np.linspace(0.4, 1.2, POINTS)},
    {"i(vforce)": -ramp(10, 11)},
    {"v(vforce)": np.linspace(0.4, 1.2, POINTS - 1), "i(vforce)": -ramp(10, 11)[1:]},
    {"v(vforce)": np.linspace(0.41, 1.21, POINTS), "i(vforce)": -ramp(10, 11)},
])
def test_sweep_currents_fail_on_a_missing_or_wrong_sweep(table):
    with pytest.raises(MeasureError):
        sweep_currents(table, np.linspace(0.4, 1.2, POINTS), "up")


# mismatch

def test_mismatch_is_the_worst_point_of_a_known_ramp():
    up = ramp(10, 10)
    dn = ramp(10, 10.5)
    expected = 200 * 0.5 / 20.5
    print(f"expected mismatch {expected:.4f}%")
    for first, second in ((up, dn), (dn, up)):
        value, where = mismatch_pct(first, second)
        assert value == pytest.approx(expected, rel=1e-9)
        assert where == POINTS - 1


def test_mismatch_finds_an_inner_worst_point():
    up = ramp(20, 20)
    dn = up.copy()
    dn[4] *= 1.03
    value, where = mismatch_pct(up, dn)
    assert value == pytest.approx(200 * 0.03 / 2.03, rel=1e-9)
    assert where == 4


def test_mismatch_is_zero_for_equal_currents():
    assert mismatch_pct(ramp(10, 11), ramp(10, 11)) == (0.0, 0)


# window variation

def bent(bottom, top):
    """Currents of 25 uA at the centre, bottom and top times that at the ends, linear between."""
    return np.interp(np.arange(POINTS), [0, SIDE_STEPS, POINTS - 1], [bottom, 1, top]) * 25 * UA


def test_window_variation_of_a_known_ramp_picks_the_larger_current():
    falling = bent(0.94, 1.03)
    rising = bent(1.02, 0.97)
    value, side, where = window_var_pct(falling, rising, SIDE_STEPS)
    print(f"variation {value:.4f}% in {side} at point {where}")
    assert (value, side, where) == (pytest.approx(6.0, rel=1e-9), "up", 0)
    value, side, where = window_var_pct(rising, falling, SIDE_STEPS)
    assert (value, side, where) == (pytest.approx(6.0, rel=1e-9), "dn", 0)
    value, side, where = window_var_pct(ramp(25, 25), rising, SIDE_STEPS)
    assert (value, side, where) == (pytest.approx(3.0, rel=1e-9), "dn", POINTS - 1)


def test_window_variation_refers_to_the_centre_point():
    up = ramp(10, 10)
    up[SIDE_STEPS] = 10.5 * UA
    value, side, _ = window_var_pct(up, ramp(10, 10), SIDE_STEPS)
    assert value == pytest.approx(100 * 0.5 / 10.5, rel=1e-9)
    assert side == "up"


@pytest.mark.parametrize("up, dn", [
    (ramp(10, 11), ramp(10, 11)[:-1]),
    (ramp(10, 11), -ramp(10, 11)),
    (ramp(10, 11), np.where(np.arange(POINTS) == 3, np.nan, ramp(10, 11))),
    (ramp(10, 11), np.zeros(POINTS)),
    (ramp(10, 11)[:1], ramp(10, 11)[:1]),
])
def test_mismatch_and_variation_fail_on_garbled_currents(up, dn):
    with pytest.raises(MeasureError):
        mismatch_pct(up, dn)
    with pytest.raises(MeasureError):
        window_var_pct(up, dn, 0)


def test_window_variation_fails_outside_the_points():
    with pytest.raises(MeasureError):
        window_var_pct(ramp(10, 11), ramp(10, 11), POINTS)


# preset settling

def preset(t, start, target, step, tau):
    """vctrl resting at target - step until start, then settling onto target with time constant tau."""
    return np.where(t < start, target - step, target - step * np.exp(-np.clip(t - start, 0, None) / tau))


def test_settle_time_of_an_exponential_step():
    t = np.linspace(0, 800 * NS, 80001)
    for step in (0.4, -0.4):
        v = preset(t, 400 * NS, 0.9, step, 10 * NS)
        expected = 10 * NS * np.log(40)
        assert settle_time(t, v, 0.9, 400 * NS, 699 * NS) == pytest.approx(expected, abs=0.02 * NS)


def test_settle_time_takes_the_last_entry_after_an_overshoot():
    t = np.linspace(0, 800 * NS, 80001)
    v = np.full_like(t, 0.5)
    v[(t > 400 * NS) & (t < 420 * NS)] = 0.9
    v[(t >= 420 * NS) & (t < 450 * NS)] = 0.93
    v[t >= 450 * NS] = 0.9
    assert settle_time(t, v, 0.9, 400 * NS, 699 * NS) == pytest.approx(50 * NS, abs=0.02 * NS)


def test_settle_time_fails_when_not_settled_or_without_a_step():
    t = np.linspace(0, 800 * NS, 8001)
    with pytest.raises(MeasureError):
        settle_time(t, preset(t, 400 * NS, 0.9, 0.4, 100 * NS), 0.9, 400 * NS, 699 * NS)
    with pytest.raises(MeasureError):
        settle_time(t, np.full_like(t, 0.9), 0.9, 400 * NS, 699 * NS)


@pytest.mark.parametrize("t_from, t_to", [(400 * NS, 900 * NS), (500 * NS, 400 * NS)])
def test_settle_time_fails_outside_the_run(t_from, t_to):
    t = np.linspace(0, 800 * NS, 8001)
    with pytest.raises(MeasureError):
        settle_time(t, preset(t, 400 * NS, 0.9, 0.4, 10 * NS), 0.9, t_from, t_to)


def test_settle_time_fails_on_a_garbled_waveform():
    t = np.linspace(0, 800 * NS, 8001)
    v = preset(t, 400 * NS, 0.9, 0.4, 10 * NS)
    v[5000] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.9, 400 * NS, 699 * NS)
    with pytest.raises(MeasureError):
        settle_time(t, v[:-1], 0.9, 400 * NS, 699 * NS)


# preset error

LEVELS = {"vbot": 0.6, "vmid": 0.9, "vtop": 1.2}


def preset_table(offsets):
    """Both pumps' presets through the three steps, each node settling onto its level plus an offset."""
    t = np.linspace(0, 1600 * NS, 16001)
    table = {"time": t}
    for suffix in ("a", "c"):
        for level, value in LEVELS.items():
            table[f"v({level}{suffix})"] = np.full_like(t, value)
        for node in (f"vctrl{'' if suffix == 'a' else 'c'}", f"vc1{'' if suffix == 'a' else 'c'}"):
            v = np.full_like(t, 0.9)
            for level, start in PRESET_STEPS:
                v[t >= start] = LEVELS[level] + offsets.get((node, level), 0.0)
            table[f"v({node})"] = v
    return table


def test_preset_error_is_zero_on_exact_presets():
    worst = preset_error(preset_table({}))
    assert set(worst) == {"bias levels", "range ends"}
    assert all(error == pytest.approx(0, abs=1e-12) for _, error in worst.values())


def test_preset_error_keeps_each_pumps_largest_offset_with_its_sign():
    offsets = {("vctrl", "vtop"): 0.004, ("vc1", "vmid"): -0.002, ("vc1c", "vbot"): -0.013,
               ("vctrlc", "vmid"): 0.012}
    worst = preset_error(preset_table(offsets))
    print(worst)
    assert worst["bias levels"][0] == "vtop"
    assert worst["bias levels"][1] == pytest.approx(0.004, abs=1e-9)
    assert worst["range ends"][0] == "vbot"
    assert worst["range ends"][1] == pytest.approx(-0.013, abs=1e-9)


def test_preset_error_fails_on_a_garbled_waveform():
    table = preset_table({})
    table["v(vc1)"][-1] = np.nan
    with pytest.raises(MeasureError):
        preset_error(table)
