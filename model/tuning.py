"""Oscillator tuning law f(vctrl, band), fitted from the oscillator bench's points."""

import math
from dataclasses import dataclass

import numpy as np


def _finite(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value)


@dataclass(frozen=True)
class Tuning:
    """Oscillator period T(v, band) = sum_k (offset[k] + slope[k] * band) * (v - centre)**k.

    With binary band caps the period moves linearly with the band code at any control
    voltage (it shrinks on this ring, where a set band bit switches its cap out), and
    both terms are smooth in v. v is held inside [low, high], the pump's
    control range, so a railed control gives the end frequency.
    """

    offset: tuple[float, ...]
    slope: tuple[float, ...]
    centre: float
    low: float
    high: float

    def __post_init__(self):
        if len(self.offset) == 0 or len(self.offset) != len(self.slope):
            raise ValueError("offset and slope need the same number of terms, at least one")
        if not all(_finite(value) for value in (*self.offset, *self.slope, self.centre, self.low, self.high)):
            raise ValueError("tuning coefficients and voltages must be finite numbers")
        if not self.low < self.high:
            raise ValueError(f"low {self.low} must be below high {self.high}")

    @property
    def degree(self):
        return len(self.offset) - 1

    def coefficients(self, band):
        """Period polynomial in (v - centre) for one band, lowest power first."""
        return tuple(offset + slope * band for offset, slope in zip(self.offset, self.slope))

    def _clamped(self, vctrl):
        if np.ndim(vctrl) == 0:
            return min(max(float(vctrl), self.low), self.high) - self.centre
        return np.clip(np.asarray(vctrl, dtype=float), self.low, self.high) - self.centre

    def period(self, vctrl, band):
        x = self._clamped(vctrl)
        coefficients = self.coefficients(band)
        total = coefficients[-1]
        for coefficient in coefficients[-2::-1]:
            total = total * x + coefficient
        return total

    def frequency(self, vctrl, band):
        """f in Hz."""
        return 1.0 / self.period(vctrl, band)

    def gain(self, vctrl, band):
        """df/dv in Hz/V (Kvco)."""
        x = self._clamped(vctrl)
        coefficients = self.coefficients(band)
        slope = 0.0 * x
        for power in range(len(coefficients) - 1, 0, -1):
            slope = slope * x + power * coefficients[power]
        inside = (np.asarray(vctrl) >= self.low) & (np.asarray(vctrl) <= self.high)
        result = -slope / self.period(vctrl, band) ** 2 * inside
        return float(result) if np.ndim(result) == 0 else result

    def control_for(self, frequency, band):
        """The v in [low, high] where the band gives frequency, or None when it can't."""
        if not (_finite(frequency) and frequency > 0):
            raise ValueError(f"frequency must be a positive number, not {frequency!r}")
        low, high = self.low, self.high
        below, above = self.frequency(low, band), self.frequency(high, band)
        if not below <= frequency <= above:
            return None

        # Bisection to a femtovolt; f rises with v
        for _ in range(200):
            if high - low <= 1e-15:
                break
            middle = (low + high) / 2
            if self.frequency(middle, band) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def fit_tuning(points, degree=2, centre=None, low=None, high=None):
    """Least-squares Tuning from (band, vctrl, f in Hz) points of at least two bands.

    The fit is linear in the unknowns when written as a period, so it is exact for
    points that follow the law.
    """
    if not (isinstance(degree, (int, np.integer)) and degree >= 1):
        raise ValueError(f"degree must be a whole number from 1, not {degree!r}")
    try:
        table = np.array([[float(value) for value in point] for point in points], dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"points must be (band, vctrl, f) numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != 3:
        raise ValueError("points must be a list of (band, vctrl, f) triples")
    if not np.all(np.isfinite(table)):
        raise ValueError("points must be finite")
    bands, voltages, frequencies = table.T
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(bands < 0) or np.any(bands != np.round(bands)):
        raise ValueError("band codes must be whole numbers from 0")
    if np.any(voltages < 0):
        raise ValueError("control voltages must not be negative")
    if np.unique(bands).size < 2:
        raise ValueError("points of at least two bands are needed")
    unknowns = 2 * (degree + 1)
    if table.shape[0] < unknowns:
        raise ValueError(f"{table.shape[0]} points are too few for degree {degree} ({unknowns} unknowns)")

    low = float(voltages.min()) if low is None else low
    high = float(voltages.max()) if high is None else high
    centre = (low + high) / 2 if centre is None else centre
    for name, value in (("low", low), ("high", high), ("centre", centre)):
        if not _finite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if not low < high:
        raise ValueError(f"low {low} must be below high {high}")

    # Rows weighted by f, so each point counts by its relative period error
    x = voltages - centre
    powers = np.column_stack([x ** k for k in range(degree + 1)])
    design = np.hstack([powers, powers * bands[:, None]]) * frequencies[:, None]
    target = np.ones_like(frequencies)
    if np.linalg.matrix_rank(design) < unknowns:
        raise ValueError(f"the points do not pin down a degree-{degree} law in two bands")
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)

    tuning = Tuning(offset=tuple(float(value) for value in solution[:degree + 1]),
                    slope=tuple(float(value) for value in solution[degree + 1:]),
                    centre=float(centre), low=float(low), high=float(high))
    for band in np.unique(bands):
        if np.any(tuning.period(np.linspace(low, high, 64), band) <= 0):
            raise ValueError(f"the fitted law gives no positive period in band {int(band)}")
    return tuning
