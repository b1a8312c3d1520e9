"""Edge-by-edge model of the hurtleclk loop, fitted from the block benches of one corner."""

import json
from dataclasses import asdict, dataclass, field, replace

from model.tuning import Tuning

REFERENCE_HZ = 250e6
ICP_CODES = 4
BANDS = 32
TRIM_LOW, TRIM_HIGH = -8, 7
P_CODES = 7


# Parameters

@dataclass(frozen=True)
class Ilfd:
    """Free-running ILFD: f_free = ratio * (1 + trim_step * trim) * f_vco / 2.

    ratio is 2 f_free / f_vco at trim 0 with inj_en = 0. With inj_en = 1 the ILFD locks
    when |f_vco / 2 - f_free| <= lock_range * f_free; outside it the ILFD is pulled and
    beats at f_vco / 2 + sign * sqrt(delta**2 - (lock_range * f_free)**2) (Adler), which
    gives the wrong count. With inj_en = 0 it runs at f_free.
    """

    ratio: float
    trim_step: float
    lock_range: float


@dataclass(frozen=True)
class Pump:
    """Currents at icp code 2 (100 %); code k scales them by 0.5 + 0.25 k.

    up flows into vctrl, down out of it, both positive. leakage is signed, positive
    into vctrl, and flows whatever the switches do.
    """

    up: float
    down: float
    leakage: float


@dataclass(frozen=True)
class Filter:
    """R1 in series with C1, C2 shunt, in ohms and farads."""

    r1: float
    c1: float
    c2: float


@dataclass(frozen=True)
class Parameters:
    """Every figure the model needs, each measured at `corner` by the run named in `sources`."""

    corner: str
    vdd: float
    tuning: Tuning
    ilfd: Ilfd
    pump: Pump
    filter: Filter
    reset_pulse: float          # s, both pump outputs on after a detector's reset
    replica_pole: float         # Hz, vctrl to the ring's bias
    divider_latency: float      # s, ILFD edge to fdiv edge
    reference_hz: float = REFERENCE_HZ
    sources: dict = field(default_factory=dict)

    @property
    def preset_v(self):
        return self.vdd / 2

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        raw = json.loads(text)
        tuning = raw.pop("tuning")
        tuning["offset"], tuning["slope"] = tuple(tuning["offset"]), tuple(tuning["slope"])
        return cls(tuning=Tuning(**tuning), ilfd=Ilfd(**raw.pop("ilfd")),
                   pump=Pump(**raw.pop("pump")), filter=Filter(**raw.pop("filter")), **raw)


# Controls from the logic, and outside disturbances a bench may apply

@dataclass(frozen=True)
class Controls:
    """The logic's outputs, as sampled at a reference rising edge."""

    band: int = 0
    trim: int = 0               # signed, -8 to 7
    inj_en: bool = True
    preset: bool = True         # vctrl held at vdd/2 while set
    div_rst: bool = False       # fdiv held low while set; cnt_tap runs on
    pfd_en: bool = False        # both pump outputs off while clear
    p: int = 6                  # P = 8 + p
    icp: int = 2


@dataclass(frozen=True)
class Disturbance:
    """Conditions a bench imposes on the loop. None of them is a measured figure."""

    frequency_scale: float = 1.0    # oscillator f times this (a shifted band grid)
    railed_hz: float | None = None  # oscillator held here whatever vctrl
    ilfd_offset: float = 0.0        # extra tracking error, fraction of f_free
    fdiv_stopped: bool = False      # fdiv holds low from now on


# One reference cycle

@dataclass(frozen=True)
class Cycle:
    """What one reference period from a rising reference edge at `start` gave (times in s, absolute)."""

    start: float
    fdiv: tuple[float, ...]          # rising fdiv edges in [start, start + 1/reference_hz)
    cnt_tap: tuple[float, ...]       # rising cnt_tap edges in the same span
    vctrl: float                     # at the end of the span
    frequency: float                 # oscillator f at the end of the span, Hz
    ilfd_locked: bool
    phase_error: float | None        # last fdiv edge minus its reference edge, None without one


class Loop:
    """The loop's state, advanced one reference period at a time.

    State: the oscillator's phase (cycles), the ILFD's phase, the ÷P count, the
    detector's two latches, C1's and C2's voltages and the replica pole's output. Between
    events the pump current is constant, so R1, C1 and C2 are updated exactly; the
    oscillator's phase is integrated over f(v_pole, band) with the pole.
    """

    def __init__(self, parameters, disturbance=None, vctrl=None, time=0.0):
        self.parameters = parameters
        self.disturbance = disturbance or Disturbance()
        self.time = time
        raise NotImplementedError

    def disturb(self, **changes):
        self.disturbance = replace(self.disturbance, **changes)

    def cycle(self, controls):
        """Advance one reference period from a rising reference edge at self.time; return a Cycle."""
        raise NotImplementedError

    def run(self, controls, cycles):
        return [self.cycle(controls) for _ in range(cycles)]


def step_response(parameters, band, vctrl, phase_error, cycles, icp=2, p=6):
    """Per-cycle phase offsets (fdiv edge minus reference edge, s) of the released loop,
    started at vctrl on C1 and C2, with the first fdiv edge phase_error after the first
    reference edge, as the loop bench's settling run starts."""
    raise NotImplementedError


def channel_ratio(channel):
    if not 0 <= channel <= 6:
        raise ValueError(f"channel {channel} is not 0 to 6")
    return 16 + 2 * channel


def count_window(ratio):
    """Target cnt_tap count of a 32-cycle window: 32 N / 4."""
    return 8 * ratio



def select_band(parameters, ratio, disturbance=None):
    """The band the logic's search ends on for divide ratio `ratio` with the ILFD locked:
    successive approximation of the band at vdd/2 against 8 N counts, then the
    neighbouring band, the nearer kept."""
    raise NotImplementedError


def linear_view(parameters, ratio, band, icp=2):
    """model.linear.Loop at the vctrl where `band` gives ratio * reference_hz, with
    Kvco from the tuning law there, the measured pump, filter, replica pole and divider
    latency, and the ILFD's locking pole at lock_range * f_ilfd."""
    raise NotImplementedError
