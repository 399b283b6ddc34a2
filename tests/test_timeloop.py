"""Time-domain loop checks on made-up blocks"""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError
from model.params import F_REF, Params
from model.timeloop import (
    T_REF, VBOT, VMID, VTOP, Controls, Edge, TimeLoop, in_lock, lock_time, relock_time,
    run_from, start_locked, worst_pair,
)

EXAMPLE = Path(__file__).resolve().parent / "cases" / "params_example.json"
GRID = np.linspace(0.0, 1.8, 10)
GAIN = -450e6


def linear_params(up=20e-6, dn=20e-6, **changes):
    """Bands 100 MHz apart with a gain of -450 MHz/V, band 3 at 750 MHz at 0.7 V."""
    bands = np.arange(8)[:, None]
    freq = 750e6 + (bands - 3) * 100e6 + GAIN * (GRID[None, :] - 0.7)
    codes = np.arange(16)[:, None]
    pump_up = up * (1 + 0.5 * codes) * np.ones((1, 2))
    pump_dn = dn * (1 + 0.5 * codes) * np.ones((1, 2))
    values = dict(
        corner="tt_025C_1v80", source="example", vdd=1.8, temp=25.0, vbot=0.45, vmid=0.75, vtop=1.05,
        ring_vctrl=GRID, ring_freq=freq, pump_vctrl=[0.0, 1.8], pump_up=pump_up, pump_dn=pump_dn,
        r_ohm=16e3, c1_f=25e-12, c2_f=1.6e-12, pfd_overlap_s=280e-12, div_latency_cycles=8.0,
        preset_settle_s=100e-9, lockwin_s=85e-12,
    )
    values.update(changes)
    return Params(**values)


def charge(params, loop):
    return params.c1_f * loop.vc1 + params.c2_f * loop.vctrl


def test_example_loads():
    params = Params.load(EXAMPLE)
    assert params.source == "example"
    assert params.reach(3)[0] < 750e6 < params.reach(3)[1]


# ---- ring and divider ----

def test_phase_of_a_frequency_step_with_the_pump_off():
    params = linear_params()
    held = Controls(band=3, p=7, pfd_rst=True)
    loop = TimeLoop(params, held, vctrl=0.7)
    loop.advance(100e-9)
    assert loop.phase == pytest.approx(75.0, rel=1e-9)
    loop.set_controls(dataclasses.replace(held, band=5))
    loop.advance(160e-9)
    assert loop.phase == pytest.approx(75.0 + 950e6 * 60e-9, rel=1e-9)
    assert loop.vctrl == pytest.approx(0.7, abs=1e-12)


def test_fb_edges_follow_latency_and_divide():
    params = linear_params()
    held = Controls(band=3, p=7, pfd_rst=True, rstb=False)
    loop = TimeLoop(params, held, vctrl=0.7)
    loop.advance(10e-9)
    loop.set_controls(dataclasses.replace(held, rstb=True))
    rises = [t for t, level in loop.advance(200e-9).fb if level == 1]
    period = 1 / 750e6
    assert rises[0] == pytest.approx(10e-9 + 8 * period, abs=1e-15)
    assert np.diff(rises) == pytest.approx([15 * period] * (len(rises) - 1), abs=1e-15)


@pytest.mark.parametrize("p", [0, 3])
def test_first_fb_edge_moves_with_divide(p):
    # the latency is fitted at N = 15 and the first edge keeps its distance from N
    params = linear_params()
    held = Controls(band=3, p=p, pfd_rst=True, rstb=False)
    loop = TimeLoop(params, held, vctrl=0.7)
    loop.advance(10e-9)
    loop.set_controls(dataclasses.replace(held, rstb=True))
    rises = [t for t, level in loop.advance(200e-9).fb if level == 1]
    period = 1 / 750e6
    assert rises[0] == pytest.approx(10e-9 + (8.0 - 7 + p) * period, abs=1e-15)


@pytest.mark.parametrize("p, ratio", [(0, 4.0), (7, 5.0), (4, 4.0), (1, 4.5)])
def test_q4_rate_follows_p(p, ratio):
    params = linear_params()
    loop = TimeLoop(params, Controls(band=3, p=p, pfd_rst=True), vctrl=0.7)
    rises = [t for t, level in loop.advance(400e-9).q4 if level == 1]
    assert np.mean(np.diff(rises)) == pytest.approx(ratio / 750e6, rel=1e-9)


