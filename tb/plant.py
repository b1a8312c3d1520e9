"""The analog loop seen by the logic: model.pll driven from the DUT's controls, and an APB master."""

from collections import deque
from dataclasses import dataclass, replace

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

from model.pll import REFERENCE_HZ, Controls, Disturbance, Loop, Parameters

REFERENCE_PS = round(1e12 / REFERENCE_HZ)

# register map
CTRL, STATUS, BAND, TRIM, COUNT, INT = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14

STATE_NAMES = {0: "IDLE", 1: "POWER_UP", 2: "TRIM_COUNT", 3: "TRIM_SEARCH", 4: "TRIM_CHECK",
               5: "BAND_SEARCH", 6: "BAND_NEIGHBOUR", 7: "RELEASE", 8: "ACQUIRE", 9: "LOCKED",
               10: "HOLD", 11: "REPRESET", 12: "FAIL"}
COUNTING = {2, 3, 4, 5, 6, 7}
POWER_UP, TRIM_COUNT, RELEASE, ACQUIRE, LOCKED, HOLD, FAIL = 1, 2, 7, 8, 9, 10, 12


def load_parameters(path):
    with open(path) as handle:
        return Parameters.from_json(handle.read())


def ctrl_word(enable=1, start=0, channel=0, auto_relock=0, icp=2):
    return enable | start << 1 | channel << 2 | auto_relock << 5 | icp << 6


def signed4(value):
    return value - 16 if value >= 8 else value


class Driver:
    """Drives one net from a queue of (ps, level) events, each at its exact time."""

    def __init__(self, signal):
        self.signal = signal
        self.events = deque()
        self.wake = Event()
        self.largest_shift = 0

    async def run(self):
        while True:
            if not self.events:
                self.wake.clear()
                await self.wake.wait()
                continue
            time_ps, level = self.events[0]
            now = get_sim_time("ps")
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                continue
            self.events.popleft()
            self.signal.value = level


class LevelDriver(Driver):
    """A net that takes each level at its time, such as a window flop's output."""

    def add(self, time_ps, level, now_ps):
        at = max(time_ps, now_ps + 1)
        if self.events and at <= self.events[-1][0]:
            at = self.events[-1][0] + 1
        self.largest_shift = max(self.largest_shift, at - time_ps)
        self.events.append((at, int(level)))
        self.wake.set()


