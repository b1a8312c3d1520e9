"""Edge-by-edge model of the hurtleclk loop, fitted from the block benches of one corner."""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np

from model.linear import Loop as LinearLoop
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
    while -lock_lower * f_free <= f_vco / 2 - f_free <= lock_upper * f_free. Beyond an
    edge it is pulled and beats at f_vco / 2 - sign * sqrt(delta**2 - reach**2) (Adler),
    with delta = f_vco / 2 - f_free and reach that edge's width times f_free, which gives
    the wrong count. With inj_en = 0 it runs at f_free.
    """

    ratio: float
    trim_step: float
    lock_lower: float
    lock_upper: float

    @property
    def lock_half_width(self):
        """Half the locking range's width, a fraction of f_free (Adler's locking rate)."""
        return (self.lock_lower + self.lock_upper) / 2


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
    # s, the lag (up) and lead (down) of fdiv beyond which the lock window samples its output set;
    # None where the run measured no window
    window_up: float | None = None
    window_down: float | None = None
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
        for key in ("offset", "slope", "curvature"):
            tuning[key] = tuple(tuning.get(key, ()))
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
    phase_error: float | None        # last fdiv edge minus the reference edge nearer it, None without one
    up_time: float = 0.0             # s the up latch was set within the span
    down_time: float = 0.0           # s the down latch was set within the span
    charge: float = 0.0              # pump charge into vctrl over the span, leakage included, C
    # The lock window's samples that fall in the span, (time, level) each; None without a window
    win_up: tuple[tuple[float, bool], ...] | None = None
    win_dn: tuple[tuple[float, bool], ...] | None = None


# ILFD

def ilfd_rate(ilfd, controls, disturbance=None):
    """Whether the ILFD locks, and its frequency as a fraction of the oscillator's."""
    disturbance = disturbance or Disturbance()
    ratio = ilfd.ratio * (1 + ilfd.trim_step * controls.trim) * (1 + disturbance.ilfd_offset)
    if not controls.inj_en:
        return False, ratio / 2

    # In units of f_vco / 2: detuning is f_vco / 2 - f_free, reach the range on its side
    detuning = 1 - ratio
    reach = (ilfd.lock_upper if detuning > 0 else ilfd.lock_lower) * ratio
    if abs(detuning) <= reach:
        return True, 0.5
    beat = math.sqrt(detuning ** 2 - reach ** 2)
    return False, 0.5 * (1 - math.copysign(beat, detuning))


def centred_trim(ilfd, disturbance=None):
    """The trim code that puts the free-running ILFD nearest half the oscillator's f."""
    offset = (disturbance or Disturbance()).ilfd_offset
    return min(range(TRIM_LOW, TRIM_HIGH + 1),
               key=lambda trim: abs(ilfd.ratio * (1 + ilfd.trim_step * trim) * (1 + offset) - 1))


# Filter

