"""Fits of the model bench's block decks on made-up waveforms"""

import numpy as np
import pytest

from benches import blocks
from benches.bench import TOP
from benches.measure import MeasureError
from model.params import CODES

GRID = np.round(np.arange(0.0, 1.8001, 0.01), 6)


def tuning(volts):
    """A made-up falling tuning curve in Hz, flat near vdd as the ring's is."""
    return 450e6 + 250e6 * np.tanh((1.1 - volts) / 0.4)


def tuning_slope(volts):
    return -250e6 / 0.4 / np.cosh((1.1 - volts) / 0.4) ** 2


# ---- ring ----

def test_cycle_points_constant_frequency():
    t = np.linspace(0, 20e-9, 20001)
    phase = 2 * np.pi * 1e9 * t
    volts, freq = blocks.cycle_points(t, np.sin(phase), -np.sin(phase), np.full(t.size, 0.7), 1e-9)
    assert freq == pytest.approx(np.full(freq.size, 1e9), rel=1e-4)
    assert volts == pytest.approx(np.full(volts.size, 0.7))


def test_cycle_points_take_the_voltage_at_mid_cycle():
    # frequency rises linearly with time and the ramp rises with time, so a cycle's
    # frequency must pair with the ramp voltage at its middle, not at either edge
    t = np.linspace(0, 40e-9, 400001)
    f0, rate = 0.5e9, 0.02e9 / 1e-9
    phase = 2 * np.pi * (f0 * t + 0.5 * rate * t ** 2)
    ramp = t / 40e-9
    volts, freq = blocks.cycle_points(t, np.sin(phase), -np.sin(phase), ramp, 1e-9)
    expected = f0 + rate * volts * 40e-9
    assert freq == pytest.approx(expected, rel=2e-4)


def test_cycle_points_fail_when_the_ring_stops():
    t = np.linspace(0, 10e-9, 1001)
    still = np.zeros(t.size)
    with pytest.raises(MeasureError):
        blocks.cycle_points(t, still + 1.0, still, still, 0.0)


def test_fit_recovers_slope_through_noise():
    generator = np.random.default_rng(7)
    volts = np.concatenate(([0.0, 0.0], np.sort(generator.uniform(0.01, 1.79, 40)), [1.8, 1.8]))
    freq = tuning(volts) * (1 + 0.003 * generator.standard_normal(volts.size))
    fitted, residual = blocks.fit_curve(volts, freq, GRID)
    slope = np.gradient(fitted, GRID)
    for point in (0.5, 0.75, 1.0):
        assert np.interp(point, GRID, slope) == pytest.approx(tuning_slope(point), rel=0.06)
    assert fitted == pytest.approx(tuning(GRID), rel=0.005)
    assert np.all(np.diff(fitted) <= 0)
    assert residual < 0.015


def test_fit_holds_a_falling_curve_at_its_flat_end():
    volts = np.linspace(0, 1.8, 40)
    freq = tuning(volts)
    freq[-5:] = freq[-5] * np.array([1.0, 1.001, 0.999, 1.002, 1.0])
    fitted, _ = blocks.fit_curve(volts, freq, GRID)
    assert np.all(np.diff(fitted) <= 0)


@pytest.mark.parametrize("volts, freq", [
    (np.linspace(0, 1.8, 40), np.full(39, 5e8)),
    (np.linspace(0, 1.8, 40), np.where(np.arange(40) == 3, np.nan, 5e8)),
    (np.linspace(0, 1.8, 40), np.where(np.arange(40) == 3, -1.0, 5e8)),
    (np.linspace(0, 1.8, 5), np.full(5, 5e8)),
    (np.linspace(0.2, 1.8, 40), np.full(40, 5e8)),
])
def test_fit_refuses_garbled_cycles(volts, freq):
    with pytest.raises(MeasureError):
        blocks.fit_curve(volts, freq, GRID)