def test_divider_silent_in_reset_and_ring_stopped():
    params = linear_params()
    loop = TimeLoop(params, Controls(band=3, pfd_rst=True, rstb=False), vctrl=0.7)
    span = loop.advance(100e-9)
    assert span.fb == [] and span.q4 == []
    loop.set_controls(Controls(band=3, pfd_rst=True, en_ring=False))
    phase = loop.phase
    span = loop.advance(200e-9)
    assert span.fb == [] and span.q4 == []
    assert loop.phase == phase


# ---- detector, pump and filter ----

@pytest.mark.parametrize("error", [1e-9, -1e-9])
def test_pulse_moves_the_right_charge(error):
    params = linear_params(up=20e-6, dn=30e-6)
    loop = start_locked(params, band=3, divide=15, code=0, vctrl=0.7, phase_error=error)
    before = charge(params, loop)
    edges = loop.advance(loop.t_ref0 + 0.5 * T_REF).edges
    assert edges[0].phase_error == pytest.approx(error, abs=1e-15)
    overlap = params.pfd_overlap_s
    if error > 0:
        expected = -20e-6 * (error + overlap) + 30e-6 * overlap
    else:
        expected = 30e-6 * (-error + overlap) - 20e-6 * overlap
    assert charge(params, loop) - before == pytest.approx(expected, rel=2e-3)


def test_pulse_splits_between_the_capacitors():
    # with the divider held, up rises at the reference edge and sinks 20 uA for 10 ns
    params = linear_params()
    loop = TimeLoop(params, Controls(band=3, p=7, rstb=False), vctrl=0.7, t=-1e-9)
    loop.advance(-1e-12)
    assert loop.pump_current() == 0.0
    loop.advance(0.0)
    assert loop.pump_current() == pytest.approx(-20e-6)
    loop.advance(10e-9)
    tau = params.r_ohm * params.c1_f * params.c2_f / (params.c1_f + params.c2_f)
    total = params.c1_f + params.c2_f
    across = -20e-6 * params.r_ohm * params.c1_f / total * (1 - math.exp(-10e-9 / tau))
    moved = -20e-6 * 10e-9 / total
    assert loop.vctrl - 0.7 == pytest.approx(moved + params.c1_f / total * across, rel=1e-6)
    assert loop.vc1 - 0.7 == pytest.approx(moved - params.c2_f / total * across, rel=1e-6)


def test_detector_reset_holds_the_pump():
    params = linear_params()
    loop = TimeLoop(params, Controls(band=3, p=7, pfd_rst=True), vctrl=0.6, vc1=0.6)
    loop.advance(2e-6)
    assert loop.vctrl == pytest.approx(0.6, abs=1e-12)
    assert loop.vc1 == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("error, inwin", [(50e-12, 1), (-50e-12, 1), (120e-12, 0), (-120e-12, 0)])
def test_window_flag(error, inwin):
    params = linear_params()
    loop = start_locked(params, band=3, divide=15, code=0, vctrl=0.7, phase_error=error)
    span = loop.advance(loop.t_ref0 + 0.5 * T_REF)
    assert span.edges[0].pulse_s == pytest.approx(abs(error), abs=1e-15)
    assert span.inwin[-1][1] == inwin


# ---- preset ----

@pytest.mark.parametrize("start, select", [("vbot", VTOP), ("vtop", VBOT), ("vbot", VMID)])
def test_preset_reaches_its_level(start, select):
    params = linear_params()
    level = (params.vbot, params.vmid, params.vtop)[select]
    loop = TimeLoop(params, Controls(band=3, preset=True, psel=select, pfd_rst=True),
                    vctrl=getattr(params, start), vc1=getattr(params, start))
    loop.advance(params.preset_settle_s)
    if select != VMID:
        assert abs(loop.vctrl - level) == pytest.approx(0.010, rel=1e-6)
    assert abs(loop.vc1 - level) <= 0.010 * (1 + 1e-6)
    loop.advance(3 * params.preset_settle_s)
    assert loop.vctrl == pytest.approx(level, abs=1e-5)
    assert loop.vc1 == pytest.approx(level, abs=1e-5)


# ---- closed loop ----

