"""Jitter, figure of merit and noise arithmetic with known answers"""

import numpy as np
import pytest

from benches.measure import MeasureError
from model import loop
from model.noise import (
    DeviceNoise, Sources, fit_spectrum, fom_db, jitter_s, output_noise, ring_phase_noise, scaled_loop,
)

F_OUT = 750e6
GRID = np.geomspace(1e3, 1e8, 200)


def test_flat_phase_noise_integrates_to_the_closed_form():
    level = 1e-12
    sigma = jitter_s(GRID, np.full(GRID.size, level), F_OUT)
    expected = np.sqrt(2 * level * (25e6 - 10e3)) / (2 * np.pi * F_OUT)
    print(f"flat -120 dBc/Hz: {sigma * 1e12:.6f} ps against {expected * 1e12:.6f} ps")
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_integrates_to_the_closed_form():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade
    a = 1e-10 * 1e12
    sigma = jitter_s(GRID, a / GRID ** 2, F_OUT)
    expected = np.sqrt(2 * a * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * F_OUT)
    print(f"1/f^2: {sigma * 1e12:.6f} ps against {expected * 1e12:.6f} ps")
    assert sigma == pytest.approx(expected, rel=1e-9)


def test_band_edges_and_carrier_scale_the_jitter():
    level = np.full(GRID.size, 1e-12)
    narrow = jitter_s(GRID, level, F_OUT, band=(10e3, 6.25e6))
    wide = jitter_s(GRID, level, F_OUT, band=(10e3, 25e6))
    assert wide / narrow == pytest.approx(np.sqrt((25e6 - 10e3) / (6.25e6 - 10e3)), rel=1e-9)
    assert jitter_s(GRID, level, 2 * F_OUT) == pytest.approx(wide / 2, rel=1e-12)


def test_jitter_refuses_garbled_input():
    level = np.full(GRID.size, 1e-12)
    with pytest.raises(MeasureError):
        jitter_s(GRID[::-1], level, F_OUT)
    with pytest.raises(MeasureError):
        jitter_s(GRID, np.where(GRID > 1e5, np.nan, 1e-12), F_OUT)
    with pytest.raises(MeasureError):
        jitter_s(GRID, -level, F_OUT)
    with pytest.raises(MeasureError):
        jitter_s(GRID, level[:-1], F_OUT)
    with pytest.raises(MeasureError):
        jitter_s(GRID[GRID < 1e7], level[GRID < 1e7], F_OUT)
    with pytest.raises(MeasureError):
        jitter_s(GRID, level, 0.0)


def test_figure_of_merit_worked_by_hand():
    # -100 dBc/Hz at 1 MHz from 750 MHz at 6 mW: -100 - 57.501 + 7.782
    assert fom_db(-100.0, 750e6, 1e6, 6e-3) == pytest.approx(-149.7197, abs=1e-4)

    # the reference paper's Table I: -110.8 dBc/Hz from 645 MHz at 10 mW is -157
    assert fom_db(-110.8, 645e6, 1e6, 10e-3) == pytest.approx(-156.99, abs=0.01)

    # twice the power costs 3 dB
    assert fom_db(-100.0, 750e6, 1e6, 12e-3) - fom_db(-100.0, 750e6, 1e6, 6e-3) == pytest.approx(3.0103, abs=1e-4)


def test_figure_of_merit_refuses_garbled_input():
    with pytest.raises(MeasureError):
        fom_db(-100.0, 750e6, 1e6, 0.0)
    with pytest.raises(MeasureError):
        fom_db(float("nan"), 750e6, 1e6, 6e-3)
    with pytest.raises(MeasureError):
        fom_db(-100.0, -750e6, 1e6, 6e-3)
    with pytest.raises(MeasureError):
        fom_db(None, 750e6, 1e6, 6e-3)


def test_spectrum_fit_finds_floor_and_flicker():
    f = np.geomspace(1e3, 1e9, 13)
    floor, coefficient, slope = fit_spectrum(f, 2e-23 + 4e-16 / f ** 1.2)
    assert floor == pytest.approx(2e-23, rel=1e-3)
    assert coefficient == pytest.approx(4e-16, rel=1e-2)
    assert slope == pytest.approx(1.2, abs=1e-3)

    # no rise at low frequency, and a device that is off
    assert fit_spectrum(f, np.full(f.size, 3e-24))[1] == 0.0
    assert fit_spectrum(f, np.zeros(f.size)) == (0.0, 0.0, 1.0)


def test_spectrum_fit_refuses_garbled_input():
    f = np.geomspace(1e3, 1e9, 13)
    with pytest.raises(MeasureError):
        fit_spectrum(f[::-1], np.full(f.size, 1e-23))
    with pytest.raises(MeasureError):
        fit_spectrum(f, np.where(f > 1e6, np.nan, 1e-23))
    with pytest.raises(MeasureError):
        fit_spectrum(f[:3], np.full(3, 1e-23))
    with pytest.raises(MeasureError):
        fit_spectrum(f, np.where(f > 1e6, 0.0, 1e-23))


