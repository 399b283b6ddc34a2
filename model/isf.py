"""Impulse sensitivity function as a short Fourier series"""

import numpy as np

from model.errors import MeasureError


# Fourier terms of a node's ISF: a lobe a fifth of a cycle wide needs about seven harmonics,
# and the ring's outputs still carry some at the ninth
MIN_HARMONICS = 2
MAX_HARMONICS = 12
MAX_GAP = 0.125


def gamma(fit, charges_c, q_max_c):
    """ISF values from the fitted steps: an earlier edge is a phase advance.

    Gamma = delta phi x q_max / delta q, with delta phi = -2 pi x step / period.
    """
    charges = np.broadcast_to(np.asarray(charges_c, dtype=float), fit.jumps_s.shape)
    if not (np.isfinite(q_max_c) and q_max_c > 0):
        raise MeasureError(f"q_max {q_max_c} C is not positive")
    if not np.all(np.isfinite(charges)) or np.any(charges == 0):
        raise MeasureError("a kick charge is zero or not a number")
    advance = -2 * np.pi * fit.jumps_s / fit.periods_s
    return advance * q_max_c / charges


class Isf:
    """A periodic ISF as a short Fourier series: dc, then a cosine and a sine for each harmonic."""

    def __init__(self, dc, cosines, sines):
        self.cosines = np.asarray(cosines, dtype=float)
        self.sines = np.asarray(sines, dtype=float)
        if self.cosines.ndim != 1 or self.cosines.shape != self.sines.shape:
            raise MeasureError("an ISF needs one cosine and one sine a harmonic")
        if not (np.isfinite(dc) and np.all(np.isfinite(self.cosines)) and np.all(np.isfinite(self.sines))):
            raise MeasureError("ISF coefficients hold NaN or infinity")
        self._dc = float(dc)

    @property
    def harmonics(self):
        return self.cosines.size

    @classmethod
    def fit(cls, phases, values, harmonics=None):
        """The series fitted to samples by least squares.

        Without a given number of harmonics, the count from MIN_HARMONICS to MAX_HARMONICS with
        the least generalised cross-validation score is taken, so that noisy samples get a
        smoother series and clean ones the detail that they carry.
        """
        phases = np.asarray(phases, dtype=float)
        values = np.asarray(values, dtype=float)
        if phases.ndim != 1 or phases.shape != values.shape or phases.size < 2 * MIN_HARMONICS + 2:
            raise MeasureError(f"an ISF fit needs {2 * MIN_HARMONICS + 2} or more samples, one value a phase")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise MeasureError("ISF samples hold NaN or infinity")
        place = np.sort(np.mod(phases, 1.0))
        if np.max(np.diff(np.concatenate((place, [place[0] + 1])))) > MAX_GAP:
            raise MeasureError(f"the ISF samples leave a gap of over {MAX_GAP} of a cycle")
        if harmonics is None:
            largest = min(MAX_HARMONICS, (phases.size - 2) // 2)
            scores = {count: _fit(phases, values, count)[1] for count in range(MIN_HARMONICS, largest + 1)}
            harmonics = min(scores, key=scores.get)
        elif not 1 <= harmonics <= (phases.size - 1) // 2:
            raise MeasureError(f"{phases.size} samples cannot carry {harmonics} harmonics")
        coefficients, _ = _fit(phases, values, harmonics)
        return cls(coefficients[0], coefficients[1::2], coefficients[2::2])

    def at(self, phases):
        angle = 2 * np.pi * np.multiply.outer(np.asarray(phases, dtype=float), np.arange(1, self.harmonics + 1))
        return self._dc + np.cos(angle) @ self.cosines + np.sin(angle) @ self.sines

    def shifted(self, lag):
        """The ISF of a node whose waveform lags this one by lag cycles."""
        turn = 2 * np.pi * np.arange(1, self.harmonics + 1) * lag
        return Isf(self._dc, self.cosines * np.cos(turn) - self.sines * np.sin(turn),
                   self.sines * np.cos(turn) + self.cosines * np.sin(turn))

    @property
    def rms(self):
        return float(np.sqrt(self._dc ** 2 + np.sum(self.cosines ** 2 + self.sines ** 2) / 2))

    @property
    def dc(self):
        return self._dc


def _fit(phases, values, harmonics):
    """Least-squares coefficients (dc, then cosine and sine of each harmonic) and their GCV score."""
    angle = 2 * np.pi * np.multiply.outer(phases, np.arange(1, harmonics + 1))
    columns = [np.ones(phases.size)]
    for k in range(harmonics):
        columns += [np.cos(angle[:, k]), np.sin(angle[:, k])]
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"the ISF samples cannot carry {harmonics} harmonics")
    residual = values - matrix @ coefficients
    count = matrix.shape[1]
    score = phases.size * float(residual @ residual) / (phases.size - count) ** 2
    return coefficients, score