def test_ramp_spends_more_cycles_in_the_window():
    schedule, f_step = blocks.ramp_schedule(lambda volts: 1.5e9 - 0.5e9 * volts, 1.8, 0.45, 1.05)
    times = np.array([t for t, _ in schedule])
    volts = np.array([v for _, v in schedule])
    assert np.all(np.diff(times) > 0)
    assert volts[0] == 0.0 and volts[-1] == 1.8
    assert f_step == pytest.approx(1.5e9 - 0.5e9 * 0.45)

    # cycles over a span: the integral of the expected frequency over the time spent there
    def cycles(low, high):
        span = np.linspace(low, high, 2001)
        when = np.interp(span, volts[1:-1], times[1:-1])
        return np.trapezoid(1.5e9 - 0.5e9 * span, when)

    assert cycles(0.4, 1.1) == pytest.approx(0.7 / blocks.WINDOW_STEP_V, rel=0.01)
    assert cycles(1.1, 1.8) == pytest.approx(0.7 / blocks.OUTSIDE_STEP_V, rel=0.01)
    assert cycles(0.0, 0.4) == pytest.approx(0.4 / blocks.OUTSIDE_STEP_V, rel=0.01)


def test_window_ramp_runs_over_its_span_only():
    guess = lambda volts: 1.5e9 - 0.5e9 * volts  # noqa: E731
    schedule, _ = blocks.ramp_schedule(guess, 1.13, 0.45, 1.08, low=0.4)
    times = np.array([t for t, _ in schedule])
    volts = np.array([v for _, v in schedule])
    assert np.all(np.diff(times) > 0)
    assert volts[0] == 0.4 and volts[-1] == 1.13
    assert volts.min() == 0.4 and volts.max() == 1.13

    # the whole span lies inside the window's margin, so it runs at the window's step
    span = np.linspace(0.4, 1.13, 2001)
    when = np.interp(span, volts[1:-1], times[1:-1])
    assert np.trapezoid(guess(span), when) == pytest.approx(0.73 / blocks.WINDOW_STEP_V, rel=0.01)


def test_window_span_rounds_outwards_inside_the_supply():
    assert blocks.window_span((0.4496, 0.76, 1.0771), 1.8) == (0.39, 1.13)
    assert blocks.window_span((0.02, 0.9, 1.79), 1.8) == (0.0, 1.8)


def test_band_zero_guess_is_scaled_to_the_probe():
    guess = blocks.ring_guess(None, GRID, 400e6)
    assert guess(blocks.PROBE_V) == pytest.approx(400e6)
    assert guess(0.0) > guess(0.75) > guess(1.8)


def test_ring_top_keeps_the_ring_and_its_loads():
    subckt, ports, nodes = blocks.ring_top(TOP.read_text())
    cells = [line.split()[-1] for line in subckt.splitlines() if line[:1].lower() == "x"]
    assert cells.count("lynpll_obuf") == 8
    assert cells.count("lynpll_ring") == 1 and cells.count("lynpll_div") == 1
    assert "lynpll_cp" not in cells and "lynpll_pfd" not in cells and "lynpll_lf" not in cells
    assert "vctrl" in ports and "ref" not in ports
    assert set(nodes) >= {"ib", "vbot", "vmid", "vtop"}


def test_ring_top_refuses_a_top_without_its_ring():
    text = TOP.read_text()
    broken = "\n".join(line for line in text.splitlines() if "lynpll_ring" not in line)
    with pytest.raises(MeasureError):
        blocks.ring_top(broken)
    with pytest.raises(MeasureError):
        blocks.ring_top(text.replace("lynpll_top", "other_top"))


def test_ring_top_refuses_a_load_on_an_unknown_port():
    text = TOP.read_text().replace("xdiv ph0 p0 p1 p2 rstb fb q4", "xdiv ph0 p0 p1 p2 rst fb q4")
    with pytest.raises(MeasureError):
        blocks.ring_top(text)


def test_window_levels_read_from_the_log():
    assert blocks.window_levels("x\nlevels 0.45 0.75 1.05\n", "deck") == (0.45, 0.75, 1.05)
    for log in ("nothing here\n", "levels 0.45 0.75 1.05\nlevels 0.45 0.75 1.05\n",
                "levels 0.45 abc 1.05\n", "levels 0.75 0.45 1.05\n"):
        with pytest.raises(MeasureError):
            blocks.window_levels(log, "deck")


# ---- pump ----

def pump_tables(volts):
    """Currents that hold 10 + 5 x code uA across the middle and fall to nothing at the rails."""
    shape = np.clip(volts / 0.1, 0, 1) * np.clip((1.8 - volts) / 0.1, 0, 1)
    units = 10e-6 + 5e-6 * np.arange(CODES)[:, None]
    return units * shape, units * shape