def test_ring_noise_follows_eq1_and_the_dc_of_the_isf():
    points = 40
    f = np.array([1e5, 1e6])
    h = np.full(points, 2e13)
    device = DeviceNoise(thermal=np.full(points, 1e-23), flicker=np.full(points, 1e-16),
                         slope=np.ones(points))
    thermal, flicker, _ = ring_phase_noise({"m1": h}, {"m1": device}, 4, f)
    np.testing.assert_allclose(thermal, 4 * h[0] ** 2 * 1e-23 / (8 * np.pi ** 2 * f ** 2), rtol=1e-12)
    np.testing.assert_allclose(flicker, 4 * h[0] ** 2 * 1e-16 / f / (8 * np.pi ** 2 * f ** 2), rtol=1e-12)

    # an ISF with no dc value converts no flicker, and keeps its thermal share
    alternating = h * np.where(np.arange(points) % 2, 1.0, -1.0)
    thermal, flicker, _ = ring_phase_noise({"m1": alternating}, {"m1": device}, 4, f)
    assert np.all(flicker < 1e-12 * thermal)
    np.testing.assert_allclose(thermal, 4 * h[0] ** 2 * 1e-23 / (8 * np.pi ** 2 * f ** 2), rtol=1e-12)

    # noise only where the ISF is zero reaches nothing
    gated = DeviceNoise(thermal=np.where(np.arange(points) < 20, 1e-23, 0.0), flicker=np.zeros(points),
                        slope=np.ones(points))
    thermal, _, _ = ring_phase_noise({"m1": np.where(np.arange(points) < 20, 0.0, 2e13)}, {"m1": gated}, 4, f)
    assert np.all(thermal == 0)


def make_loop():
    return loop.Loop(icp=30e-6, kvco=-500e6, r=16e3, c1=25e-12, c2=1.6e-12, divide=15)


def sources(**changes):
    values = dict(ring_thermal=np.zeros(GRID.size), ring_flicker=np.zeros(GRID.size),
                  band_gate=np.zeros(GRID.size), pump_white=np.zeros(GRID.size),
                  pump_flicker=np.zeros(GRID.size), resistor_v2=0.0, reference=0.0, detector=0.0,
                  kvco=-500e6, temp_k=298.15)
    values.update(changes)
    return Sources(**values)


def test_loop_passes_reference_low_and_oscillator_high():
    model = make_loop()
    lines = output_noise(model, sources(reference=1e-15, ring_thermal=np.full(GRID.size, 1e-12)), GRID)

    # the reference gains N^2 inside the loop, the ring is suppressed there
    low = GRID < 1e4
    np.testing.assert_allclose(lines["reference"][low], 1e-15 * 15 ** 2, rtol=0.02)
    assert np.all(lines["ring_thermal"][low] < 1e-3 * 1e-12)

    # far outside, the ring passes and the reference is gone
    high = GRID > 5e7
    np.testing.assert_allclose(lines["ring_thermal"][high], 1e-12, rtol=0.02)
    assert np.all(lines["reference"][high] < 1e-3 * 1e-15 * 225)


def test_pump_noise_refers_through_its_current():
    # a pump noise current of S A^2/Hz inside the loop equals a reference phase of 2 pi^2 S / Icp^2
    model = make_loop()
    psd = 1e-22
    lines = output_noise(model, sources(pump_white=np.full(GRID.size, psd)), GRID)
    low = GRID < 1e4
    expected = 0.5 * psd * (2 * np.pi / model.icp) ** 2 * 15 ** 2
    np.testing.assert_allclose(lines["pump"][low], expected, rtol=0.02)


def test_resistor_noise_in_the_filter_divider():
    # in the loop's band the resistor's voltage reaches vctrl through C1 / (C1 + C2)
    model = make_loop()
    volts = 4 * 1.380649e-23 * 298.15 * model.r
    lines = output_noise(model, sources(resistor_v2=volts), GRID)
    f = 1e8
    index = np.argmin(np.abs(GRID - f))
    s = 2j * np.pi * GRID[index]
    divider = abs(model.c1 / (model.c1 + model.c2 + s * model.r * model.c1 * model.c2)) ** 2
    free = 0.5 * volts * divider * (500e6 / GRID[index]) ** 2
    error = abs(1 / (1 + model.open_loop(GRID[index]))) ** 2
    assert lines["resistor"][index] == pytest.approx(free * error, rel=1e-9)


def test_scaled_loop_lands_on_the_bandwidth():
    model = make_loop()
    scaled, scale = scaled_loop(model, 1.5e6)
    assert loop.bandwidth_hz(scaled) == pytest.approx(1.5e6, rel=1e-6)
    assert scaled.icp == pytest.approx(model.icp * scale, rel=1e-12)
    assert scale < 1 if loop.bandwidth_hz(model) > 1.5e6 else scale > 1