@dataclass(frozen=True)
class Course:
    """The filter over one span of constant pump current, t from the span's start.

    v1 = a1 + b1 t + c1 exp(-t / lag) on C1, v2 = a2 + b2 t + c2 exp(-t / lag) on vctrl,
    and the replica pole's output v_osc = a + b t + c exp(-t / lag) + (d + e t) exp(-pole t).
    """

    a1: float
    b1: float
    c1: float
    a2: float
    b2: float
    c2: float
    lag: float
    a: float
    b: float
    c: float
    d: float
    e: float
    pole: float

    def state(self, time):
        """(v1, v2, v_osc) at one time."""
        fall = math.exp(-time / self.lag)
        settle = math.exp(-self.pole * time)
        return (self.a1 + self.b1 * time + self.c1 * fall,
                self.a2 + self.b2 * time + self.c2 * fall,
                self.a + self.b * time + self.c * fall + (self.d + self.e * time) * settle)

    def v_osc_at(self, time):
        return (self.a + self.b * time + self.c * math.exp(-time / self.lag)
                + (self.d + self.e * time) * math.exp(-self.pole * time))

    def v_osc(self, times):
        result = self.a + self.b * times + (self.d + self.e * times) * np.exp(-self.pole * times)
        if self.c:
            result += self.c * np.exp(-times / self.lag)
        return result

    def bounds(self):
        """Upper bounds on |dv_osc/dt| and |d2v_osc/dt2| over the span."""
        speed = abs(self.b) + abs(self.c) / self.lag + abs(self.d) * self.pole + abs(self.e)
        bend = abs(self.c) / self.lag ** 2 + abs(self.d) * self.pole ** 2 + 3 * abs(self.e) * self.pole
        return speed, bend

    def rail_crossing(self, duration, vdd):
        """(time, rail) where v2 first leaves [0, vdd] within duration, or None.

        v2 has at most one turning point, so each side of it is monotonic.
        """
        def v2(time):
            return self.a2 + self.b2 * time + self.c2 * math.exp(-time / self.lag)

        pieces = [0.0, duration]
        if self.c2 and self.b2 * self.lag / self.c2 > 0:
            turn = -self.lag * math.log(self.b2 * self.lag / self.c2)
            if 0 < turn < duration:
                pieces.insert(1, turn)
        for low, high in zip(pieces, pieces[1:]):
            value = v2(high)
            if 0 <= value <= vdd:
                continue
            rail = vdd if value > vdd else 0.0
            for _ in range(64):
                middle = (low + high) / 2
                if 0 <= v2(middle) <= vdd:
                    low = middle
                else:
                    high = middle
            return low, rail
        return None


class Network:
    """R1 in series with C1, C2 on vctrl, and the replica pole after vctrl, in closed form.

    With a constant current I into vctrl the charge C1 v1 + C2 v2 ramps, the difference
    v2 - v1 relaxes with tau = R1 C1 C2 / (C1 + C2), and v_osc follows v2 through the
    pole. Two held modes share the pole: preset (v1 = v2 = level) and a rail (v2 held at
    the rail, C1 charging towards it through R1).
    """

    def __init__(self, filter, replica_pole):
        self.r1, self.c1, self.c2 = filter.r1, filter.c1, filter.c2
        self.total = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.total
        self.pole = 2 * math.pi * replica_pole

    def free(self, state, current):
        v1, v2, v_osc = state
        charge = self.c1 * v1 + self.c2 * v2
        settled = current * self.tau / self.c2
        excess = v2 - v1 - settled
        ramp = current / self.total
        return self._follow((charge - self.c2 * settled) / self.total, ramp, -self.c2 * excess / self.total,
                            (charge + self.c1 * settled) / self.total, ramp, self.c1 * excess / self.total,
                            self.tau, v_osc)

    def preset(self, state, level):
        return self._follow(level, 0.0, 0.0, level, 0.0, 0.0, self.tau, state[2])

    def railed(self, state, rail):
        return self._follow(rail, 0.0, state[0] - rail, rail, 0.0, 0.0, self.r1 * self.c1, state[2])

    def _follow(self, a1, b1, c1, a2, b2, c2, lag, v_osc):
        """The pole's response to v2 = a2 + b2 t + c2 exp(-t / lag), starting from v_osc."""
        pole = self.pole
        a = a2 - b2 / pole
        gap = pole - 1 / lag
        if abs(gap) > 1e-7 * pole:
            c, e = pole * c2 / gap, 0.0
        else:
            c, e = 0.0, pole * c2
        return Course(a1, b1, c1, a2, b2, c2, lag, a, b2, c, v_osc - a - c, e, pole)


# Oscillator

