"""Cases of the logic bench: the RTL closed around model.pll, one cocotb test each."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.pll import REFERENCE_HZ, Disturbance, channel_ratio, count_window, select_band
from plant import (ACQUIRE, BAND, COUNT, CTRL, FAIL, HOLD, INT, LOCKED, POWER_UP, RELEASE, STATE_NAMES, STATUS,
                   TRIM, TRIM_COUNT, Apb, Plant, ctrl_word, entries, flag_edges, load_parameters, nearest_band,
                   reset, signed4)

LOCK_LIMIT_US = 3.0
LOST_LIMIT_US = 2.0
OFF_CHANNEL = 0.01
OFF_LOCK = 1e-3
HOLD_US = 0.4
OUT_OF_REACH_US = 5.0

# Two calibrations and two time-outs of 2.69 us fit in this, counted from the reset release
RAILED_RUN_US = 9.5


def cases_folder():
    folder = os.environ.get("HURTLECLK_CASES")
    if not folder:
        raise RuntimeError("HURTLECLK_CASES is not set")
    return Path(folder)


def record(name, **values):
    """Adds figures of one case to the bench's record file."""
    path = os.environ.get("HURTLECLK_RECORD")
    if not path:
        return
    path = Path(path)
    data = json.loads(path.read_text()) if path.exists() else {}
    data.setdefault(name, {}).update(values)
    path.write_text(json.dumps(data, indent=1))


@dataclass
class Bench:
    dut: object
    plant: Plant
    apb: Apb
    parameters: object
    released: int | None = None

    def now_ps(self):
        return round(get_sim_time("ps"))

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, predicate, limit_us):
        """Waits on reference edges until predicate() holds; returns the time in ps or None."""
        stop = self.now_ps() + limit_us * 1e6
        while self.now_ps() <= stop:
            await RisingEdge(self.dut.ref_clk)
            if predicate():
                return self.now_ps()
        return None

    async def start(self, channel, auto_relock=0, icp=2):
        error = await self.apb.write(CTRL, ctrl_word(enable=1, start=1, channel=channel,
                                                     auto_relock=auto_relock, icp=icp))
        assert not error, "CTRL write ended with PSLVERR"
        started = self.now_ps()
        # locked of an earlier lock takes two cycles to fall
        await self.cycles(3)
        return started

    def locked(self):
        return bool(self.dut.locked.value)

    def acquisition_us(self, locked_ps):
        """Release to locked, from the last entry into ACQUIRE before locked_ps."""
        released = [time for time in entries(self.plant.samples, ACQUIRE) if time <= locked_ps]
        return (locked_ps - released[-1]) * 1e-6 if released else None

    def state(self):
        return int(self.dut.state_code.value)

    async def status(self):
        value = await self.apb.read(STATUS)
        return {"state": value & 15, "locked": value >> 4 & 1, "lock_lost": value >> 5 & 1,
                "cal_fail": value >> 6 & 1, "channel_error": value >> 7 & 1, "acquire_timeout": value >> 8 & 1,
                "window_clean": value >> 9 & 1}

    def check_common(self):
        shift = max(driver.largest_shift for driver in (self.plant.tap, self.plant.fdiv, self.plant.win_up,
                                                        self.plant.win_dn))
        assert shift <= 1, f"an edge was driven {shift} ps late"
        assert self.plant.unknown == 0, f"{self.plant.unknown} reference edges with unknown outputs"
        assert not self.plant.violations, \
            f"pfd_en high under preset or during calibration at {self.plant.violations[:3]}"

    async def lock(self, channel, name, limit_us=LOCK_LIMIT_US, **start):
        """Starts the channel and waits for locked. The first lock of a case counts from the
        reset release, a later one from its start write."""
        started = await self.start(channel, **start)
        since, event = (self.released, "reset") if self.released is not None else (started, "start")
        self.released = None
        reached = await self.until(lambda: self.locked() or self.state() == FAIL,
                                   limit_us - (self.now_ps() - since) * 1e-6)
        assert reached is not None and self.locked(), \
            f"no lock within {limit_us} us of {event}: state {STATE_NAMES[self.state()]}"
        lock_us = (reached - since) * 1e-6
        record(name, lock_us=lock_us, acquire_us=self.acquisition_us(reached), band=int(self.dut.band.value),
               trim=signed4(int(self.dut.trim.value)))
        self.dut._log.info(f"{name}: locked {lock_us:.3f} us after {event}, band {int(self.dut.band.value)}, "
                           f"trim {signed4(int(self.dut.trim.value))}")
        return lock_us

    async def stays_locked(self, channel, hold_us=HOLD_US, lost_before=False):
        """Lock holds, the oscillator sits on the channel with the ILFD locked and no loss is flagged."""
        left = await self.until(lambda: not self.locked(), hold_us)
        assert left is None, f"locked fell {left * 1e-6:.3f} us into the hold"
        sample = self.plant.samples[-1]
        target = channel_ratio(channel) * REFERENCE_HZ
        assert abs(sample.frequency / target - 1) < 2e-3, \
            f"oscillator at {sample.frequency / 1e9:.4f} GHz, channel at {target / 1e9:.4f} GHz"
        assert sample.ilfd_locked, "ILFD not locked in the model"
        status = await self.status()
        assert status["lock_lost"] == int(lost_before) and status["cal_fail"] == 0, f"STATUS {status}"
        assert status["state"] == LOCKED, f"state {STATE_NAMES[status['state']]}"

    def trim_check_codes(self):
        """(trim kept, trim of the check window) from the reference-edge samples."""
        checks = [s.controls.trim for s in self.plant.samples if s.state == 4 and s.controls]
        kept = [s.controls.trim for s in self.plant.samples if s.state in (5, FAIL) and s.controls]
        return (kept[0] if kept else None), (checks[0] if checks else None)