def test_settling_rate_of_the_linear_loop():
    params = linear_params()
    code, divide = 2, 15
    run = run_from(params, band=3, divide=divide, code=code, vctrl=0.7, phase_error=1e-9, cycles=260)
    error = run["phase_error"]
    assert np.all(np.isfinite(error))

    # slowest pole of the continuous loop: error, vctrl and vc1 with the mean pump current
    icp = params.icp(code, 0.7)
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    system = np.array([
        [0.0, -GAIN / (divide * F_REF), 0.0],
        [-icp / T_REF / c2, -1 / (r * c2), 1 / (r * c2)],
        [0.0, 1 / (r * c1), -1 / (r * c1)],
    ])
    poles = np.linalg.eigvals(system)
    slowest = max(poles.real)

    # fit the tail, where the slowest pole alone is left
    tail = slice(100, 250)
    rate = np.polyfit(run["t_ref"][tail], np.log(np.abs(error[tail])), 1)[0]
    assert rate == pytest.approx(slowest, rel=0.03)
    assert abs(error[-1]) < 1e-12


def test_release_start_gives_first_edge_after_latency():
    params = linear_params()
    # fb leads, so nothing flows before the first fb edge
    release = T_REF - 8 / 750e6 - 2e-9
    run = run_from(params, band=3, divide=15, code=1, vctrl=0.7, release=release, cycles=3)
    assert run["phase_error"][0] == pytest.approx(-2e-9, abs=1e-15)
    assert -2e-9 < run["phase_error"][1] < 0


def test_run_gives_fb_rises_of_its_edges():
    params = linear_params()
    run = run_from(params, band=3, divide=15, code=1, vctrl=0.7, phase_error=1.5e-9, cycles=6)
    assert run["fb"][0] == pytest.approx(1.5e-9, abs=1e-15)
    paired = [run["fb"][np.argmin(np.abs(run["fb"] - edge))] - edge for edge in run["t_ref"]]
    np.testing.assert_allclose(paired, run["phase_error"], rtol=0, atol=1e-15)


# ---- a long hold passed over in one step ----

def start_up(loop, t):
    """Ring on, a 64-cycle count with p = 0, then p = 7 and the release; what the loop gives."""
    spans = []
    base = Controls(band=3, pfd_rst=True, rstb=False, preset=True, psel=VMID)
    steps = ((dict(), 4), (dict(rstb=True), 64), (dict(), 1), (dict(p=7), 1),
             (dict(p=7, preset=False, pfd_rst=False), 60))
    for changes, cycles in steps:
        loop.set_controls(dataclasses.replace(base, **changes))
        for _ in range(cycles):
            t += T_REF
            spans.append(loop.advance(t))
    return spans


@pytest.mark.parametrize("hold_cycles, same", [(1000, True), (2, False)])
def test_held_loop_built_again_later_runs_on_the_same(hold_cycles, same):
    params = linear_params()
    held = Controls(band=3, en_ring=False, rstb=False, pfd_rst=True, preset=True, psel=VMID)
    start = 0.2e-9
    stepped = TimeLoop(params, dataclasses.replace(held, en_ring=True), vctrl=1.2, vc1=0.4, t=start, q4_phase=0.3)
    t = start + 10 * T_REF
    stepped.advance(t)
    stepped.set_controls(dataclasses.replace(held))
    for _ in range(hold_cycles):
        t += T_REF
        stepped.advance(t)
    rebuilt = TimeLoop(params, dataclasses.replace(held), vctrl=params.vmid, vc1=params.vmid, t=t, q4_phase=0.3)
    rebuilt.phase = stepped.phase

    first = start_up(stepped, t)
    second = start_up(rebuilt, t)
    fb = [[edge for span in spans for edge in span.fb] for spans in (first, second)]
    q4 = [[edge for span in spans for edge in span.q4] for spans in (first, second)]
    errors = [[(edge.phase_error, edge.ring_cycles) for span in spans[1:] for edge in span.edges]
              for spans in (first, second)]
    assert len(fb[0]) > 100 and len(q4[0]) > 100
    if same:
        assert fb[0] == fb[1] and q4[0] == q4[1]
        assert np.array_equal(errors[0], errors[1], equal_nan=True)
    else:
        assert fb[0] != fb[1]


