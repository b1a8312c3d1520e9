"""Oscillator tuning law f(vctrl, band), fitted from the oscillator bench's points."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Tuning:
    """Oscillator period T(v, band) = sum_k (offset[k] + slope[k] * band) * (v - centre)**k.

    With binary band caps the period grows linearly with the band code at any control
    voltage, and both terms are smooth in v. v is held inside [low, high], the pump's
    control range, so a railed control gives the end frequency.
    """

    offset: tuple[float, ...]
    slope: tuple[float, ...]
    centre: float
    low: float
    high: float

    def period(self, vctrl, band):
        raise NotImplementedError

    def frequency(self, vctrl, band):
        """f in Hz."""
        raise NotImplementedError

    def gain(self, vctrl, band):
        """df/dv in Hz/V (Kvco)."""
        raise NotImplementedError

    def control_for(self, frequency, band):
        """The v in [low, high] where the band gives frequency, or None when it can't."""
        raise NotImplementedError


def fit_tuning(points, degree=2, centre=None, low=None, high=None):
    """Least-squares Tuning from (band, vctrl, f in Hz) points of at least two bands.

    The fit is linear in the unknowns when written as a period, so it is exact for
    points that follow the law.
    """
    raise NotImplementedError