async def bench(dut, corner="tt", **disturbance):
    parameters = load_parameters(cases_folder() / f"model_{corner}.json")
    plant = Plant(dut, parameters, Disturbance(**disturbance))
    apb = Apb(dut)
    dut.rst_n.value = 0
    plant.start()
    released = await reset(dut)
    return Bench(dut, plant, apb, parameters, released)


def band_frequency(parameters, band, scale=1.0):
    return scale * parameters.tuning.frequency(parameters.vdd / 2, band)


def check_band_choice(b, channel, scale=1.0):
    """The kept band is the nearest at vdd/2, or within a count of it."""
    target = channel_ratio(channel) * REFERENCE_HZ
    kept = int(b.dut.band.value)
    best = nearest_band(b.parameters, target, scale)
    window = count_window(channel_ratio(channel))
    miss = abs(band_frequency(b.parameters, kept, scale) / target - 1) * window
    best_miss = abs(band_frequency(b.parameters, best, scale) / target - 1) * window
    assert kept == best or miss - best_miss <= 1.0, \
        f"band {kept} kept ({miss:.1f} counts off), band {best} is {best_miss:.1f} counts off"


# Every channel from reset at tt

async def channel_case(dut, channel, corner="tt"):
    name = f"channel_{channel}" if corner == "tt" else f"s1_{corner}_channel_{channel}"
    b = await bench(dut, corner=corner)
    lock_us = await b.lock(channel, name)
    assert lock_us <= LOCK_LIMIT_US
    await b.stays_locked(channel)
    check_band_choice(b, channel)
    b.check_common()


@cocotb.test()
async def channel_0(dut):
    await channel_case(dut, 0)


@cocotb.test()
async def channel_1(dut):
    await channel_case(dut, 1)


@cocotb.test()
async def channel_2(dut):
    await channel_case(dut, 2)


@cocotb.test()
async def channel_3(dut):
    await channel_case(dut, 3)


@cocotb.test()
async def channel_4(dut):
    await channel_case(dut, 4)


@cocotb.test()
async def channel_5(dut):
    await channel_case(dut, 5)


@cocotb.test()
async def channel_6(dut):
    await channel_case(dut, 6)


# R2: a channel 6.5 to 7 % above a band's f(vdd/2)

@cocotb.test()
async def r2_between_bands(dut):
    parameters = load_parameters(cases_folder() / "model_tt.json")
    channel = 3
    target = channel_ratio(channel) * REFERENCE_HZ
    below = max(band for band in range(32) if band_frequency(parameters, band) <= target)
    scale = target / (1.0675 * band_frequency(parameters, below))
    b = await bench(dut, frequency_scale=scale)
    await b.lock(channel, "r2_between_bands")
    await b.stays_locked(channel)
    check_band_choice(b, channel, scale)
    record("r2_between_bands", frequency_scale=scale, band_below=below)
    b.check_common()


# R9: an ILFD only pulled during count A must end in cal_fail, and a locked one must never
# give a lock off the channel

async def ilfd_off_case(dut, name, offset, channel=3):
    b = await bench(dut, ilfd_offset=offset)
    started = await b.start(channel)
    ended = await b.until(lambda: b.state() in (FAIL, LOCKED), LOCK_LIMIT_US)
    kept, check = b.trim_check_codes()
    counted = [s.ilfd_locked for s in b.plant.samples if s.state == TRIM_COUNT and s.controls]
    pulled = not all(counted)
    record(name, count_a_pulled=pulled, state=STATE_NAMES[b.state()], trim_kept=kept, trim_check=check,
           trim_samples=sorted({s.controls.trim for s in b.plant.samples if s.controls and s.state == 3}))
    assert counted, "no count A window seen"
    if pulled:
        assert ended is not None and b.state() == FAIL, \
            f"count A pulled and calibration ended in {STATE_NAMES[b.state()]} (trim kept {kept}, check at {check})"
        status = await b.status()
        assert status["cal_fail"] == 1
        await b.cycles(40)
        assert b.state() == FAIL and int(b.dut.pfd_en.value) == 0 and int(b.dut.preset.value) == 1, \
            "sequencer not parked with the loop open"
        record(name, fail_us=(ended - started) * 1e-6)
    else:
        assert ended is not None and b.state() == LOCKED, \
            f"count A locked and calibration ended in {STATE_NAMES[b.state()]} (trim kept {kept}, check at {check})"
        record(name, lock_us=(ended - b.released) * 1e-6, acquire_us=b.acquisition_us(ended))
        await b.stays_locked(channel)
    target = channel_ratio(channel) * REFERENCE_HZ
    offsets = [abs(s.frequency / target - 1) for s in b.plant.samples if s.locked]
    record(name, locked_offset_max=max(offsets, default=None))
    off = [s.time_ps for s in b.plant.samples if s.locked and abs(s.frequency / target - 1) > OFF_CHANNEL]
    assert not off, f"locked with the oscillator off the channel from {off[0] * 1e-6:.3f} us"
    b.check_common()


@cocotb.test()
async def r9_ilfd_fast_15_percent(dut):
    await ilfd_off_case(dut, "r9_ilfd_fast_15_percent", 0.15)