def test_pump_span_drops_the_rails():
    volts = np.round(np.arange(0, 1.8001, 0.025), 6)
    up, dn = pump_tables(volts)
    mask = blocks.pump_span(volts, up, dn, 0.45, 1.05)
    assert volts[mask][0] == pytest.approx(0.025)
    assert volts[mask][-1] == pytest.approx(1.775)


def test_pump_span_refuses_a_gap_in_the_window():
    volts = np.round(np.arange(0, 1.8001, 0.025), 6)
    up, dn = pump_tables(volts)
    dn[4, np.argmin(np.abs(volts - 0.8))] = 0.0
    with pytest.raises(MeasureError):
        blocks.pump_span(volts, up, dn, 0.45, 1.05)
    with pytest.raises(MeasureError):
        blocks.pump_span(volts, up[:-1], dn, 0.45, 1.05)


def test_pump_stairs_read_up_then_dn_down_the_stairs():
    points = blocks.pump_points(1.8)
    assert points[0] == pytest.approx(blocks.PUMP_STEP_V) and points[-1] < 1.8
    wave, handover, windows = blocks.pump_schedule(points)
    assert len(windows) == 2 * points.size
    times = np.array([t for t, _ in wave])
    levels = np.array([v for _, v in wave])
    for index, (start, stop) in enumerate(windows):
        expected = points[index] if index < points.size else points[::-1][index - points.size]
        assert np.interp([start, stop], times, levels) == pytest.approx([expected, expected])
    assert windows[points.size - 1][1] < handover < windows[points.size][0]