class Law:
    """Oscillator f(v_osc) in one band under a disturbance, for scalars and arrays."""

    def __init__(self, tuning, band, disturbance):
        self.coefficients = tuning.coefficients(band)
        self.low, self.high, self.centre = tuning.low, tuning.high, tuning.centre
        self.scale = disturbance.frequency_scale
        self.railed = disturbance.railed_hz

    def at(self, v_osc):
        if self.railed is not None:
            return float(self.railed)
        x = min(max(v_osc, self.low), self.high) - self.centre
        period = 0.0
        for coefficient in reversed(self.coefficients):
            period = period * x + coefficient
        return self.scale / period

    def on(self, v_osc):
        if self.railed is not None:
            return np.full(np.shape(v_osc), float(self.railed))
        x = np.minimum(np.maximum(v_osc, self.low), self.high) - self.centre
        period = np.zeros_like(x)
        for coefficient in reversed(self.coefficients):
            period = period * x + coefficient
        return self.scale / period

    def bounds(self, v_osc):
        """|df/dv| and |d2f/dv2| at v_osc, Hz/V and Hz/V^2; zero while railed."""
        if self.railed is not None:
            return 0.0, 0.0
        x = min(max(v_osc, self.low), self.high) - self.centre
        value = slope = curve = 0.0
        for coefficient in reversed(self.coefficients):
            curve = curve * x + 2 * slope
            slope = slope * x + value
            value = value * x + coefficient
        gain = abs(slope) / value ** 2
        bow = abs(2 * slope ** 2 - value * curve) / value ** 3
        return self.scale * gain, self.scale * bow


# Loop

@dataclass(frozen=True)
class _Setting:
    law: Law
    rate: float
    divide: int
    pump: float
    preset: bool


