"""Tuning curves, bands and lock points"""

import numpy as np

from model.errors import MeasureError


class Curve:
    """One band's tuning curve: frequency in Hz against control voltage, window ends in V."""

    def __init__(self, band, vctrl, freq, vbot, vtop):
        self.band = band
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.freq = np.asarray(freq, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.shape != self.freq.shape or self.vctrl.size < 2:
            raise MeasureError(f"band {band}: control and frequency lists do not pair up")
        if not (np.all(np.isfinite(self.vctrl)) and np.all(np.isfinite(self.freq))):
            raise MeasureError(f"band {band}: NaN or infinity in the tuning curve")
        if np.any(np.diff(self.vctrl) <= 0):
            raise MeasureError(f"band {band}: control voltages do not rise")
        if not (np.isfinite(vbot) and np.isfinite(vtop) and vbot < vtop):
            raise MeasureError(f"band {band}: window {vbot}..{vtop} V is empty")
        if vbot < self.vctrl[0] or vtop > self.vctrl[-1]:
            raise MeasureError(f"band {band}: window {vbot}..{vtop} V is not inside the sweep")
        self.vbot = float(vbot)
        self.vtop = float(vtop)

        # The gain is negative: frequency must fall across the window.
        inside = self.window_curve()[1]
        if np.any(np.diff(inside) >= 0):
            raise MeasureError(f"band {band}: frequency does not fall as vctrl rises")

    def at(self, volts):
        """Return the frequency at a control voltage, linearly interpolated."""
        return float(np.interp(volts, self.vctrl, self.freq))

    def window_curve(self):
        """Return the curve cut to the window, its ends interpolated."""
        inside = (self.vctrl > self.vbot) & (self.vctrl < self.vtop)
        volts = np.concatenate(([self.vbot], self.vctrl[inside], [self.vtop]))
        return volts, np.interp(volts, self.vctrl, self.freq)

    @property
    def low(self):
        """Lowest frequency inside the window (at vtop)."""
        return self.at(self.vtop)

    @property
    def high(self):
        """Highest frequency inside the window (at vbot)."""
        return self.at(self.vbot)


def band_overlap_pct(curves):
    """Return the least overlap of adjacent bands in % of the narrower span, and each pair's."""
    if len(curves) < 2:
        raise MeasureError("fewer than two bands, no overlap to measure")
    pairs = []
    for lower, upper in zip(curves[:-1], curves[1:]):
        if not (upper.low > lower.low and upper.high > lower.high):
            raise MeasureError(f"band {upper.band} does not lie above band {lower.band}")
        shared = min(lower.high, upper.high) - max(lower.low, upper.low)
        narrower = min(lower.high - lower.low, upper.high - upper.low)
        pairs.append(100.0 * shared / narrower)
    return float(min(pairs)), pairs


def lock_point(curves, target):
    """Return the band with the most margin for a target frequency, its lock voltage and gain.

    The margin is the distance in Hz from the target to the nearer end of the band's window.
    The gain is the slope of the curve at the lock voltage, in Hz/V (negative).
    """
    best = None
    for curve in curves:
        margin = min(curve.high - target, target - curve.low)
        if margin > 0 and (best is None or margin > best[0]):
            best = (margin, curve)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e6:.1f} MHz inside the window")
    curve = best[1]

    # invert the falling curve inside the window
    volts, freq = curve.window_curve()
    vlock = float(np.interp(target, freq[::-1], volts[::-1]))

    # slope of the segment that holds the lock voltage
    index = int(np.clip(np.searchsorted(curve.vctrl, vlock) - 1, 0, curve.vctrl.size - 2))
    slope = (curve.freq[index + 1] - curve.freq[index]) / (curve.vctrl[index + 1] - curve.vctrl[index])
    return curve.band, vlock, float(slope)
