"""ISF extraction on synthetic edge trains"""

import numpy as np
import pytest

from benches.kickfit import KickFit, edge_series, fit_kicks
from benches.measure import MeasureError
from model.isf import Isf, gamma

PERIOD = 1.0 / 750e6
SERIES = 16
SETTLING = 0.003 * PERIOD * 40  # a period that settles 0.3% longer over about 40 cycles


def cycle_time(count):
    """Time of a cycle count on a clock whose period is still settling, without kicks."""
    return 0.3e-9 + 1.003 * PERIOD * count - SETTLING * (1 - np.exp(-count / 40))


def edge_train(kicks, jumps, cycles=60):
    """Every series' edges, series s at lag s/SERIES, each kick's step added after it."""
    series = []
    for number in range(SERIES):
        counts = np.arange(cycles) + number / SERIES
        times = cycle_time(counts)
        for _ in range(3):
            times = cycle_time(counts) + np.array([jumps[kicks < when].sum() for when in times])
        series.append(times)
    return series


def kick_times(phases, first_cycle=8, spacing=3):
    """Kicks at given places in the reference cycle, a few cycles apart."""
    counts = first_cycle + spacing * np.arange(len(phases)) + np.asarray(phases)
    return cycle_time(counts)


def expected_phases(kicks, jumps):
    """Each kick's place between the reference edges around it, the earlier kicks' steps included."""
    counts = np.arange(200)
    places = []
    for number, when in enumerate(kicks):
        edges = cycle_time(counts) + jumps[:number].sum()
        index = np.searchsorted(edges, when, side="right") - 1
        places.append((when - edges[index]) / (edges[index + 1] - edges[index]))
    return np.array(places)


def test_steps_and_phases_of_both_signs():
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.2, 0.95])
    jumps = np.array([0.5e-12, -0.3e-12, 0.02e-12, -0.8e-12, 0.25e-12, -0.05e-12])
    kicks = kick_times(phases)
    series = edge_train(kicks, jumps)
    twin = edge_train(kicks, np.zeros(jumps.size))
    fit = fit_kicks(series, twin, kicks, settle_s=0.5 * PERIOD, start_s=2 * PERIOD)
    print(f"steps {fit.jumps_s * 1e12} ps, phases {fit.phases}, residual {fit.residual_s:.3g} s")
    np.testing.assert_allclose(fit.jumps_s, jumps, rtol=0, atol=2e-16)
    np.testing.assert_allclose(fit.phases, expected_phases(kicks, jumps), rtol=0, atol=1e-6)
    np.testing.assert_allclose(fit.phases, phases, rtol=0, atol=1e-3)

    # local period grows with the drift
    expected = cycle_time(8 + 3 * np.arange(6) + 1) - cycle_time(8 + 3 * np.arange(6))
    np.testing.assert_allclose(fit.periods_s, expected, rtol=1e-5)


def test_phase_wraps_near_the_reference_edge():
    phases = np.array([0.02, 0.98, 0.5, 0.01, 0.99])
    jumps = np.array([0.1e-12, -0.1e-12, 0.0, 0.3e-12, -0.2e-12])
    kicks = kick_times(phases)
    twin = edge_train(kicks, np.zeros(jumps.size))
    fit = fit_kicks(edge_train(kicks, jumps), twin, kicks, settle_s=0.4 * PERIOD, start_s=2 * PERIOD)
    np.testing.assert_allclose(fit.phases, expected_phases(kicks, jumps), atol=1e-6)
    np.testing.assert_allclose(fit.jumps_s, jumps, atol=2e-16)


def test_gamma_from_steps_signs_and_scale():
    # an edge 1 ps early after 0.1 fC in a 60 fC swing is a phase advance of 2 pi/1333 x 600
    fit = KickFit(jumps_s=np.array([-1e-12, 1e-12]), phases=np.array([0.1, 0.6]),
                  periods_s=np.array([PERIOD, PERIOD]), residual_s=0.0, edges_used=10)
    values = gamma(fit, 0.1e-15, 60e-15)
    expected = 2 * np.pi * 1e-12 / PERIOD * 600
    np.testing.assert_allclose(values, [expected, -expected], rtol=1e-12)

    # a negative kick turns the sign back
    np.testing.assert_allclose(gamma(fit, -0.1e-15, 60e-15), [-expected, expected], rtol=1e-12)


def test_edge_series_rise_and_fall_of_each_wave():
    t = np.linspace(0, 3.9e-9, 3901)
    wave = np.sin(2 * np.pi * 1e9 * t)
    series = edge_series(t, [wave, -wave], 0.0)
    assert len(series) == 4
    np.testing.assert_allclose(series[0], [1e-9, 2e-9, 3e-9], atol=1e-13)
    np.testing.assert_allclose(series[1], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-13)
    np.testing.assert_allclose(series[2], series[1], atol=1e-13)