@cocotb.test()
async def r9_ilfd_slow_15_percent(dut):
    await ilfd_off_case(dut, "r9_ilfd_slow_15_percent", -0.15)


@cocotb.test()
async def r9_ilfd_slow_17_percent(dut):
    await ilfd_off_case(dut, "r9_ilfd_slow_17_percent", -0.17)


# S5: tracking error of +-5 %, check window three codes out, never wrapped

def check_code(kept):
    """Where the trim check runs: three codes further from zero, back towards zero where that wraps."""
    if kept > 0:
        return kept + 3 if kept + 3 <= 7 else kept - 3
    return kept - 3 if kept - 3 >= -8 else kept + 3

async def tracking_case(dut, name, offset):
    b = await bench(dut, ilfd_offset=offset)
    await b.lock(6, name)
    await b.stays_locked(6)
    kept, check = b.trim_check_codes()
    record(name, trim_kept=kept, trim_check=check)
    assert kept is not None and check is not None, "no trim check window seen"
    assert (kept < 0) == (offset > 0), f"trim {kept} for a tracking error of {offset:+.0%}"
    assert check == check_code(kept), f"check at {check} for trim {kept}"
    b.check_common()


@cocotb.test()
async def s5_tracking_plus_5_percent(dut):
    await tracking_case(dut, "s5_tracking_plus_5_percent", 0.05)


@cocotb.test()
async def s5_tracking_minus_5_percent(dut):
    await tracking_case(dut, "s5_tracking_minus_5_percent", -0.05)


# S1: end channels at the slow and fast corners, and the end-code rule

@cocotb.test()
async def s1_ss_hot_channel_0(dut):
    await channel_case(dut, 0, "ss_hot")


@cocotb.test()
async def s1_ss_hot_channel_6(dut):
    await channel_case(dut, 6, "ss_hot")


@cocotb.test()
async def s1_ff_cold_channel_0(dut):
    await channel_case(dut, 0, "ff_cold")


@cocotb.test()
async def s1_ff_cold_channel_6(dut):
    await channel_case(dut, 6, "ff_cold")


async def end_code_case(dut, name, channel, band, shortfall):
    """The channel lies `shortfall` beyond `band`'s f(vdd/2), past the end of the band grid."""
    parameters = load_parameters(cases_folder() / "model_tt.json")
    target = channel_ratio(channel) * REFERENCE_HZ
    scale = target * (1 - shortfall if band == 31 else 1 + shortfall) / band_frequency(parameters, band)
    b = await bench(dut, frequency_scale=scale)
    record(name, frequency_scale=scale)
    return b


@cocotb.test()
async def s1_end_code_top_within_reach(dut):
    b = await end_code_case(dut, "s1_end_code_top_within_reach", 6, 31, 0.03)
    await b.lock(6, "s1_end_code_top_within_reach")
    assert int(b.dut.band.value) == 31
    await b.stays_locked(6)
    b.check_common()


@cocotb.test()
async def s1_end_code_bottom_within_reach(dut):
    b = await end_code_case(dut, "s1_end_code_bottom_within_reach", 0, 0, 0.03)
    await b.lock(0, "s1_end_code_bottom_within_reach")
    assert int(b.dut.band.value) == 0
    await b.stays_locked(0)
    b.check_common()


@cocotb.test()
async def s1_end_code_top_15_percent_short(dut):
    name = "s1_end_code_top_15_percent_short"
    b = await end_code_case(dut, name, 6, 31, 0.15)
    await b.lock(6, name)
    assert int(b.dut.band.value) == 31
    await b.stays_locked(6)
    b.check_common()


async def expect_cal_fail(b, name, channel, band):
    """Starts the channel, which no band reaches: cal_fail within OUT_OF_REACH_US of reset."""
    released = b.released
    record(name, cal_fail_flagged=0)
    await b.start(channel)
    ended = await b.until(lambda: b.state() in (FAIL, LOCKED), OUT_OF_REACH_US - (b.now_ps() - released) * 1e-6)
    await b.cycles(40)
    status = await b.status()
    flagged = int(b.state() == FAIL and status["cal_fail"] == 1 and bool(b.dut.cal_fail.value))
    fail_us = None if ended is None else (ended - released) * 1e-6
    record(name, cal_fail_flagged=flagged, fail_us=fail_us, band=int(b.dut.band.value),
           state=STATE_NAMES[b.state()])
    assert ended is not None and flagged, f"ended in {STATE_NAMES[b.state()]}, STATUS {status}"
    assert int(b.dut.band.value) == band and int(b.dut.pfd_en.value) == 0
    b.check_common()


@cocotb.test()
async def band_out_of_reach(dut):
    """No band reaches the channel: calibration can't succeed and must end with cal_fail."""
    name = "band_out_of_reach"
    parameters = load_parameters(cases_folder() / "model_tt.json")
    target = channel_ratio(6) * REFERENCE_HZ
    # the channel 10 % above band 31 at the top of the control range
    scale = target / (1.10 * parameters.tuning.frequency(parameters.tuning.high, 31))
    b = await bench(dut, frequency_scale=scale)
    record(name, frequency_scale=scale)
    await expect_cal_fail(b, name, 6, 31)


# R12: an end band or an end trim code is judged by what the loop and the ILFD can do

