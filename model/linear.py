"""Linear s-domain view of the charge-pump loop."""

import math
from dataclasses import dataclass

import numpy as np


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value!r}")


def _optional_pole(name, value):
    if value is not None:
        _positive(name, value)


@dataclass(frozen=True)
class Loop:
    """Pump, R1-C1 in parallel with C2, oscillator of kvco Hz/V, divider by n.

    The old first-cut figures (crossover 8.2 MHz, 60.6 degrees, 14.2 MHz) come out
    of this view with the sampling delay of 2 ns and the replica pole at 170 MHz
    alone, that is divider_latency=0 and ilfd_pole=None.
    """

    icp: float
    kvco: float
    n: int
    r1: float
    c1: float
    c2: float
    sampling_delay: float = 2e-9
    divider_latency: float = 0.5e-9
    replica_pole: float | None = 170e6
    ilfd_pole: float | None = 200e6
    reference_hz: float = 250e6

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r1", "c1", "c2", "reference_hz"):
            _positive(name, getattr(self, name))
        for name in ("sampling_delay", "divider_latency"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be zero or positive, not {value!r}")
        _optional_pole("replica_pole", self.replica_pole)
        _optional_pole("ilfd_pole", self.ilfd_pole)

    @property
    def delay(self):
        return self.sampling_delay + self.divider_latency

    @property
    def poles(self):
        return [pole for pole in (self.replica_pole, self.ilfd_pole) if pole is not None]

    @property
    def zero_time(self):
        return self.r1 * self.c1

    @property
    def pole_time(self):
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.zero_time) / (s * (self.c1 + self.c2) * (1 + s * self.pole_time))

    def gain(self, f):
        """Open-loop gain G at frequency f (Hz). Icp/2pi and 2pi Kvco cancel, so kvco is in Hz/V."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gain = self.icp * self.impedance(f) * self.kvco / (s * self.n) * np.exp(-s * self.delay)
        for pole in self.poles:
            gain = gain / (1 + s / (2 * np.pi * pole))
        return gain

    def phase_deg(self, f):
        """Unwrapped phase of G in degrees."""
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        radians = (-np.pi + np.arctan(omega * self.zero_time) - np.arctan(omega * self.pole_time)
                   - omega * self.delay)
        for pole in self.poles:
            radians = radians - np.arctan(omega / (2 * np.pi * pole))
        return np.degrees(radians)

    def closed_loop(self, f):
        gain = self.gain(f)
        return gain / (1 + gain)

    def crossover(self):
        """Frequency where |G| = 1 (Hz)."""
        return _first_crossing(lambda f: np.abs(self.gain(f)) - 1.0)

    def phase_margin(self):
        return 180.0 + float(self.phase_deg(self.crossover()))

    def bandwidth(self):
        """Where |G/(1+G)| falls 3 dB below its low-frequency value (Hz)."""
        low = float(np.abs(self.closed_loop(self.crossover() * 1e-4)))
        return _first_crossing(lambda f: np.abs(self.closed_loop(f)) - low / math.sqrt(2))

    def natural(self):
        """Second-order approximation: natural frequency (Hz) and damping, C2 and delays left out."""
        omega = math.sqrt(self.icp * self.kvco / (self.n * (self.c1 + self.c2)))
        return omega / (2 * np.pi), omega * self.zero_time / 2

    def error_response(self, times, initial_error, frequency_offset, step=10e-12):
        """Phase error (s, fdiv edge minus ref edge) after release, sampled at times (s).

        initial_error is the error at release and frequency_offset the free-running
        oscillator's offset as a fraction (negative when slow). The pump sees the
        error after the loop's whole delay and nothing before it.
        """
        times = np.asarray(times, dtype=float)
        if times.size == 0 or np.any(times < 0) or not np.all(np.isfinite(times)):
            raise ValueError("times must be finite and not negative")
        count = int(math.ceil(times.max() / step)) + 2
        lag = int(round(self.delay / step))

        # States: C1 voltage, vctrl, one per pole, error
        poles = self.poles
        size = 3 + len(poles)
        matrix = np.zeros((size, size))
        matrix[0, 0], matrix[0, 1] = -1 / (self.r1 * self.c1), 1 / (self.r1 * self.c1)
        matrix[1, 0], matrix[1, 1] = 1 / (self.r1 * self.c2), -1 / (self.r1 * self.c2)
        for index, pole in enumerate(poles):
            rate = 2 * np.pi * pole
            matrix[2 + index, 1 + index] = rate
            matrix[2 + index, 2 + index] = -rate
        matrix[-1, 1 + len(poles)] = -self.kvco / (self.n * self.reference_hz)
        pump = self.icp * self.reference_hz / self.c2
        if lag == 0:
            matrix[1, -1] += pump
        drift = np.zeros(size)
        drift[-1] = -frequency_offset

        # Trapezoidal steps; the delayed pump input is already known
        identity = np.eye(size)
        ahead = np.linalg.inv(identity - matrix * step / 2)
        forward = ahead @ (identity + matrix * step / 2)
        push = ahead[:, 1] * pump * step / 2
        constant = ahead @ drift * step
        state = np.zeros(size)
        state[-1] = initial_error
        errors = np.empty(count)
        errors[0] = initial_error
        for k in range(count - 1):
            state = forward @ state + constant
            if lag > 0:
                before = errors[k - lag] if k >= lag else 0.0
                after = errors[k + 1 - lag] if k + 1 >= lag else 0.0
                state = state + push * (before + after)
            errors[k + 1] = state[-1]
        grid = np.arange(count) * step
        return np.interp(times, grid, errors)


def _first_crossing(function, low=1.0, high=1e12, points=4001):
    """Lowest f in [low, high] where function goes from positive to not positive."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = function(grid)
    below = np.nonzero(values <= 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossing in range")
    left, right = math.log10(grid[below[0] - 1]), math.log10(grid[below[0]])
    for _ in range(60):
        middle = (left + right) / 2
        if function(10 ** middle) > 0:
            left = middle
        else:
            right = middle
    return 10 ** ((left + right) / 2)


def size_filter(kvco_hz_per_v, icp, n, crossover_hz=6.6e6, c1_over_c2=30):
    """R1, C1, C2 for a crossover at crossover_hz with the zero and the C2 pole
    placed a factor sqrt(1 + C1/C2) either side of it, where the phase peaks.

    The delays and poles are left out here. They lower the crossover by about 0.1 %
    and take their phase from the margin.
    """
    for name, value in (("kvco_hz_per_v", kvco_hz_per_v), ("icp", icp), ("n", n),
                        ("crossover_hz", crossover_hz), ("c1_over_c2", c1_over_c2)):
        _positive(name, value)
    spread = math.sqrt(1 + c1_over_c2)
    omega = 2 * math.pi * crossover_hz
    total = icp * kvco_hz_per_v * spread / (n * omega ** 2)
    c2 = total / (1 + c1_over_c2)
    c1 = total - c2
    r1 = spread / (omega * c1)
    return r1, c1, c2


def second_order_error(times, natural_hz, damping, initial_error, frequency_offset):
    """Phase error of a second-order type-II loop, the counterpart of Loop.error_response.

    E(s) = (e0 s - offset) / (s^2 + 2 zeta wn s + wn^2).
    """
    times = np.asarray(times, dtype=float)
    omega = 2 * np.pi * natural_hz
    drift = -frequency_offset
    root = np.sqrt(complex(damping ** 2 - 1)) * omega
    first, second = -damping * omega + root, -damping * omega - root
    if abs(first - second) < 1e-9 * omega:
        decay = np.exp(first.real * times)
        return decay * (initial_error + (initial_error * first.real + drift) * times)
    response = ((initial_error * first + drift) * np.exp(first * times)
                - (initial_error * second + drift) * np.exp(second * times)) / (first - second)
    return response.real


def fit_second_order(times, errors):
    """Natural frequency (Hz) and damping of the second-order response nearest errors.

    The initial error and drift are fitted too, by least squares at every trial.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 8:
        raise ValueError("need at least eight (time, error) samples of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("samples must be finite")
    if np.ptp(errors) == 0:
        raise ValueError("a flat error has no response to fit")

    def residual(natural_hz, damping):
        basis = np.column_stack([second_order_error(times, natural_hz, damping, 1.0, 0.0),
                                 second_order_error(times, natural_hz, damping, 0.0, 1.0)])
        weights, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        return float(np.sum((basis @ weights - errors) ** 2))

    # Coarse grid, then a shrinking local search
    span = times.max() - times.min()
    naturals = np.logspace(math.log10(0.5 / span), math.log10(200 / span), 60)
    dampings = np.logspace(math.log10(0.1), math.log10(5.0), 40)
    scores = np.array([[residual(natural, damping) for damping in dampings] for natural in naturals])
    row, column = np.unravel_index(np.argmin(scores), scores.shape)
    natural, damping = naturals[row], dampings[column]
    factor = 1.2
    best = scores[row, column]
    while factor > 1 + 1e-7:
        moved = False
        for trial in ((natural * factor, damping), (natural / factor, damping),
                      (natural, damping * factor), (natural, damping / factor)):
            score = residual(*trial)
            if score < best:
                best, (natural, damping), moved = score, trial, True
        if not moved:
            factor = math.sqrt(factor)
    return natural, damping