def test_isf_series_rms_dc_and_shift():
    phases = np.mod(0.13 + (np.sqrt(5) - 1) / 2 * np.arange(36), 1.0)
    wave = Isf.fit(phases, 0.3 + np.sin(2 * np.pi * phases) - 0.2 * np.cos(6 * np.pi * phases))
    assert wave.dc == pytest.approx(0.3, abs=1e-9)
    assert wave.rms == pytest.approx(np.sqrt(0.3 ** 2 + 0.5 + 0.02), rel=1e-9)
    later = wave.shifted(0.25)
    assert later.at(0.25) == pytest.approx(wave.at(0.0), abs=1e-12)
    assert later.at(0.6) == pytest.approx(wave.at(0.35), abs=1e-12)
    assert later.rms == pytest.approx(wave.rms, rel=1e-12)


def test_isf_fit_keeps_noisy_samples_smooth():
    generator = np.random.default_rng(11)
    phases = np.mod((np.sqrt(5) - 1) / 2 * np.arange(36), 1.0)
    truth = 0.15 * np.sin(2 * np.pi * phases) + 0.05
    wave = Isf.fit(phases, truth + generator.normal(0, 0.1, phases.size))
    print(f"{wave.harmonics} harmonics, rms {wave.rms:.4f} against {np.sqrt(0.05 ** 2 + 0.15 ** 2 / 2):.4f}")
    assert wave.harmonics <= 4
    assert wave.rms == pytest.approx(np.sqrt(0.05 ** 2 + 0.15 ** 2 / 2), rel=0.25)


def test_isf_refuses_gaps_and_bad_samples():
    phases = np.linspace(0, 0.9, 12)
    with pytest.raises(MeasureError):
        Isf.fit(np.linspace(0.1, 0.4, 12), np.ones(12))
    with pytest.raises(MeasureError):
        Isf.fit(phases, np.where(np.arange(12) == 3, np.nan, 1.0))
    with pytest.raises(MeasureError):
        Isf.fit(phases[:4], np.ones(4))
    with pytest.raises(MeasureError):
        Isf.fit(phases, np.ones(12), harmonics=6)
    with pytest.raises(MeasureError):
        Isf(0.0, [1.0, 2.0], [1.0])


def test_fit_refuses_garbled_input():
    phases = np.array([0.1, 0.4, 0.7, 0.9])
    jumps = np.full(4, 0.1e-12)
    kicks = kick_times(phases)
    series = edge_train(kicks, jumps)
    twin = edge_train(kicks, np.zeros(4))
    settle, start = 0.5 * PERIOD, 2 * PERIOD

    # a repeated or a missing edge in one series
    broken = [edges.copy() for edges in series]
    broken[3] = np.sort(np.append(broken[3], broken[3][20] + 1e-12))
    with pytest.raises(MeasureError):
        fit_kicks(broken, twin, kicks, settle, start)
    broken = [edges.copy() for edges in series]
    broken[5] = np.delete(broken[5], 30)
    with pytest.raises(MeasureError):
        fit_kicks(broken, twin, kicks, settle, start)

    # a twin of another shape
    with pytest.raises(MeasureError):
        fit_kicks(series, twin[:-1], kicks, settle, start)

    # a kick with no settled edge after it
    with pytest.raises(MeasureError):
        last = max(edges[-1] for edges in series)
        fit_kicks(series, twin, np.append(kicks, last - 0.2 * PERIOD), settle, start)

    # kicks before the start, out of order, or none
    with pytest.raises(MeasureError):
        fit_kicks(series, twin, kicks, settle, kicks[0] + PERIOD)
    with pytest.raises(MeasureError):
        fit_kicks(series, twin, kicks[::-1], settle, start)
    with pytest.raises(MeasureError):
        fit_kicks(series, twin, [], settle, start)

    # NaN and missing series
    broken = [edges.copy() for edges in series]
    broken[0][10] = np.nan
    with pytest.raises(MeasureError):
        fit_kicks(broken, twin, kicks, settle, start)
    with pytest.raises(MeasureError):
        fit_kicks([], [], kicks, settle, start)


def test_step_errors_follow_the_edge_noise():
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.2, 0.95])
    jumps = np.array([5e-15, -3e-15, 0.2e-15, -8e-15, 2.5e-15, -0.5e-15])
    kicks = kick_times(phases)
    generator = np.random.default_rng(7)
    series = [edges + generator.normal(0, 1e-15, edges.size) for edges in edge_train(kicks, jumps)]
    twin = edge_train(kicks, np.zeros(jumps.size))
    fit = fit_kicks(series, twin, kicks, settle_s=0.5 * PERIOD, start_s=2 * PERIOD)
    print(f"steps {fit.jumps_s * 1e15} fs, errors {fit.errors_s * 1e15} fs")
    assert np.all(fit.errors_s > 0.05e-15) and np.all(fit.errors_s < 0.5e-15)
    assert np.all(np.abs(fit.jumps_s - jumps) < 4 * fit.errors_s)
    assert fit.residual_s == pytest.approx(1e-15, rel=0.2)