async def reach_case(dut, name, corner, channel, scale, band):
    b = await bench(dut, corner=corner, frequency_scale=scale)
    record(name, frequency_scale=scale)
    await b.lock(channel, name)
    assert int(b.dut.band.value) == band, f"band {int(b.dut.band.value)} kept"
    await b.stays_locked(channel)
    b.check_common()


@cocotb.test()
async def r12_ss_hot_channel_6_oscillator_slow(dut):
    await reach_case(dut, "r12_ss_hot_channel_6_oscillator_slow", "ss_hot", 6, 0.80, 31)


@cocotb.test()
async def r12_ff_cold_channel_0_oscillator_fast(dut):
    await reach_case(dut, "r12_ff_cold_channel_0_oscillator_fast", "ff_cold", 0, 1.10, 0)


async def trim_end_case(dut, name, corner, channel, offset, end):
    b = await bench(dut, corner=corner, ilfd_offset=offset)
    record(name, ilfd_offset=offset)
    await b.lock(channel, name)
    await b.stays_locked(channel)
    kept, check = b.trim_check_codes()
    record(name, trim_kept=kept, trim_check=check)
    assert kept == end, f"trim search ended on {kept}, not on {end}"
    assert check == check_code(end), f"check at {check} for trim {end}"
    b.check_common()


@cocotb.test()
async def r12_ss_hot_trim_top(dut):
    await trim_end_case(dut, "r12_ss_hot_trim_top", "ss_hot", 3, -0.05, 7)


@cocotb.test()
async def r12_ff_cold_trim_bottom(dut):
    await trim_end_case(dut, "r12_ff_cold_trim_bottom", "ff_cold", 6, 0.08, -8)


# The credited reach at ss_hot, the corner of least span: 53/256 of the target short on band
# 31 and 111/256 over on band 0. A count three inside the edge must lock, three beyond must fail.

def edge_scale(parameters, channel, band, counts):
    """Oscillator scale that puts the band's count at vdd/2 `counts` past the channel's target."""
    window = count_window(channel_ratio(channel))
    count = window + counts + 0.5
    return count / (band_frequency(parameters, band) * 32 / parameters.reference_hz / 4)


