"""Phase noise, jitter and figure of merit of the loop"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from model import loop
from model.errors import MeasureError
from model.params import F_REF

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# the output and its integration band
JITTER_BAND_HZ = (10e3, 25e6)
PLOT_BAND_HZ = (10e3, 100e6)
OFFSETS = np.geomspace(PLOT_BAND_HZ[0], PLOT_BAND_HZ[1], 321)
REFERENCE_FLOOR_DBC = -150.0
EDGE_BANDWIDTH_HZ = 1.5e6
FOM_OFFSET_HZ = 1e6


# ---- device noise ----

@dataclass
class DeviceNoise:
    """Channel noise current of a device at each bias point: S(f) = thermal + flicker / f^slope."""

    thermal: np.ndarray
    flicker: np.ndarray
    slope: np.ndarray


def fit_spectrum(f_hz, psd):
    """Thermal floor and flicker coefficient and slope of a one-sided noise PSD.

    psd = thermal + flicker / f^slope, fitted on a log scale. A spectrum without a 1/f rise
    gives a zero coefficient.
    """
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 4:
        raise MeasureError("a noise spectrum needs four or more points, one value a frequency")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise MeasureError("a noise spectrum holds NaN, infinity or a frequency that is not positive")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("noise frequencies must rise")
    if np.all(s <= 0):
        return 0.0, 0.0, 1.0
    if np.any(s <= 0):
        raise MeasureError("a noise spectrum mixes zero and positive values")
    floor = float(s[-1])
    if s[0] < 1.05 * floor:
        return float(np.mean(s)), 0.0, 1.0

    # fit log PSD with a positive floor and coefficient
    def error(x):
        return np.log(np.exp(x[0]) + np.exp(x[1]) * f ** -x[2]) - np.log(s)

    start = [np.log(0.9 * floor), np.log(max(s[0] - floor, 1e-40) * f[0]), 1.0]
    result = least_squares(error, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 2.0]))
    if not result.success or np.max(np.abs(result.fun)) > 0.1:
        raise MeasureError(f"the noise spectrum does not fit a floor and a 1/f rise within 10% "
                           f"(worst {np.max(np.abs(result.fun)):.3f} in log)")
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])


def ring_phase_noise(effective, noise, cells, f_hz):
    """Free-running L(f) of the ring's devices, thermal and flicker apart, and each device's share.

    Thermal: L = sum of mean(h^2 S) / (8 pi^2 f^2), the reference paper's eq. 1 with the
    noise's modulation inside the ISF. Flicker: L = sum of mean(h sqrt(S_flicker(f)))^2 /
    (8 pi^2 f^2), where only the effective ISF's dc value converts the 1/f noise.
    """
    f = np.asarray(f_hz, dtype=float)
    thermal = np.zeros(f.size)
    flicker = np.zeros(f.size)
    shares = {}
    for name, h in effective.items():
        device = noise[name]
        white = cells * np.mean(h ** 2 * device.thermal) / (8 * np.pi ** 2 * f ** 2)
        slow = np.sqrt(device.flicker[:, None] / f[None, :] ** device.slope[:, None])
        pink = cells * np.mean(h[:, None] * slow, axis=0) ** 2 / (8 * np.pi ** 2 * f ** 2)
        thermal += white
        flicker += pink
        shares[name] = (white, pink)
    return thermal, flicker, shares


def on_grid(f, psd, grid):
    """Interpolate a PSD on a log scale, refusing to extrapolate."""
    if grid[0] < f[0] * 0.999 or grid[-1] > f[-1] * 1.001:
        raise MeasureError(f"a noise sweep from {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the offsets")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(psd)))


# ---- loop transfers and integrals ----

def single_sideband(phase_psd):
    """L(f) from the one-sided phase PSD."""
    return 0.5 * np.asarray(phase_psd, dtype=float)


def jitter_s(f_hz, l_ssb, f_out, band=JITTER_BAND_HZ):
    """RMS jitter of L(f) integrated from band[0] to band[1]: sqrt(2 int L df) / (2 pi f_out).

    L is interpolated on a log-log scale between its points, and integrated in closed form on
    each piece, so that a power law integrates exactly.
    """
    f = np.asarray(f_hz, dtype=float)
    l_values = np.asarray(l_ssb, dtype=float)
    if f.ndim != 1 or f.shape != l_values.shape or f.size < 2:
        raise MeasureError("jitter needs two or more offsets, one L value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l_values))):
        raise MeasureError("L(f) holds NaN or infinity")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("offsets must be positive and rising")
    if np.any(l_values < 0):
        raise MeasureError("L(f) must not be negative")
    if not (np.isfinite(f_out) and f_out > 0):
        raise MeasureError(f"carrier {f_out} Hz is not positive")
    low, high = band
    if not (0 < low < high) or low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:.4g} to {high:.4g} Hz is not inside the offsets")

    # cut the grid to the band, with the ends interpolated
    log_f = np.log(f)
    floor = np.finfo(float).tiny
    log_l = np.log(np.maximum(l_values, floor))
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    values = np.interp(np.log(grid), log_f, log_l)

    # integrate each piece as a power law
    total = 0.0
    for a, b, la, lb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if la <= np.log(floor) * 0.999 and lb <= np.log(floor) * 0.999:
            continue
        slope = (lb - la) / (np.log(b) - np.log(a))
        start = np.exp(la)
        if abs(slope + 1) < 1e-9:
            total += start * a * np.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return float(np.sqrt(2 * total) / (2 * np.pi * f_out))


def fom_db(l_offset_dbc, f_osc, f_offset, power_w):
    """The reference paper's eq. 5: L - 20 log10(f_osc / f_offset) + 10 log10(P / 1 mW)."""
    values = (l_offset_dbc, f_osc, f_offset, power_w)
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise MeasureError(f"figure of merit inputs are not all numbers: {values}")
    if f_osc <= 0 or f_offset <= 0 or power_w <= 0:
        raise MeasureError("f_osc, the offset and the power must be positive")
    return float(l_offset_dbc - 20 * np.log10(f_osc / f_offset) + 10 * np.log10(power_w / 1e-3))