class Loop:
    """The loop's state, advanced one reference period at a time.

    State: the oscillator's phase (cycles), the ILFD's phase, the ÷P count, the
    detector's two latches, C1's and C2's voltages and the replica pole's output. Between
    events the pump current is constant, so R1, C1 and C2 are updated exactly; the
    oscillator's phase is integrated over f(v_pole, band) with the pole.

    With window_up and window_down set, the lock window samples the latches: when one latch
    sets with both clear at t0, up is read at t0 + reset_pulse + window_up and down at
    t0 + reset_pulse + window_down. A sample may fall in a later span, so the latches' recent
    history is kept until every sample due has been read.

    The ILFD's phase advances at its own rate times the oscillator's (one half while
    locked), so it stays continuous when the lock state changes. The divider counts ILFD
    phases: next_trigger holds the ILFD edge that launches the next fdiv edge.

    Sub-steps are sized from bounds on the pole output's slope and curvature so that the
    trapezoid's error stays below tolerance (cycles a reference period), with at least
    substeps of them a reference period.
    """

    def __init__(self, parameters, disturbance=None, vctrl=None, time=0.0, substeps=16, tolerance=2e-5):
        self.parameters = parameters
        self.disturbance = disturbance or Disturbance()
        self.time = time
        _check_parameters(parameters)
        if not (isinstance(substeps, int) and substeps >= 1):
            raise ValueError(f"substeps must be a whole number from 1, not {substeps!r}")
        if not (isinstance(tolerance, float) and 0 < tolerance < 1):
            raise ValueError(f"tolerance must be a fraction of a cycle, not {tolerance!r}")
        start = parameters.preset_v if vctrl is None else float(vctrl)
        if not (math.isfinite(start) and 0 <= start <= parameters.vdd):
            raise ValueError(f"vctrl {vctrl!r} is not within 0 to vdd")

        self.network = Network(parameters.filter, parameters.replica_pole)
        self.substeps = substeps
        self.tolerance = tolerance
        self.v_c1 = self.v_ctrl = self.v_osc = start
        self.phase = 0.0
        self.ilfd_phase = 0.0
        self.up = self.down = False
        self.clear_at = None
        self.divider_held = True
        self.next_trigger = None
        self.pending = []
        self.window = None if parameters.window_up is None else (parameters.window_up, parameters.window_down)
        self.latches = [(time, False, False)]
        self.due = []

    def disturb(self, **changes):
        self.disturbance = replace(self.disturbance, **changes)

    def frequency(self, v_osc, band):
        """Oscillator f (Hz) at a replica-pole output, with the disturbance applied."""
        return Law(self.parameters.tuning, band, self.disturbance).at(v_osc)

    def place_feedback(self, offset, controls):
        """Phase the divider, the oscillator being steady, so that an fdiv edge falls offset
        (s) after the reference edge at self.time, and the next one P ILFD edges later.

        A negative offset puts the edge before the reference edge: the down latch is set
        there and its current flows until the reference edge.
        """
        _check_controls(controls)
        parameters = self.parameters
        period = 1 / parameters.reference_hz
        if not (math.isfinite(offset) and abs(offset) < period):
            raise ValueError(f"offset {offset!r} is not within one reference period")
        _, rate = ilfd_rate(parameters.ilfd, controls, self.disturbance)
        law = Law(parameters.tuning, controls.band, self.disturbance)
        ilfd_hz = rate * law.at(self.v_osc)

        # The launching ILFD edge sits at ILFD phase 0
        edge = min(offset, 0.0)
        self.ilfd_phase = ilfd_hz * (edge - offset + parameters.divider_latency)
        self.phase = self.ilfd_phase / rate
        self.divider_held = False
        self.next_trigger = 8 + controls.p
        self.pending = []
        self.up = self.down = False
        self.clear_at = None
        self.latches = [(self.time + edge, False, False)]
        self.due = []
        if offset >= 0:
            self.pending.append(self.time + offset)
            return
        if controls.pfd_en:
            self.down = True
            self._note(self.time + offset, True)
        setting = _Setting(law=law, rate=rate, divide=8 + controls.p, pump=0.5 + 0.25 * controls.icp,
                           preset=controls.preset)
        current = parameters.pump.leakage - self.down * setting.pump * parameters.pump.down
        self._segment(self.time + offset, self.time, setting, current, [])

    def cycle(self, controls):
        """Advance one reference period from a rising reference edge at self.time; return a Cycle."""
        _check_controls(controls)
        parameters = self.parameters
        start = self.time
        end = start + 1 / parameters.reference_hz
        locked, rate = ilfd_rate(parameters.ilfd, controls, self.disturbance)
        setting = _Setting(law=Law(parameters.tuning, controls.band, self.disturbance), rate=rate,
                           divide=8 + controls.p, pump=0.5 + 0.25 * controls.icp, preset=controls.preset)

        # Divider reset and release
        if controls.div_rst:
            self.divider_held = True
            self.next_trigger = None
            self.pending = []
        elif self.divider_held:
            self.divider_held = False
            self.next_trigger = math.floor(self.ilfd_phase) + 4
        if self.disturbance.fdiv_stopped:
            self.pending = []

        # Reference edge
        if not controls.pfd_en:
            if self.up or self.down:
                self.up = self.down = False
                self.clear_at = None
                self._note(start, False)
        elif not self.up:
            self.up = True
            if self.down and self.clear_at is None:
                self.clear_at = start + parameters.reset_pulse
            self._note(start, not self.down)

        fdiv, taps = [], []
        up_time = down_time = charge = 0.0
        pump = parameters.pump
        now = start
        while True:
            if self.clear_at is not None and self.clear_at <= now:
                self.up = self.down = False
                self._note(self.clear_at, False)
                self.clear_at = None
            while self.pending and self.pending[0] <= now and self.pending[0] < end:
                edge = self.pending.pop(0)
                fdiv.append(edge)
                if controls.pfd_en and not self.down:
                    self.down = True
                    if self.up and self.clear_at is None:
                        self.clear_at = edge + parameters.reset_pulse
                    self._note(edge, not self.up)
            if now >= end:
                break

            stop = end
            if self.pending:
                stop = min(stop, self.pending[0])
            if self.clear_at is not None:
                stop = min(stop, self.clear_at)
            current = setting.pump * (self.up * pump.up - self.down * pump.down) + pump.leakage
            reached = self._segment(now, stop, setting, current, taps)
            span = reached - now
            up_time += span * self.up
            down_time += span * self.down
            charge += span * current
            now = reached

        self.time = end
        phase_error = None
        if fdiv:
            phase_error = fdiv[-1] - start
            if phase_error >= (end - start) / 2:
                phase_error = fdiv[-1] - end
        win_up, win_dn = self._samples(end)
        return Cycle(start=start, fdiv=tuple(fdiv), cnt_tap=tuple(taps), vctrl=self.v_ctrl,
                     frequency=setting.law.at(self.v_osc), ilfd_locked=locked,
                     phase_error=phase_error, up_time=up_time, down_time=down_time, charge=charge,
                     win_up=win_up, win_dn=win_dn)

    def run(self, controls, cycles):
        return [self.cycle(controls) for _ in range(cycles)]

    def _note(self, time, was_clear):
        """Logs the latches as they are from time on; a latch set from both clear schedules
        the window's two samples."""
        if self.window is None:
            return
        self.latches.append((time, self.up, self.down))
        if was_clear and (self.up or self.down):
            reset = self.parameters.reset_pulse
            self.due.append((time + reset + self.window[0], 0))
            self.due.append((time + reset + self.window[1], 1))
            self.due.sort()

    def _samples(self, end):
        """The window's samples due before end, as (up, down) tuples of (time, level)."""
        if self.window is None:
            return None, None
        found = ([], [])
        times = [entry[0] for entry in self.latches]
        while self.due and self.due[0][0] < end:
            time, latch = self.due.pop(0)
            # A latch that changes exactly at the sample is read after the change
            index = bisect.bisect_right(times, time) - 1
            found[latch].append((time, bool(self.latches[index][1 + latch])))

        # Only the history that a later sample can still read is kept
        oldest = self.due[0][0] if self.due else end
        keep = max(bisect.bisect_right(times, oldest) - 1, 0)
        del self.latches[:keep]
        return tuple(found[0]), tuple(found[1])

    def _segment(self, start, stop, setting, current, taps):
        """Advance from start towards stop with a constant pump current; return the time reached.

        The span ends early where vctrl reaches a rail or where an fdiv edge launched inside
        it falls, since either changes the current.
        """
        network, vdd = self.network, self.parameters.vdd
        state = (self.v_c1, self.v_ctrl, self.v_osc)
        if setting.preset:
            course = network.preset(state, self.parameters.preset_v)
        elif self.v_ctrl >= vdd and current + (self.v_c1 - vdd) / network.r1 >= 0:
            course = network.railed(state, vdd)
        elif self.v_ctrl <= 0 and current + self.v_c1 / network.r1 <= 0:
            course = network.railed(state, 0.0)
        else:
            course = network.free(state, current)
        duration = stop - start
        limit, rail = duration, None
        crossing = course.rail_crossing(duration, vdd)
        if crossing:
            limit, rail = crossing
        if limit <= 0:
            self.v_ctrl = rail
            return start
        grid = _Grid(course, setting.law, limit, self._substeps(course, setting.law, limit))

        # fdiv launches; the first fdiv edge inside the span ends it
        rate = setting.rate
        if self.next_trigger is not None:
            launches = []
            reach = self.ilfd_phase + rate * grid.phase[-1]
            trigger = self.next_trigger
            while trigger <= reach:
                launches.append(trigger)
                trigger += setting.divide
            latency = self.parameters.divider_latency
            for trigger in launches:
                time = grid.time_at((trigger - self.ilfd_phase) / rate)
                if time > limit:
                    break
                if time + latency < limit:
                    limit, rail = time + latency, None
                if not self.disturbance.fdiv_stopped:
                    self.pending.append(start + (time + latency))
                self.next_trigger = trigger + setting.divide
            self.pending.sort()

        # cnt_tap on every second ILFD edge
        travelled = grid.phase_at(limit)
        ilfd_end = self.ilfd_phase + rate * travelled
        for edge in range(2 * math.floor(self.ilfd_phase / 2) + 2, math.floor(ilfd_end) + 1, 2):
            taps.append(start + grid.time_at((edge - self.ilfd_phase) / rate))

        # State at the end of the span
        self.v_c1, self.v_ctrl, self.v_osc = course.state(limit)
        if rail is not None:
            self.v_ctrl = rail
        self.phase += travelled
        self.ilfd_phase = ilfd_end
        return stop if limit == duration else start + limit

    def _substeps(self, course, law, duration):
        """Sub-steps for a span: the trapezoid's error is duration h^2 / 12 times |f''|."""
        period = 1 / self.parameters.reference_hz
        count = max(1, math.ceil(duration * self.substeps / period - 1e-9))
        if law.railed is not None:
            return count
        speed, bend = course.bounds()
        start = course.a + course.c + course.d
        gain, bow = law.bounds(start)
        curvature = 2 * (gain * bend + bow * speed ** 2)
        if curvature > 0:
            step = math.sqrt(12 * self.tolerance / (period * curvature))
            count = max(count, math.ceil(duration / step))

        # The law's clamp inside the span puts a kink in f
        reach = speed * duration
        if start - reach < law.low < start + reach or start - reach < law.high < start + reach:
            count = max(count, math.ceil(duration * 1024 / period))
        return count