def reach_edge(channel, band):
    window = count_window(channel_ratio(channel))
    return -(window * 53 // 256) if band == 31 else window * 111 // 256


@cocotb.test()
async def r12_ss_hot_top_edge_inside(dut):
    parameters = load_parameters(cases_folder() / "model_ss_hot.json")
    scale = edge_scale(parameters, 6, 31, reach_edge(6, 31) + 3)
    await reach_case(dut, "r12_ss_hot_top_edge_inside", "ss_hot", 6, scale, 31)


@cocotb.test()
async def r12_ss_hot_top_edge_beyond(dut):
    name = "r12_ss_hot_top_edge_beyond"
    parameters = load_parameters(cases_folder() / "model_ss_hot.json")
    scale = edge_scale(parameters, 6, 31, reach_edge(6, 31) - 3)
    b = await bench(dut, corner="ss_hot", frequency_scale=scale)
    record(name, frequency_scale=scale)
    await expect_cal_fail(b, name, 6, 31)


@cocotb.test()
async def r12_ss_hot_bottom_edge_inside(dut):
    parameters = load_parameters(cases_folder() / "model_ss_hot.json")
    scale = edge_scale(parameters, 0, 0, reach_edge(0, 0) - 3)
    await reach_case(dut, "r12_ss_hot_bottom_edge_inside", "ss_hot", 0, scale, 0)


@cocotb.test()
async def r12_ss_hot_bottom_edge_beyond(dut):
    name = "r12_ss_hot_bottom_edge_beyond"
    parameters = load_parameters(cases_folder() / "model_ss_hot.json")
    scale = edge_scale(parameters, 0, 0, reach_edge(0, 0) + 3)
    b = await bench(dut, corner="ss_hot", frequency_scale=scale)
    record(name, frequency_scale=scale)
    await expect_cal_fail(b, name, 0, 0)


@cocotb.test()
async def r12_ss_hot_channel_6_oscillator_out_of_reach(dut):
    name = "r12_ss_hot_channel_6_oscillator_out_of_reach"
    b = await bench(dut, corner="ss_hot", frequency_scale=0.6)
    record(name, frequency_scale=0.6)
    await expect_cal_fail(b, name, 6, 31)


# R13: a loop held off its channel must never be called locked, and no start may end with
# every flag low

def raised(status):
    """The flags of a STATUS read that are set, by name."""
    return [name for name in ("locked", "lock_lost", "cal_fail", "acquire_timeout") if status[name]]


def locked_off_channel(samples, target):
    """Times (ps) of the reference edges at which locked is high and the oscillator is more
    than OFF_LOCK off target."""
    return [s.time_ps for s in samples
            if s.locked and s.frequency is not None and abs(s.frequency / target - 1) > OFF_LOCK]


def timeouts(samples):
    """Times (ps) at which ACQUIRE ends otherwise than in LOCKED or REPRESET."""
    times = []
    for before, after in zip(samples, samples[1:]):
        if before.state == ACQUIRE and after.state in (POWER_UP, HOLD, FAIL):
            times.append(after.time_ps)
    return times


async def rail_at_release(b, railed_hz):
    """Rails the oscillator from the first ACQUIRE edge of the start on."""
    while True:
        await FallingEdge(b.dut.ref_clk)
        if b.state() == RELEASE:
            b.plant.disturb(railed_hz=railed_hz)
            return


async def record_run(b, name, target, since, **values):
    """Reads STATUS at the end of a run and records how it went, times from `since`."""
    status = await b.status()
    samples = b.plant.samples
    rises, falls = flag_edges(samples)
    failed = entries(samples, FAIL)
    offsets = [abs(s.frequency / target - 1) for s in samples if s.locked and s.frequency is not None]
    record(name, state=STATE_NAMES[status["state"]], flags=" ".join(raised(status)) or "none",
           locked_offset_max=max(offsets, default=None),
           locked_rose_us=[(time - since) * 1e-6 for time in rises],
           locked_fell_us=[(time - since) * 1e-6 for time in falls],
           timeouts_us=[(time - since) * 1e-6 for time in timeouts(samples)],
           recalibrations=len(entries(samples, POWER_UP)) - 1,
           fail_us=(failed[0] - since) * 1e-6 if failed else None, **values)
    off = locked_off_channel(samples, target)
    assert not off, f"locked with the oscillator more than {OFF_LOCK:.1%} off the channel at " \
                    f"{(off[0] - since) * 1e-6:.3f} us"
    assert raised(status), f"run ended in {STATE_NAMES[status['state']]} with every flag low"
    return status


async def railed_from_release_case(dut, name, offset, corner="tt", auto_relock=0):
    channel = 6
    b = await bench(dut, corner=corner)
    released = b.released
    target = channel_ratio(channel) * REFERENCE_HZ
    cocotb.start_soon(rail_at_release(b, target * (1 + offset)))
    await b.start(channel, auto_relock=auto_relock)
    # Without auto_relock the run goes on in HOLD, where locked must not rise either
    ended = await b.until(lambda: auto_relock and b.state() == FAIL, RAILED_RUN_US - (b.now_ps() - released) * 1e-6)
    if ended is not None:
        await b.cycles(40)
    status = await record_run(b, name, target, released, railed_offset=offset)
    expired = timeouts(b.plant.samples)
    if auto_relock:
        assert status["state"] == FAIL and status["cal_fail"] and status["acquire_timeout"], f"STATUS {status}"
        assert len(expired) == 2 and len(entries(b.plant.samples, POWER_UP)) == 2, \
            f"{len(expired)} time-outs, not two with one recalibration between"
    else:
        assert status["state"] == HOLD and status["acquire_timeout"] and not status["cal_fail"], f"STATUS {status}"
        assert len(expired) == 1 and len(entries(b.plant.samples, POWER_UP)) == 1, f"{len(expired)} time-outs"
    assert status["lock_lost"] and bool(b.dut.irq.value), f"time-out not flagged as a loss: STATUS {status}"
    b.check_common()
    return b


@cocotb.test()
async def r13_railed_from_release_minus_3_percent(dut):
    b = await railed_from_release_case(dut, "r13_railed_from_release_minus_3_percent", -0.03)

    # acquire_timeout is cleared by writing 1 to it, and only by that
    assert not await b.apb.write(STATUS, 1 << 5)
    status = await b.status()
    assert status["acquire_timeout"] == 1 and status["lock_lost"] == 0, f"STATUS {status}"
    assert not await b.apb.write(STATUS, 1 << 8)
    status = await b.status()
    assert status["acquire_timeout"] == 0, f"STATUS {status}"


@cocotb.test()
async def r13_railed_from_release_plus_3_percent(dut):
    await railed_from_release_case(dut, "r13_railed_from_release_plus_3_percent", 0.03)


# The same at every corner with auto_relock: a time-out, a recalibration, a second time-out
# and FAIL

@cocotb.test()
async def r13_tt_railed_plus_0_3_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_plus_0_3_percent", 0.003, "tt", 1)


@cocotb.test()
async def r13_tt_railed_minus_0_3_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_minus_0_3_percent", -0.003, "tt", 1)


@cocotb.test()
async def r13_tt_railed_plus_1_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_plus_1_percent", 0.01, "tt", 1)


@cocotb.test()
async def r13_tt_railed_minus_1_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_minus_1_percent", -0.01, "tt", 1)


@cocotb.test()
async def r13_tt_railed_plus_3_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_plus_3_percent", 0.03, "tt", 1)


@cocotb.test()
async def r13_tt_railed_minus_3_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_minus_3_percent", -0.03, "tt", 1)


@cocotb.test()
async def r13_tt_railed_plus_10_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_plus_10_percent", 0.10, "tt", 1)


@cocotb.test()
async def r13_tt_railed_minus_10_percent(dut):
    await railed_from_release_case(dut, "r13_tt_railed_minus_10_percent", -0.10, "tt", 1)


@cocotb.test()
async def r13_ss_hot_railed_plus_0_3_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_plus_0_3_percent", 0.003, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_minus_0_3_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_minus_0_3_percent", -0.003, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_plus_1_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_plus_1_percent", 0.01, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_minus_1_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_minus_1_percent", -0.01, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_plus_3_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_plus_3_percent", 0.03, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_minus_3_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_minus_3_percent", -0.03, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_plus_10_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_plus_10_percent", 0.10, "ss_hot", 1)


@cocotb.test()
async def r13_ss_hot_railed_minus_10_percent(dut):
    await railed_from_release_case(dut, "r13_ss_hot_railed_minus_10_percent", -0.10, "ss_hot", 1)


@cocotb.test()
async def r13_ff_cold_railed_plus_0_3_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_plus_0_3_percent", 0.003, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_minus_0_3_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_minus_0_3_percent", -0.003, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_plus_1_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_plus_1_percent", 0.01, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_minus_1_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_minus_1_percent", -0.01, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_plus_3_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_plus_3_percent", 0.03, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_minus_3_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_minus_3_percent", -0.03, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_plus_10_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_plus_10_percent", 0.10, "ff_cold", 1)


@cocotb.test()
async def r13_ff_cold_railed_minus_10_percent(dut):
    await railed_from_release_case(dut, "r13_ff_cold_railed_minus_10_percent", -0.10, "ff_cold", 1)


# A slow acquisition: the band overridden two below the one the search would keep, so vctrl
# climbs 25 to 30 mV and the frequency about 8 %

async def slow_acquisition_case(dut, name, corner):
    channel = 6
    b = await bench(dut, corner=corner)
    released = b.released
    target = channel_ratio(channel) * REFERENCE_HZ
    band = select_band(b.parameters, channel_ratio(channel)) - 2
    assert not await b.apb.write(BAND, band | 1 << 8)
    await b.start(channel, auto_relock=1)
    reached = await b.until(lambda: b.locked() or b.state() == FAIL, RAILED_RUN_US - (b.now_ps() - released) * 1e-6)
    assert reached is not None and b.locked(), f"no lock, state {STATE_NAMES[b.state()]}"
    await b.stays_locked(channel)
    await record_run(b, name, target, released, band=band, lock_us=(reached - released) * 1e-6,
                     acquire_us=b.acquisition_us(reached))
    assert len(entries(b.plant.samples, ACQUIRE)) == 1, "locked only after a time-out"
    b.check_common()


@cocotb.test()
async def r13_tt_slow_acquisition(dut):
    await slow_acquisition_case(dut, "r13_tt_slow_acquisition", "tt")


@cocotb.test()
async def r13_ss_hot_slow_acquisition(dut):
    await slow_acquisition_case(dut, "r13_ss_hot_slow_acquisition", "ss_hot")


@cocotb.test()
async def r13_ff_cold_slow_acquisition(dut):
    await slow_acquisition_case(dut, "r13_ff_cold_slow_acquisition", "ff_cold")


# The loss rule of the phase window in lock: three dirty cycles in a row are let pass, four
# drop lock

async def dirty_cycles(b, up, down, cycles):
    await RisingEdge(b.dut.ref_clk)
    b.plant.hold_window(up, down)
    await b.cycles(cycles)
    b.plant.release_window()


@cocotb.test()
async def r13_window_dirty_cycles_in_lock(dut):
    name = "r13_window_dirty_cycles_in_lock"
    channel = 3
    b = await bench(dut)
    await b.lock(channel, name)
    await b.stays_locked(channel, hold_us=0.2)
    status = await b.status()
    assert status["window_clean"] == 1, f"STATUS {status} in lock"
    for up, down, cycles in ((1, 0, 1), (0, 1, 1), (1, 0, 3), (1, 1, 3)):
        await dirty_cycles(b, up, down, cycles)
        left = await b.until(lambda: not b.locked(), 0.1)
        assert left is None, f"{cycles} dirty cycles of up {up}, down {down} dropped lock"
    await dirty_cycles(b, 0, 1, 4)
    dirtied = b.now_ps()
    left = await b.until(lambda: not b.locked(), 0.1)
    assert left is not None, "four dirty cycles did not drop lock"
    await b.cycles(4)
    status = await b.status()
    record(name, lost_after_ns=(left - dirtied) * 1e-3)
    assert status["lock_lost"] == 1 and b.state() == HOLD, f"STATUS {status}"
    b.check_common()


# The ACQUIRE time-out recalibrates once a start, and a lock clears that attempt

@cocotb.test()
async def acquire_timeout_recalibrates(dut):
    name = "acquire_timeout_recalibrates"
    channel = 6
    b = await bench(dut)
    released = b.released
    target = channel_ratio(channel) * REFERENCE_HZ
    cocotb.start_soon(rail_at_release(b, target * 0.97))
    await b.start(channel, auto_relock=1)
    closed = await b.until(lambda: b.state() == ACQUIRE, LOCK_LIMIT_US)
    assert closed is not None, f"loop never released, state {STATE_NAMES[b.state()]}"
    timed_out = await b.until(lambda: b.state() == POWER_UP, RAILED_RUN_US)
    assert timed_out is not None, f"no recalibration, state {STATE_NAMES[b.state()]}"
    b.plant.disturb(railed_hz=None)
    relocked = await b.until(b.locked, LOCK_LIMIT_US)
    assert relocked is not None, f"no lock after the recalibration, state {STATE_NAMES[b.state()]}"
    record(name, timeout_us=(timed_out - released) * 1e-6, relock_us=(relocked - timed_out) * 1e-6)

    # railed again after the lock: the band search runs again and times out, and the
    # sequencer calibrates again rather than failing, since the lock cleared the attempt
    b.plant.disturb(railed_hz=target * 0.97)
    railed = b.now_ps()
    second = await b.until(lambda: b.state() in (POWER_UP, FAIL), RAILED_RUN_US)
    assert second is not None and b.state() == POWER_UP, f"state {STATE_NAMES[b.state()]} after the rail"
    b.plant.disturb(railed_hz=None)
    again = await b.until(b.locked, LOCK_LIMIT_US)
    assert again is not None, f"no lock after the second recalibration, state {STATE_NAMES[b.state()]}"
    record(name, second_timeout_us=(second - railed) * 1e-6, second_relock_us=(again - second) * 1e-6)
    await b.stays_locked(channel, lost_before=True)
    b.check_common()


# R8: a loop railed off after lock

async def railed_case(dut, name, offset, window_stuck=False):
    channel = 4
    b = await bench(dut)
    await b.lock(channel, name)
    await b.stays_locked(channel)
    if window_stuck:
        b.plant.hold_window(0, 0)
    target = channel_ratio(channel) * REFERENCE_HZ
    b.plant.disturb(railed_hz=target * (1 + offset))
    railed = b.now_ps()
    lost = await b.until(lambda: not b.locked(), LOST_LIMIT_US + 0.5)
    await b.cycles(4)
    status = await b.status()
    lost_us = None if lost is None else (lost - railed) * 1e-6
    record(name, lost_us=lost_us)
    assert lost is not None and lost_us <= LOST_LIMIT_US, f"locked still set {LOST_LIMIT_US} us after railing"
    assert status["lock_lost"] == 1 and bool(b.dut.irq.value), f"STATUS {status}, irq {b.dut.irq.value}"
    assert b.state() == HOLD
    b.check_common()


@cocotb.test()
async def r8_railed_plus_half_percent(dut):
    await railed_case(dut, "r8_railed_plus_half_percent", 0.005)


@cocotb.test()
async def r8_railed_minus_half_percent(dut):
    await railed_case(dut, "r8_railed_minus_half_percent", -0.005)


@cocotb.test()
async def r8_railed_plus_2_percent(dut):
    await railed_case(dut, "r8_railed_plus_2_percent", 0.02)


# The count guard alone drops a slipping loop when the window's bits are stuck clear

@cocotb.test()
async def r13_window_stuck_clean_railed_plus_half_percent(dut):
    await railed_case(dut, "r13_window_stuck_clean_railed_plus_half_percent", 0.005, window_stuck=True)


# S3: fdiv stops after lock

@cocotb.test()
async def s3_fdiv_stopped(dut):
    name = "s3_fdiv_stopped"
    b = await bench(dut)
    await b.lock(5, name)
    await b.stays_locked(5)
    b.plant.disturb(fdiv_stopped=True)
    stopped = b.now_ps()
    lost = await b.until(lambda: not b.locked(), 1.0)
    await b.cycles(4)
    status = await b.status()
    lost_us = None if lost is None else (lost - stopped) * 1e-6
    record(name, lost_us=lost_us)
    # two windows of 128 ns, the synchronisers and the window in flight
    assert lost is not None and lost_us <= 0.45, f"locked not cleared ({lost_us} us)"
    assert status["lock_lost"] == 1 and bool(b.dut.irq.value), f"STATUS {status}"
    b.check_common()


# The reference stops and restarts; relock by register

@cocotb.test()
async def reference_stop_restart(dut):
    name = "reference_stop_restart"
    channel = 2
    b = await bench(dut)
    await b.lock(channel, name)
    await b.stays_locked(channel)
    b.plant.stop_reference()
    await Timer(1, unit="us")
    # With only fdiv edges the detector pumps down, so the loop comes back at the low end
    b.plant.restart_reference(b.parameters.tuning.low)
    lost = await b.until(lambda: not b.locked(), LOST_LIMIT_US)
    await b.cycles(4)
    status = await b.status()
    assert lost is not None and status["lock_lost"] == 1, f"no loss after the restart, STATUS {status}"
    assert b.state() == HOLD, f"state {STATE_NAMES[b.state()]} with auto_relock off"
    assert not await b.apb.write(STATUS, 1 << 5)
    relock_us = await b.lock(channel, name)
    record(name, relock_us=relock_us)
    await b.stays_locked(channel)
    b.check_common()


# A channel code of 7 is refused

@cocotb.test()
async def channel_code_7_refused(dut):
    name = "channel_code_7_refused"
    b = await bench(dut)
    await b.lock(2, name)
    error = await b.apb.write(CTRL, ctrl_word(enable=1, start=1, channel=7))
    ctrl = await b.apb.read(CTRL)
    status = await b.status()
    assert error, "no PSLVERR on the refused write"
    assert (ctrl >> 2) & 7 == 2 and ctrl & 1, f"CTRL read {ctrl:#x}"
    assert status["channel_error"] == 1, f"STATUS {status}"
    assert int(b.dut.p.value) == 2
    await b.stays_locked(2)
    assert not await b.apb.write(STATUS, 1 << 7)
    status = await b.status()
    assert status["channel_error"] == 0, "channel_error not cleared by writing 1"
    b.check_common()


# R7: cold start at N = 28, div_rst released on reference edges

@cocotb.test()
async def r7_cold_start_divider_reset(dut):
    name = "r7_cold_start_divider_reset"
    b = await bench(dut)
    falls, rises, fdiv_rises = [], [], []

    async def watch_div_rst():
        while True:
            await FallingEdge(dut.div_rst)
            falls.append(b.now_ps())
            await RisingEdge(dut.div_rst)
            rises.append(b.now_ps())

    async def watch_fdiv():
        while True:
            await RisingEdge(dut.fdiv)
            fdiv_rises.append((b.now_ps(), int(dut.div_rst.value)))

    cocotb.start_soon(watch_div_rst())
    cocotb.start_soon(watch_fdiv())
    await b.lock(6, name)
    await b.stays_locked(6)
    phase = b.plant.samples[0].time_ps % 4000
    record(name, div_rst_falls=falls, div_rst_rises=rises)
    assert len(falls) == 2 and len(rises) == 1, f"div_rst fell at {falls} and rose at {rises}"
    assert all(fall % 4000 == phase for fall in falls + rises), "div_rst moved off a reference edge"
    assert falls[1] - rises[0] == 4000, f"release pulse of {falls[1] - rises[0]} ps"
    held = [time for time, level in fdiv_rises if level]
    assert not held, f"fdiv rose while div_rst was set at {held[:3]}"
    first = [time for time, _ in fdiv_rises if time > falls[1]]
    delay = first[0] - falls[1]
    period = 1e12 / (channel_ratio(6) * REFERENCE_HZ / 2)
    record(name, first_fdiv_after_release_ps=delay)
    # The divider restarts from the release: its first edge comes within P ILFD cycles and
    # the latency, with 6 % for the band's offset from the channel
    high = 14 * period * 1.06 + b.parameters.divider_latency * 1e12
    assert 0 < delay <= high, f"first fdiv {delay} ps after release, at most {high:.0f} expected"
    b.check_common()


# lock_lost restarts the band search by itself with auto_relock

@cocotb.test()
async def auto_relock(dut):
    name = "auto_relock"
    channel = 4
    b = await bench(dut)
    await b.lock(channel, name, auto_relock=1)
    target = channel_ratio(channel) * REFERENCE_HZ
    b.plant.disturb(railed_hz=target * 1.02)
    lost = await b.until(lambda: b.state() in (11, 5), LOST_LIMIT_US)
    assert lost is not None, f"no band search after the loss, state {STATE_NAMES[b.state()]}"
    b.plant.disturb(railed_hz=None)
    relocked = await b.until(b.locked, LOCK_LIMIT_US)
    assert relocked is not None, "no relock"
    record(name, relock_us=(relocked - lost) * 1e-6)
    status = await b.status()
    assert status["lock_lost"] == 1, "lock_lost is not sticky"
    await b.stays_locked(channel, lost_before=True)
    b.check_common()


# Registers: override, force, COUNT and a bad address

@cocotb.test()
async def registers(dut):
    name = "registers"
    channel = 3
    b = await bench(dut)
    await b.lock(channel, name)
    band_word = await b.apb.read(BAND)
    trim_word = await b.apb.read(TRIM)
    band, trim = band_word >> 16 & 31, trim_word >> 16 & 15
    assert band == int(b.dut.band.value) and trim == int(b.dut.trim.value)
    count = await b.apb.read(COUNT)
    assert count >> 16 & 255 == 32 and count >> 24 == 2, f"COUNT {count:#x}"
    assert abs((count & 1023) - count_window(channel_ratio(channel))) <= 16, f"COUNT {count:#x}"

    # calibrated codes written back and overridden: both searches skipped
    assert not await b.apb.write(BAND, band | 1 << 8)
    assert not await b.apb.write(TRIM, trim | 1 << 8)
    first = len(b.plant.samples)
    lock_us = await b.lock(channel, name)
    states = {s.state for s in b.plant.samples[first:]}
    assert not states & {2, 3, 4, 5, 6}, f"searches ran under override: {sorted(states)}"
    assert lock_us < 1.5, f"override lock took {lock_us:.2f} us"
    record(name, override_lock_us=lock_us)

    # force drives the pins at once
    assert not await b.apb.write(BAND, (band ^ 1) | 1 << 9)
    await b.cycles(2)
    assert int(b.dut.band.value) == band ^ 1
    assert not await b.apb.write(BAND, band)
    await b.cycles(2)
    assert int(b.dut.band.value) == band

    assert await b.apb.write(0x40, 0), "no PSLVERR at an unmapped address"
    assert await b.apb.read(INT) == 1
    b.check_common()


# Release to lock of every channel under the disturbances of the reach rows, for sizing the
# ACQUIRE time-out. tb/logic_bench.py --sweep runs it alone; the bench leaves it out.

SWEEP_DISTURBANCES = (("nominal", {}), ("oscillator_0.80", {"frequency_scale": 0.80}),
                      ("oscillator_1.10", {"frequency_scale": 1.10}), ("ilfd_+5%", {"ilfd_offset": 0.05}),
                      ("ilfd_-5%", {"ilfd_offset": -0.05}))
SWEEP_RUN_US = 8.0


@cocotb.test()
async def acquisition_sweep(dut):
    rows = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        parameters = load_parameters(cases_folder() / f"model_{corner}.json")
        for label, disturbance in SWEEP_DISTURBANCES:
            for channel in range(7):
                plant = Plant(dut, parameters, Disturbance(**disturbance))
                dut.rst_n.value = 0
                plant.start()
                released = await reset(dut)
                b = Bench(dut, plant, Apb(dut), parameters, released)
                await b.start(channel)
                ended = await b.until(lambda: b.locked() or b.state() == FAIL, SWEEP_RUN_US)
                locked = ended is not None and b.locked()
                kept, _ = b.trim_check_codes()
                rows.append({"corner": corner, "disturbance": label, "channel": channel,
                             "state": STATE_NAMES[b.state()], "band": int(dut.band.value), "trim_kept": kept,
                             "lock_us": (ended - released) * 1e-6 if locked else None,
                             "acquire_us": b.acquisition_us(ended) if locked else None,
                             "releases": len(entries(plant.samples, ACQUIRE))})
                plant.stop()
                dut._log.info(f"sweep {rows[-1]}")
    record("acquisition_sweep", rows=rows)