def test_stair_means_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    current = np.where(t < 0.5e-6, 1e-6, 3e-6) + 1e-7 * np.sin(2 * np.pi * t / 20e-9)
    means = blocks.stair_means(t, current, [(0.3e-6, 0.4e-6), (0.6e-6, 0.9e-6)])
    assert means == pytest.approx([1e-6, 3e-6], rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.stair_means(t, current, [(0.9e-6, 1.1e-6)])


# ---- filter ----

def admittances(r, c1, c2, frequencies=(1e5, 3e5, 1e6)):
    rows = []
    for hz in frequencies:
        omega = 2 * np.pi * hz
        rows.append([hz, 1 / r, omega * c2, 1 / r, omega * c1])
    return rows


def test_filter_fit_known_values():
    r, c1, c2, spread = blocks.fit_filter(admittances(16e3, 25e-12, 1.6e-12))
    assert r == pytest.approx(16e3)
    assert c1 == pytest.approx(25e-12)
    assert c2 == pytest.approx(1.6e-12)
    assert spread == pytest.approx(0, abs=1e-9)


def test_filter_fit_takes_c1_from_vc1():
    _, c1, c2, _ = blocks.fit_filter(admittances(16e3, 1.6e-12, 25e-12))
    assert c1 == pytest.approx(1.6e-12) and c2 == pytest.approx(25e-12)


@pytest.mark.parametrize("change", ["negative", "nan", "shape", "ends"])
def test_filter_fit_refuses_garbled_admittances(change):
    rows = np.array(admittances(16e3, 25e-12, 1.6e-12))
    if change == "negative":
        rows[1, 4] = -rows[1, 4]
    elif change == "nan":
        rows[0, 1] = np.nan
    elif change == "shape":
        rows = rows[:, :4]
    else:
        rows[:, 3] *= 1.1
    with pytest.raises(MeasureError):
        blocks.fit_filter(rows)


# ---- detector ----

def pulse(t, start, stop):
    return np.where((t >= start) & (t < stop), 1.8, 0.0)


@pytest.mark.parametrize("up_first", [True, False])
def test_overlap_in_both_orders(up_first):
    t = np.linspace(0, 10e-9, 100001)
    early, late = (pulse(t, 2e-9, 2.5e-9), pulse(t, 2.2e-9, 2.5e-9))
    up, dn = (early, late) if up_first else (late, early)
    assert blocks.overlap_s(t, up, dn, 0.9, 1e-9) == pytest.approx(300e-12, abs=2e-13)


def test_overlap_takes_the_pair_after_the_given_time():
    t = np.linspace(0, 10e-9, 100001)
    up = pulse(t, 2e-9, 2.5e-9) + pulse(t, 6e-9, 6.2e-9)
    dn = pulse(t, 2e-9, 2.5e-9) + pulse(t, 6e-9, 6.2e-9)
    assert blocks.overlap_s(t, up, dn, 0.9, 5e-9) == pytest.approx(200e-12, abs=2e-13)


def test_overlap_fails_without_one():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(MeasureError):
        blocks.overlap_s(t, pulse(t, 2e-9, 3e-9), pulse(t, 4e-9, 5e-9), 0.9, 1e-9)


# ---- divider ----

def divider_waves(period, release, first_fb):
    t = np.linspace(0, 40 * period, 400001)
    ph0 = np.where((t / period) % 1 < 0.5, 1.8, 0.0)
    rstb = np.where(t >= release, 1.8, 0.0)
    fb = np.where(t >= first_fb, 1.8, 0.0)
    return t, ph0, rstb, fb


def test_latency_from_mid_cycle():
    # ph0 falls at 0.5, 1.5, ... periods, so a release at 5.0 periods is mid-cycle
    period = 1e-9
    t, ph0, rstb, fb = divider_waves(period, 5.0e-9, 12.6e-9)
    latency, place = blocks.latency_cycles(t, ph0, rstb, fb, 1.8)
    assert latency == pytest.approx(7.6, abs=1e-3)
    assert place == pytest.approx(0.5, abs=1e-3)


def test_latency_refers_an_early_release_to_mid_cycle():
    period = 1e-9
    t, ph0, rstb, fb = divider_waves(period, 4.7e-9, 12.6e-9)
    latency, place = blocks.latency_cycles(t, ph0, rstb, fb, 1.8)
    assert latency == pytest.approx(7.6, abs=1e-3)
    assert place == pytest.approx(0.2, abs=1e-3)


def test_latency_fails_without_fb():
    period = 1e-9
    t, ph0, rstb, _ = divider_waves(period, 5.0e-9, 12.6e-9)
    with pytest.raises(MeasureError):
        blocks.latency_cycles(t, ph0, rstb, np.zeros(t.size), 1.8)


def test_launch_delay_from_the_last_fall_before_fb():
    # ph0 falls at 12.5 ns, so an fb edge at 12.6 ns comes 0.1 ns after its launch
    period = 1e-9
    t, ph0, _, fb = divider_waves(period, 5.0e-9, 12.6e-9)
    assert blocks.launch_delay(t, ph0, fb, 1.8) == pytest.approx(0.1e-9, abs=1e-12)
    t, ph0, _, fb = divider_waves(period, 5.0e-9, 12.9e-9)
    assert blocks.launch_delay(t, ph0, fb, 1.8) == pytest.approx(0.4e-9, abs=1e-12)


def test_launch_delay_takes_the_last_fb_edge():
    period = 1e-9
    t, ph0, _, fb = divider_waves(period, 5.0e-9, 12.6e-9)
    fb = np.where((t >= 12.6e-9) & (t < 20.0e-9) | (t >= 27.8e-9), 1.8, 0.0)
    assert blocks.launch_delay(t, ph0, fb, 1.8) == pytest.approx(0.3e-9, abs=1e-12)


def test_launch_delay_fails_without_fb_or_ph0():
    period = 1e-9
    t, ph0, _, fb = divider_waves(period, 5.0e-9, 12.6e-9)
    with pytest.raises(MeasureError):
        blocks.launch_delay(t, ph0, np.zeros(t.size), 1.8)
    with pytest.raises(MeasureError):
        blocks.launch_delay(t, np.full(t.size, 1.8), fb, 1.8)


# ---- preset ----

def test_settle_known_exponentials():
    t = np.linspace(0, 400e-9, 40001)
    target = np.full(t.size, 1.05)
    fast = 1.05 - 0.6 * np.exp(-np.clip(t - 20e-9, 0, None) / 10e-9)
    slow = 1.05 - 0.6 * np.exp(-np.clip(t - 20e-9, 0, None) / 20e-9)
    expected = 20e-9 * np.log(0.6 / 0.01)
    for traces in ([fast, slow], [slow, fast]):
        assert blocks.settle_s(t, traces, target, 20e-9, 400e-9, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settle_fails_when_a_node_stays_off():
    t = np.linspace(0, 400e-9, 4001)
    target = np.full(t.size, 1.05)
    with pytest.raises(MeasureError):
        blocks.settle_s(t, [np.full(t.size, 1.0)], target, 20e-9, 400e-9, 0.01)