class _Grid:
    """Oscillator phase (cycles) over one span by trapezoid, f taken linear in each sub-step.

    Short grids run in plain Python, where numpy's call overhead would dominate.
    """

    def __init__(self, course, law, duration, count):
        self.width = duration / count
        if count <= 48:
            frequency = [law.at(course.v_osc_at(k * self.width)) for k in range(count + 1)]
            phase = [0.0]
            for left, right in zip(frequency, frequency[1:]):
                phase.append(phase[-1] + (left + right) * self.width / 2)
        else:
            values = law.on(course.v_osc(np.arange(count + 1) * self.width))
            sums = np.zeros(count + 1)
            np.cumsum((values[1:] + values[:-1]) * (self.width / 2), out=sums[1:])
            frequency, phase = values.tolist(), sums.tolist()
        self.frequency, self.phase = frequency, phase
        self.last = count - 1

    def time_at(self, target):
        """Time (s from the span's start) where the phase reaches target cycles."""
        index = min(max(bisect.bisect_left(self.phase, target) - 1, 0), self.last)
        first = self.frequency[index]
        slope = (self.frequency[index + 1] - first) / self.width
        remaining = target - self.phase[index]
        root = math.sqrt(max(first * first + 2 * slope * remaining, 0.0))
        return index * self.width + 2 * remaining / (first + root)

    def phase_at(self, time):
        index = min(max(int(time / self.width), 0), self.last)
        first = self.frequency[index]
        slope = (self.frequency[index + 1] - first) / self.width
        elapsed = time - index * self.width
        return self.phase[index] + first * elapsed + slope * elapsed * elapsed / 2


