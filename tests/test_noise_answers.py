"""Noise estimate against answers derived apart from its code"""

import numpy as np
import pytest

from benches.noisebench import SCHEDULE, SCHEDULES, kick_schedule
from model.isf import Isf
from model.noise import BOLTZMANN, DeviceNoise, jitter_s, ring_phase_noise

PERIOD = 1 / 750e6
WIDTH = 0.2
CENTRE = 0.37


def lobe(phases):
    """A raised-cosine lobe a fifth of a cycle wide, zero elsewhere."""
    offset = np.mod(np.asarray(phases) - CENTRE + 0.5, 1.0) - 0.5
    return np.where(np.abs(offset) < WIDTH / 2, 0.5 * (1 + np.cos(2 * np.pi * offset / WIDTH)), 0.0)


@pytest.mark.parametrize("name", ["main", *SCHEDULES])
@pytest.mark.parametrize("stretch", [1.0, 0.9995, 1.0005])
def test_lobe_sampled_at_the_schedule_keeps_its_rms_and_dc(name, stretch):
    # the kicks are placed on the ring's measured period, and the stretch stands for what is
    # left of its error; the lobe's rms is sqrt(3/8 x WIDTH) and its dc WIDTH/2, worked on paper
    schedule = SCHEDULES.get(name, SCHEDULE)
    phases = np.mod(kick_schedule(PERIOD * stretch, schedule) / PERIOD, 1.0)
    wave = Isf.fit(phases, lobe(phases))
    rms, dc = np.sqrt(3 / 8 * WIDTH), WIDTH / 2
    print(f"{name} at {stretch} of the period: rms {wave.rms:.5f} against {rms:.5f}, dc {wave.dc:.5f} "
          f"against {dc:.5f}, {wave.harmonics} harmonics")
    assert wave.rms == pytest.approx(rms, rel=0.03)
    assert wave.dc == pytest.approx(dc, rel=0.03)


@pytest.mark.parametrize("temp_k", [233.15, 298.15, 378.15])
def test_lc_tank_gives_the_resistor_limited_phase_noise(temp_k):
    # a parallel RLC tank: its resistor's 4kT/R into the node's ISF -sin(2 pi x) over q_max = C V,
    # whose phase half gives L = kT / (R C^2 V^2 (2 pi df)^2)
    resistance, capacitance, amplitude = 2e3, 1.5e-12, 0.6
    samples = np.mod((np.sqrt(5) - 1) / 2 * np.arange(36), 1.0)
    node = Isf.fit(samples, -np.sin(2 * np.pi * samples))
    points = 40
    bias = np.arange(points) / points
    effective = node.at(bias) / (capacitance * amplitude)
    white = DeviceNoise(thermal=np.full(points, 4 * BOLTZMANN * temp_k / resistance), flicker=np.zeros(points),
                        slope=np.ones(points))
    offsets = np.array([1e4, 1e5, 1e6, 1e7])
    thermal, flicker, _ = ring_phase_noise({"r": effective}, {"r": white}, 1, offsets)
    expected = BOLTZMANN * temp_k / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offsets) ** 2)
    print(f"L(1 MHz) {10 * np.log10(thermal[2]):.2f} dBc/Hz against {10 * np.log10(expected[2]):.2f}")
    np.testing.assert_allclose(thermal, expected, rtol=1e-6)
    assert np.all(flicker == 0)


def synthesised_phase(level, low, high, rate, count, seed):
    """A phase series whose one-sided PSD is 2 L(f) between low and high, zero elsewhere.

    Each bin that the record holds whole carries its share of the power at a random phase, so
    that the series' variance is the band's power without the scatter of random amplitudes.
    """
    f = np.fft.rfftfreq(count, 1 / rate)
    spacing = rate / count
    inside = (f >= low) & (f <= high)
    amplitude = np.where(inside, np.sqrt(2 * 2 * level(np.maximum(f, spacing)) * spacing), 0.0)
    angle = np.random.default_rng(seed).uniform(0, 2 * np.pi, f.size)
    t = np.arange(count) / rate
    spectrum = amplitude * np.exp(1j * angle) * count / 2
    return t, np.fft.irfft(spectrum, count)


def test_synthesised_phase_series_matches_the_jitter_integrator():
    # L(f): flicker, thermal and a floor, with a corner inside the band
    def level(f):
        return 1e-3 / f ** 3 + 1e-9 / f ** 2 * (f < 3e6) + 1e-9 / 3e6 ** 2 * (f >= 3e6) + 1e-15
    low, high, carrier = 10e3, 25e6, 750e6
    _, phase = synthesised_phase(level, low, high, 64e6, 2 ** 21, seed=5)
    direct = np.std(phase) / (2 * np.pi * carrier)
    grid = np.geomspace(1e3, 1e8, 400)
    integrated = jitter_s(grid, level(grid), carrier, (low, high))
    print(f"jitter from the phase series {direct * 1e12:.4f} ps, from the integrator {integrated * 1e12:.4f} ps")
    assert integrated == pytest.approx(direct, rel=0.02)