# ---- garbled input ----

def test_garbled_parameters_fail():
    with pytest.raises(MeasureError):
        linear_params(r_ohm=float("nan"))
    with pytest.raises(MeasureError):
        linear_params(vtop=0.3)
    with pytest.raises(MeasureError):
        linear_params(pump_up=np.zeros((16, 2)))


def test_bad_controls_and_starts_fail():
    params = linear_params()
    with pytest.raises(MeasureError):
        TimeLoop(params, Controls(band=8))
    with pytest.raises(MeasureError):
        TimeLoop(params, vctrl=2.5)
    loop = TimeLoop(params, Controls(band=3, p=0))
    with pytest.raises(MeasureError):
        loop.set_controls(Controls(band=3, p=7))
    with pytest.raises(MeasureError):
        run_from(params, 3, 15, 1, 0.7, cycles=10)
    with pytest.raises(MeasureError):
        run_from(params, 3, 15, 1, 0.7, phase_error=0.0, release=1e-9, cycles=10)
    with pytest.raises(MeasureError):
        run_from(params, 3, 16, 1, 0.7, phase_error=0.0, cycles=10)
    with pytest.raises(MeasureError):
        loop.advance(loop.t - 1e-9)


# ---- lock and relock figures ----

def made_edges(errors, divide=15, ppm=0.0):
    """Edges with given phase errors and a ring running ppm off N times the reference."""
    edges = []
    for index, error in enumerate(errors):
        cycles = index * divide * (1 + ppm * 1e-6)
        edges.append(Edge(index * T_REF, error, 0.0, True, 0.7, 0.7, cycles, divide))
    return edges


def test_lock_time_known_answer():
    unit = 1 / 750e6
    errors = [0.5 * unit] * 30 + [0.09 * unit] * 40
    assert lock_time(made_edges(errors)) == pytest.approx(30 * T_REF)
    # 0.1 UI at 400 MHz is wider, so the same errors in seconds lock at the first edge after 20
    assert lock_time(made_edges([0.18 * unit] * 70, divide=8)) == pytest.approx(20 * T_REF)


def test_lock_needs_the_frequency():
    unit = 1 / 750e6
    assert not any(in_lock(made_edges([0.0] * 40, ppm=150)))
    assert all(in_lock(made_edges([0.0] * 40, ppm=80))[20:])
    assert all(in_lock(made_edges([0.0] * 40, ppm=-80))[20:])
    with pytest.raises(MeasureError):
        lock_time(made_edges([0.0] * 60 + [0.2 * unit], ppm=0))


def test_lock_sign_of_phase_error():
    unit = 1 / 750e6
    for sign in (1, -1):
        errors = [sign * 0.15 * unit] * 25 + [sign * 0.05 * unit] * 40
        assert lock_time(made_edges(errors)) == pytest.approx(25 * T_REF)


def test_lock_of_garbled_edges_fails():
    with pytest.raises(MeasureError):
        lock_time([])
    edges = made_edges([0.0] * 40)
    edges[5] = dataclasses.replace(edges[5], t_ref=float("nan"))
    with pytest.raises(MeasureError):
        lock_time(edges)
    with pytest.raises(MeasureError):
        lock_time(made_edges([float("nan")] * 40))


def test_relock_takes_the_later_of_model_and_flag():
    assert relock_time(1e-6, 3e-6, 3.5e-6) == pytest.approx(2.5e-6)
    assert relock_time(1e-6, 3.5e-6, 3e-6) == pytest.approx(2.5e-6)
    with pytest.raises(MeasureError):
        relock_time(1e-6, None, 3e-6)
    with pytest.raises(MeasureError):
        relock_time(4e-6, 3e-6, 5e-6)


@pytest.mark.parametrize("first, second", [(2.1e-6, 3.7e-6), (3.7e-6, 2.1e-6)])
def test_worst_pair_in_both_orders(first, second):
    pair, value = worst_pair({(0, 7): first, (7, 0): second})
    assert value == pytest.approx(3.7e-6)
    assert pair == ((0, 7) if first > second else (7, 0))


def test_worst_pair_of_garbled_times_fails():
    with pytest.raises(MeasureError):
        worst_pair({})
    with pytest.raises(MeasureError):
        worst_pair({(0, 1): 1e-6, (1, 0): float("nan")})