def _check_parameters(parameters):
    figures = {"vdd": parameters.vdd, "r1": parameters.filter.r1, "c1": parameters.filter.c1,
               "c2": parameters.filter.c2, "replica_pole": parameters.replica_pole,
               "reference_hz": parameters.reference_hz, "ilfd.ratio": parameters.ilfd.ratio,
               "pump.up": parameters.pump.up, "pump.down": parameters.pump.down}
    for name, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    for name, value in (("reset_pulse", parameters.reset_pulse),
                        ("divider_latency", parameters.divider_latency),
                        ("ilfd.lock_lower", parameters.ilfd.lock_lower),
                        ("ilfd.lock_upper", parameters.ilfd.lock_upper)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be zero or positive, not {value!r}")
    if not math.isfinite(parameters.pump.leakage) or not math.isfinite(parameters.ilfd.trim_step):
        raise ValueError("pump leakage and ILFD trim step must be finite")
    edges = (parameters.window_up, parameters.window_down)
    period = 1 / parameters.reference_hz
    if edges != (None, None):
        for name, value in zip(("window_up", "window_down"), edges):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and 0 < value < period):
                raise ValueError(f"{name} must be a time within a reference period, not {value!r}")


def _check_controls(controls):
    for name, low, high in (("band", 0, BANDS - 1), ("trim", TRIM_LOW, TRIM_HIGH),
                            ("p", 0, P_CODES - 1), ("icp", 0, ICP_CODES - 1)):
        value = getattr(controls, name)
        if not (isinstance(value, (int, np.integer)) and low <= value <= high):
            raise ValueError(f"{name} {value!r} is not a code from {low} to {high}")