class EdgeDriver(Driver):
    """A clock net driven at 50 % duty from the times of its rising edges."""

    def __init__(self, signal):
        super().__init__(signal)
        self.last_rise = None
        self.period = None

    def add_rise(self, time_ps, now_ps, period_hint):
        # A pending fall that the new rise would overtake is moved halfway between the rises
        if self.events and self.events[-1][1] == 0 and self.events[-1][0] >= time_ps and self.last_rise is not None:
            self.events[-1] = ((self.last_rise + time_ps) // 2, 0)
        if self.last_rise is not None:
            self.period = time_ps - self.last_rise
        period = self.period if self.period else period_hint
        rise = max(time_ps, now_ps + 1)
        if self.events and rise <= self.events[-1][0]:
            rise = self.events[-1][0] + 1
        self.largest_shift = max(self.largest_shift, rise - time_ps)
        self.events.append((rise, 1))
        self.events.append((rise + max(1, round(period / 2)), 0))
        self.last_rise = time_ps
        self.wake.set()

    def silence(self):
        self.last_rise = None
        self.period = None


@dataclass
class Sample:
    time_ps: int
    state: int
    controls: Controls
    en: bool
    locked: bool
    cal_fail: bool
    frequency: float | None
    ilfd_locked: bool | None
    vctrl: float | None
    fdiv_edges: int
    tap_edges: int
    phase_error: float | None = None


class Plant:
    """At every rising reference edge: read the DUT's controls, advance the loop one period,
    and queue the cnt_tap and fdiv edges and the lock window's samples it returns."""

    def __init__(self, dut, parameters, disturbance=None):
        if parameters.window_up is None or parameters.window_down is None:
            raise ValueError(f"parameter set {parameters.corner} has no lock window (window_up, window_down), "
                             "so win_up and win_dn would have no source")
        self.dut = dut
        self.parameters = parameters
        self.disturbance = disturbance or Disturbance()
        self.loop = None
        self.tap = EdgeDriver(dut.cnt_tap)
        self.fdiv = EdgeDriver(dut.fdiv)
        self.win_up = LevelDriver(dut.win_up)
        self.win_dn = LevelDriver(dut.win_dn)
        self.window_held = None
        self.samples = []
        self.violations = []
        self.unknown = 0
        self.restart_vctrl = None
        self.clock = None
        self.tasks = []

    def start(self):
        self.dut.cnt_tap.value = 0
        self.dut.fdiv.value = 0
        self.dut.win_up.value = 0
        self.dut.win_dn.value = 0
        self.clock = Clock(self.dut.ref_clk, REFERENCE_PS, unit="ps")
        self.clock.start(start_high=False)
        for coroutine in (self.tap.run(), self.fdiv.run(), self.win_up.run(), self.win_dn.run(), self.run(),
                          self.watch_falling()):
            self.tasks.append(cocotb.start_soon(coroutine))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        if self.clock is not None:
            self.clock.stop()

    def stop_reference(self):
        self.clock.stop()
        self.dut.ref_clk.value = 0

    def restart_reference(self, vctrl):
        """The loop restarts at vctrl: with no reference the detector pumped vctrl one way."""
        self.restart_vctrl = vctrl
        self.loop = None
        self.clock = Clock(self.dut.ref_clk, REFERENCE_PS, unit="ps")
        self.clock.start(start_high=False)

    def hold_window(self, up, down):
        """Drives win_up and win_dn at fixed levels from the next reference edge on, as a
        window circuit stuck there would."""
        self.window_held = (int(up), int(down))

    def release_window(self):
        self.window_held = None

    def disturb(self, **changes):
        self.disturbance = replace(self.disturbance, **changes)
        if self.loop is not None:
            self.loop.disturb(**changes)

    def read_controls(self):
        dut = self.dut
        values = [dut.en, dut.band, dut.trim, dut.p, dut.icp, dut.inj_en, dut.preset,
                  dut.div_rst, dut.pfd_en, dut.locked, dut.cal_fail, dut.irq, dut.pready,
                  dut.pslverr, dut.prdata]
        if not all(value.value.is_resolvable for value in values):
            self.unknown += 1
            return None, False
        controls = Controls(band=int(dut.band.value), trim=signed4(int(dut.trim.value)),
                            inj_en=bool(dut.inj_en.value), preset=bool(dut.preset.value),
                            div_rst=bool(dut.div_rst.value), pfd_en=bool(dut.pfd_en.value),
                            p=int(dut.p.value), icp=int(dut.icp.value))
        return controls, bool(dut.en.value)

    def check_pump_hold(self, state):
        # pfd_en falls half a cycle after the loop is reopened, before preset returns
        if int(self.dut.pfd_en.value) and (int(self.dut.preset.value) or state in COUNTING):
            self.violations.append((get_sim_time("ps"), STATE_NAMES.get(state, state)))

    async def watch_falling(self):
        while True:
            await FallingEdge(self.dut.ref_clk)
            await ReadOnly()
            if self.dut.pfd_en.value.is_resolvable and self.dut.preset.value.is_resolvable:
                self.check_pump_hold(int(self.dut.state_code.value))

    async def run(self):
        dut = self.dut
        period = 1.0 / self.parameters.reference_hz
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            now = round(get_sim_time("ps"))
            controls, en = self.read_controls()
            state = int(dut.state_code.value) if dut.state_code.value.is_resolvable else -1
            if controls is None or not en:
                self.loop = None
                self.tap.silence()
                self.fdiv.silence()
                self.samples.append(Sample(now, state, controls, False, False, False, None, None, None, 0, 0))
                continue
            self.check_pump_hold(state)

            if self.loop is None:
                self.loop = Loop(self.parameters, self.disturbance, vctrl=self.restart_vctrl, time=now * 1e-12)
                self.restart_vctrl = None
            if abs(self.loop.time - now * 1e-12) > 0.5e-12:
                raise RuntimeError(f"loop time {self.loop.time:.12e} s is off the reference edge at {now} ps")
            self.loop.time = now * 1e-12
            cycle = self.loop.cycle(controls)

            for time in cycle.cnt_tap:
                self.tap.add_rise(round(time * 1e12), now, 1e12 * period / 8)
            for time in cycle.fdiv:
                self.fdiv.add_rise(round(time * 1e12), now, 1e12 * period)
            if self.window_held is not None:
                self.win_up.add(now + 1, self.window_held[0], now)
                self.win_dn.add(now + 1, self.window_held[1], now)
            else:
                for time, level in cycle.win_up:
                    self.win_up.add(round(time * 1e12), level, now)
                for time, level in cycle.win_dn:
                    self.win_dn.add(round(time * 1e12), level, now)
            self.samples.append(Sample(now, state, controls, True, bool(dut.locked.value),
                                       bool(dut.cal_fail.value), cycle.frequency, cycle.ilfd_locked,
                                       cycle.vctrl, len(cycle.fdiv), len(cycle.cnt_tap), cycle.phase_error))


class Apb:
    """APB3 master on the reference clock."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _access(self, address, data, write):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data if write else 0
        await RisingEdge(dut.ref_clk)
        dut.penable.value = 1
        await RisingEdge(dut.ref_clk)
        value = int(dut.prdata.value) if not write else None
        error = bool(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def write(self, address, data):
        _, error = await self._access(address, data, True)
        return error

    async def read(self, address):
        value, _ = await self._access(address, 0, False)
        return value


async def reset(dut, cycles=4):
    """Holds rst_n low for some reference cycles; returns the time of its release in ps."""
    dut.rst_n.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    return round(get_sim_time("ps"))


def nearest_band(parameters, frequency, scale=1.0):
    tuning = parameters.tuning
    return min(range(32), key=lambda band: abs(scale * tuning.frequency(parameters.vdd / 2, band) - frequency))


def entries(samples, state):
    """Times (ps) of the reference edges at which the samples enter state."""
    times = []
    previous = None
    for sample in samples:
        if sample.state == state and previous != state:
            times.append(sample.time_ps)
        previous = sample.state
    return times


def flag_edges(samples, name="locked"):
    """(rises, falls) of one flag of the samples, as times in ps."""
    rises, falls = [], []
    level = False
    for sample in samples:
        value = bool(getattr(sample, name))
        if value and not level:
            rises.append(sample.time_ps)
        elif level and not value:
            falls.append(sample.time_ps)
        level = value
    return rises, falls


async def run_from_reset(dut, parameters, disturbance, channel, run_us):
    """One start of channel from its own reset, until locked, cal_fail or run_us after the
    release: {"locked_us", "fail_us", "state"}, times from the release."""
    plant = Plant(dut, parameters, disturbance)
    apb = Apb(dut)
    dut.rst_n.value = 0
    plant.start()
    released = await reset(dut)
    error = await apb.write(CTRL, ctrl_word(enable=1, start=1, channel=channel))
    assert not error, "CTRL write ended with PSLVERR"

    found = {"locked_us": None, "fail_us": None}
    while True:
        await RisingEdge(dut.ref_clk)
        since_us = (round(get_sim_time("ps")) - released) * 1e-6
        if since_us > run_us:
            break
        if int(dut.locked.value):
            found["locked_us"] = since_us
            break
        if int(dut.cal_fail.value) or int(dut.state_code.value) == FAIL:
            found["fail_us"] = since_us
            break
    state = int(dut.state_code.value)
    found["state"] = STATE_NAMES.get(state, f"code {state}")
    plant.stop()
    return found