def scaled_loop(model, bandwidth_hz):
    """The loop with its pump current scaled to put the bandwidth at a given value, and the scale."""
    def excess(log_scale):
        scaled = loop.Loop(icp=model.icp * np.exp(log_scale), kvco=model.kvco, r=model.r, c1=model.c1,
                           c2=model.c2, divide=model.divide, delay=model.delay)
        return np.log(loop.bandwidth_hz(scaled) / bandwidth_hz)

    log_scale = brentq(excess, np.log(1e-3), np.log(1e3), xtol=1e-9)
    scale = float(np.exp(log_scale))
    return loop.Loop(icp=model.icp * scale, kvco=model.kvco, r=model.r, c1=model.c1, c2=model.c2,
                     divide=model.divide, delay=model.delay), scale


@dataclass
class Sources:
    """Phase-noise sources, each as its own spectrum at the loop's input or at the oscillator."""

    ring_thermal: np.ndarray
    ring_flicker: np.ndarray
    band_gate: np.ndarray
    pump_white: np.ndarray
    pump_flicker: np.ndarray
    resistor_v2: float
    reference: float
    detector: float
    kvco: float
    temp_k: float


def output_noise(model, sources, f_hz, pump_scale=1.0):
    """Output L(f) of each source through the loop, by name.

    Oscillator sources see |1/(1+G)|^2, reference-side sources |H|^2 with H = N G/(1+G), the
    pump current 2 pi H / Icp and the resistor's noise voltage the divider of the filter
    capacitors into the oscillator's gain.
    """
    f = np.asarray(f_hz, dtype=float)
    gain = model.open_loop(f)
    error = np.abs(1 / (1 + gain)) ** 2
    closed = np.abs(model.closed_loop(f)) ** 2
    s = 2j * np.pi * f
    divider = model.c1 / (model.c1 + model.c2 + s * model.r * model.c1 * model.c2)
    resistor = single_sideband(sources.resistor_v2 * np.abs(divider) ** 2 * sources.kvco ** 2 / f ** 2) * error
    pump = (sources.pump_white + sources.pump_flicker) * pump_scale
    return {
        "ring_thermal": sources.ring_thermal * error,
        "ring_flicker": sources.ring_flicker * error,
        "band_gate": sources.band_gate * error,
        "pump": single_sideband(pump * (2 * np.pi / model.icp) ** 2) * closed,
        "resistor": resistor,
        "reference": sources.reference * closed,
        "detector": sources.detector * closed,
    }


LINES = (("ring_thermal", "ring thermal"), ("ring_flicker", "ring flicker"), ("band_gate", "band gate and bias"),
         ("pump", "pump"), ("resistor", "filter resistor"), ("reference", "reference"),
         ("detector", "divider and detector"))


def at_offset(f_hz, values, offset):
    return float(np.exp(np.interp(np.log(offset), np.log(f_hz), np.log(np.maximum(values, 1e-300)))))


def ring_lines(model, thermal, flicker, f_out):
    """Jitter of the ring's thermal and flicker noise through the loop, and through it at 1.5 MHz."""
    error = np.abs(1 / (1 + model.open_loop(OFFSETS))) ** 2
    edge_loop, _ = scaled_loop(model, EDGE_BANDWIDTH_HZ)
    edge_error = np.abs(1 / (1 + edge_loop.open_loop(OFFSETS))) ** 2
    return {"thermal": jitter_s(OFFSETS, thermal * error, f_out), "flicker": jitter_s(OFFSETS, flicker * error, f_out),
            "bw1p5_thermal": jitter_s(OFFSETS, thermal * edge_error, f_out),
            "bw1p5_flicker": jitter_s(OFFSETS, flicker * edge_error, f_out)}


# ---- reference spur ----

def spur_dbc(kvco_hz_per_v, ripple_v, f_ref=F_REF):
    """Sideband of a sinusoidal FM ripple: 20 log10(|Kvco| A1 / (2 f_ref))."""
    values = (kvco_hz_per_v, ripple_v, f_ref)
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise MeasureError(f"spur inputs are not all numbers: {values}")
    if kvco_hz_per_v == 0 or ripple_v <= 0 or f_ref <= 0:
        raise MeasureError(f"spur needs a gain, a ripple and a reference above zero: {values}")
    return float(20 * np.log10(abs(kvco_hz_per_v) * ripple_v / (2 * f_ref)))