def step_response(parameters, band, vctrl, phase_error, cycles, icp=2, p=6):
    """Per-cycle phase offsets (fdiv edge minus reference edge, s) of the released loop,
    started at vctrl on C1 and C2, with the first fdiv edge phase_error after the first
    reference edge, as the loop bench's settling run starts.

    Offset k belongs to reference edge k (the first at time 0) and is NaN when no fdiv
    edge falls within half a period of it.
    """
    trim = centred_trim(parameters.ilfd)
    controls = Controls(band=band, trim=trim, inj_en=True, preset=False, div_rst=False,
                        pfd_en=True, p=p, icp=icp)
    if not ilfd_rate(parameters.ilfd, controls)[0]:
        raise ValueError("the ILFD locks at no trim code")
    loop = Loop(parameters, vctrl=vctrl)
    loop.place_feedback(phase_error, controls)

    edges = [phase_error] if phase_error < 0 else []
    for _ in range(cycles):
        edges.extend(loop.cycle(controls).fdiv)
    period = 1 / parameters.reference_hz
    offsets = np.full(cycles, np.nan)
    for edge in edges:
        index = round(edge / period)
        offset = edge - index * period
        if 0 <= index < cycles and not abs(offset) >= abs(offsets[index]):
            offsets[index] = offset
    return offsets


def channel_ratio(channel):
    if not 0 <= channel <= 6:
        raise ValueError(f"channel {channel} is not 0 to 6")
    return 16 + 2 * channel


def count_window(ratio):
    """Target cnt_tap count of a 32-cycle window: 32 N / 4."""
    return 8 * ratio


def window_count(parameters, band, disturbance=None):
    """cnt_tap count of a 32-cycle window with the ILFD locked and vctrl at vdd/2."""
    disturbance = disturbance or Disturbance()
    if disturbance.railed_hz is not None:
        frequency = disturbance.railed_hz
    else:
        frequency = parameters.tuning.frequency(parameters.preset_v, band) * disturbance.frequency_scale
    return math.floor(frequency / 4 * 32 / parameters.reference_hz)


def select_band(parameters, ratio, disturbance=None):
    """The band the logic's search ends on for divide ratio `ratio` with the ILFD locked:
    successive approximation of the band at vdd/2 against 8 N counts, then the
    neighbouring band, the nearer kept."""
    if not (isinstance(ratio, (int, np.integer)) and ratio > 0):
        raise ValueError(f"ratio must be a positive whole number, not {ratio!r}")
    target = count_window(ratio)
    band = 0
    for bit in (16, 8, 4, 2, 1):
        if window_count(parameters, band | bit, disturbance) <= target:
            band |= bit

    # Neighbour above; a tie keeps the searched band
    if band + 1 < BANDS:
        here = abs(window_count(parameters, band, disturbance) - target)
        above = abs(window_count(parameters, band + 1, disturbance) - target)
        if above < here:
            band += 1
    return band


def linear_view(parameters, ratio, band, icp=2):
    """model.linear.Loop at the vctrl where `band` gives ratio * reference_hz, with
    Kvco from the tuning law there, the measured pump, filter, replica pole and divider
    latency, and the ILFD's locking pole at its range's half width times f_ilfd."""
    frequency = ratio * parameters.reference_hz
    vctrl = parameters.tuning.control_for(frequency, band)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.3f} GHz")
    pump = parameters.pump
    return LinearLoop(icp=(0.5 + 0.25 * icp) * (pump.up + pump.down) / 2,
                      kvco=parameters.tuning.gain(vctrl, band), n=ratio,
                      r1=parameters.filter.r1, c1=parameters.filter.c1, c2=parameters.filter.c2,
                      sampling_delay=1 / (2 * parameters.reference_hz),
                      divider_latency=parameters.divider_latency,
                      replica_pole=parameters.replica_pole,
                      ilfd_pole=parameters.ilfd.lock_half_width * frequency / 2,
                      reference_hz=parameters.reference_hz)
