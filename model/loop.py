"""Loop gain, bandwidth and phase margin"""

from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

from model.errors import MeasureError
from model.params import BANDS, CODES, F_REF, LEVELS, level_divide, level_hz

# The pump acts on the phase error once a reference cycle, which costs about half a period of
# delay in the loop (R8).
DETECTOR_DELAY_S = 0.5 / F_REF
SEARCH_DECADES = 3
SEARCH_POINTS = 4001


@dataclass
class Loop:
    """The linear loop at one lock point: pump current, oscillator gain, filter and divider."""

    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    divide: float
    delay: float = DETECTOR_DELAY_S

    def __post_init__(self):
        values = {"icp": self.icp, "kvco": self.kvco, "r": self.r, "c1": self.c1, "c2": self.c2,
                  "divide": self.divide, "delay": self.delay}
        for name, value in values.items():
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value):
                raise MeasureError(f"loop {name} = {value!r} is not a number")
        for name in ("icp", "r", "c1", "c2", "divide"):
            if values[name] <= 0:
                raise MeasureError(f"loop {name} = {values[name]} must be positive")
        if self.kvco == 0:
            raise MeasureError("loop kvco is zero")
        if self.delay < 0:
            raise MeasureError(f"loop delay {self.delay} s is negative")

    @property
    def zero_s(self):
        return self.r * self.c1

    @property
    def pole_s(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def rational(self):
        """G(s) without the detector's delay, as a python-control transfer function.

        Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))) and
        G(s) = Icp / (2 pi) x Z(s) x 2 pi |Kvco| / (s N).
        """
        gain = self.icp * abs(self.kvco) / self.divide
        total = self.c1 + self.c2
        return control.tf([gain * self.zero_s, gain], [total * self.pole_s, total, 0, 0])

    def open_loop(self, f_hz):
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return self.rational()(s) * np.exp(-s * self.delay)

    def closed_loop(self, f_hz):
        """H(s) = N G / (1 + G), from the reference phase to the output phase."""
        gain = self.open_loop(f_hz)
        return self.divide * gain / (1 + gain)

    def natural_hz(self):
        """Where |G| would reach 1 with the filter's zero and pole ignored, the search's centre."""
        gain = self.icp * abs(self.kvco) / (self.divide * (self.c1 + self.c2))
        return np.sqrt(gain) / (2 * np.pi)


def crossover_hz(loop):
    """Frequency at which |G| falls through 1; |G| falls everywhere for this filter."""
    centre = loop.natural_hz()
    low, high = centre / 10 ** SEARCH_DECADES, centre * 10 ** SEARCH_DECADES

    def excess(f_hz):
        return np.log(np.abs(loop.open_loop(f_hz)))

    if not excess(low) > 0 > excess(high):
        raise MeasureError(f"|G| does not cross 1 between {low:.4g} and {high:.4g} Hz")
    return brentq(excess, low, high, xtol=1e-9 * centre, rtol=1e-12)


def phase_margin_deg(loop):
    """180 degrees plus the open loop's phase at the crossover, delay included (R8)."""
    crossing = crossover_hz(loop)

    # unwrap the phase from far below the crossover, where it sits just above -180 degrees
    sweep = np.geomspace(crossing / 10 ** SEARCH_DECADES, crossing, SEARCH_POINTS)
    phase = np.unwrap(np.angle(loop.open_loop(sweep)))
    return float(180 + np.degrees(phase[-1])), crossing


def bandwidth_hz(loop):
    """Highest frequency at which |H| / N falls through 1/sqrt(2), the output phase's -3 dB point."""
    centre = loop.natural_hz()
    sweep = np.geomspace(centre / 10 ** SEARCH_DECADES, centre * 10 ** SEARCH_DECADES, SEARCH_POINTS)
    level = np.abs(loop.closed_loop(sweep)) / loop.divide - 1 / np.sqrt(2)
    if level[0] <= 0 or level[-1] >= 0:
        raise MeasureError("the closed loop does not fall through -3 dB inside the search")
    above = np.nonzero(level > 0)[0][-1]

    def excess(f_hz):
        return np.abs(loop.closed_loop(f_hz)) / loop.divide - 1 / np.sqrt(2)

    return brentq(excess, sweep[above], sweep[above + 1], xtol=1e-9 * centre, rtol=1e-12)


# ---- levels ----

def calibration_band(params, target):
    """The band that calibration picks: the most margin between its reach at vtop and at vbot."""
    margins = []
    for band in range(BANDS):
        low, high = params.reach(band)
        margins.append(min(high - target, target - low))
    band = int(np.argmax(margins))
    if margins[band] <= 0:
        raise MeasureError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    return band


def usable_bands(params, target):
    """The calibration's band and each neighbour whose window still holds the target.

    Calibration at another supply or temperature can pick a neighbour, so the default
    table must serve those too.
    """
    chosen = calibration_band(params, target)
    bands = [chosen]
    for band in (chosen - 1, chosen + 1):
        if 0 <= band < BANDS:
            low, high = params.reach(band)
            if low < target < high:
                bands.append(band)
    return sorted(bands)


def lock_loop(params, band, level, code):
    """The linear loop of a level locked in a band with a pump code."""
    if not 0 <= code < CODES:
        raise MeasureError(f"pump code {code} is outside 0..{CODES - 1}")
    target = level_hz(level)
    vlock = params.lock_voltage(band, target)
    if vlock is None:
        raise MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    kvco = params.kvco(band, vlock)
    if kvco >= 0:
        raise MeasureError(f"band {band} has a gain of {kvco / 1e6:.1f} MHz/V at {vlock:.3f} V, not negative")
    icp = params.icp(code, vlock)
    loop = Loop(icp=icp, kvco=kvco, r=params.r_ohm, c1=params.c1_f, c2=params.c2_f, divide=level_divide(level))
    return loop, vlock


def level_figures(params, level, table):
    """Bandwidth and margin of a level in the band that calibration picks, with the table's code."""
    if not 0 <= level < LEVELS:
        raise MeasureError(f"level {level} is outside 0..{LEVELS - 1}")
    band = calibration_band(params, level_hz(level))
    code = int(table[band][level])
    loop, vlock = lock_loop(params, band, level, code)
    margin, crossing = phase_margin_deg(loop)
    return {"level_mhz": level_hz(level) / 1e6, "band": band, "code": code, "vlock": vlock,
            "kvco": loop.kvco, "icp": loop.icp, "bandwidth": bandwidth_hz(loop), "margin": margin,
            "crossover": crossing, "gain": loop.icp * abs(loop.kvco) / loop.divide}
