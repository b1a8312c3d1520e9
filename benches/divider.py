"""Divider bench: the ILFD's locking range at both ends of each band's control span, trimmed and with mismatch."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measurements
import mismatch
import spice

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges, frequency as mean_frequency  # noqa: E402
from model.pll import REFERENCE_HZ  # noqa: E402

# Logic's counts
# A calibration window counts cnt_tap (the ILFD's output divided by 2) over 32 reference
# cycles of 4 ns. The gate's phase against cnt_tap is not known, so the count is taken as
# the whole cnt_tap cycles in the gate, floor(128 ns * f_ilfd / 2).
WINDOW_CYCLES = 32
TAP_DIVIDE = 2
TRIM_BITS = 4
BAND_BITS = 5
END_REACH = 15
LOWEST_CHANNEL_HZ, HIGHEST_CHANNEL_HZ = 4.0e9, 7.0e9

CI_BANDS = (0, 31)
PROBE_BAND = 16

# Oscillator runs
# The ring runs alone, as in the oscillator bench, at each control point. Its ph1
# waveform (common mode and three harmonics) and its vbn and vbp are taken after
# OSC_SETTLE and stand in for the ring in the divider's own runs.
# Band 0 runs at about 1.45 GHz at vlo at ss_hot and each later point at least 1.5
# times faster, so every window holds at least five periods.
OSC_SETTLE = 2.0e-9
OSC_WINDOWS = (3.5e-9, 2.0e-9, 1.5e-9)
OSC_STEP = 3e-12
HARMONICS = 3

# Divider runs
# The ILFD alone, its bias held at the ring's vbn and vbp, since at the top level the
# ring's tail and load gates hold both nodes far more firmly than the replica bias alone.
# Every span is a count of divider cycles at its own injection frequency, and the time
# step is set from the oscillator's frequency at the span end. Near an edge the divider
# can slip a cycle before it pulls in from free running, and its phase then rings (band
# 13, vhi, ss_hot settled within 0.01 cycles after 11 cycles in a 40-cycle run), so the
# first lock gets up to LOCK_SPAN cycles, while a step from lock settles within STEP_SPAN.
# The runs the trim reads take STEPS_PER_INJECTION steps an injection cycle, the range
# runs RANGE_STEPS_PER_INJECTION. Trap's phase error then slows the divider by about
# 0.15 % more, far inside the staircase's steps, and four runs at tt whose edges lie near
# a step kept their brackets.
STEPS_PER_INJECTION = 22
RANGE_STEPS_PER_INJECTION = 16
FREE_SETTLE = 4
FREE_WINDOW = 5
LOCK_SPAN = 16
RELOCK_SPAN = 12
STEP_SPAN = 3.5

# Spans that end early
# The run pauses at the end of each span and reads the divider's phase against the
# injection there. A lock or relock span ends at the first whole cycle from LOCK_LEAST on
# at which each of the last JUDGED drifts is below LOCK_QUIET, which at tt came after
# four to seven cycles and at ss_hot, vhi after up to twelve. A side of the
# staircase ends after its first step whose drifts exceed the lock rule's bounds by
# DECISION_MARGIN, since the edge is never read beyond that step. Both decisions are
# stricter than the rule applied to the wave afterwards, which stays the verdict.
LOCK_LEAST = 4
LOCK_QUIET = 0.005
DECISION_MARGIN = 0.005

# Locking range
# From lock at the oscillator's frequency the injection steps outwards through OFFSETS
# (shares of that frequency), phase-continuous, up first, then back to lock again at the
# oscillator's frequency, then down. The upward steps go one further, since at vlo at
# ff_cold the ILFD held lock at +36 % and the range's width was then unknown. An edge
# lies between the last step that holds lock and the first that loses it, and is taken
# midway. Lock is judged over the last JUDGED
# divider cycles of a step (LOCK_JUDGED at the oscillator's frequency). Each must span
# exactly two injection cycles, and the divider's phase against the injection must move
# by less than LOCK_DRIFT injection cycles over the last two, or by less than
# LOCK_SETTLING and less than LOCK_DECAY of the cycle before in the last. At ss_hot the
# phase rings for several cycles as it settles (band 13, vhi), so the drifts change sign
# and only their sum is bounded. A step just inside an edge settles slowly and can read
# as lost, which moves that edge in by at most a step. One just outside slips by at least
# LOCK_DRIFT / 2 a cycle unless it lies within about 0.5 % of f of the edge.
# Far out the ILFD can lock at 5:2 or 7:3 instead, and that reads as lost, as it should.
# We tried Adler's law on the beat 15 to 30 % out, which needs one run and no steps, but
# those fractional locks spoil it, and at tt, band 26, vmid it put the nominal ILFD's
# lower edge 0.5 to 1.4 % of f inside the one that fixed-frequency runs bracketed.
OFFSETS = (0.025, 0.05, 0.08, 0.11, 0.15, 0.20, 0.27, 0.36)
UPPER_OFFSETS = OFFSETS + (0.48,)
JUDGED = 2
LOCK_JUDGED = 3
LOCK_DRIFT = 0.02
LOCK_DECAY = 0.6
LOCK_SETTLING = 0.03

# Span ends
# A band is used over the pump's whole control range, vlo to vhi (0.15 V in from either
# rail, as in the oscillator bench). The search leaves vctrl near vdd/2, but the loop
# then follows temperature and supply on the band it has, and the logic searches again
# only once lock is lost, so the ILFD must hold lock wherever the pump can put vctrl.
SPAN_ENDS = ("vlo", "vhi")
WAVE = "divider_wave.txt"


class DividerError(RuntimeError):
    pass


def _number(value):
    return f"{value:.6g}"


def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


# Counts and the logic's searches

def count(f_ilfd, reference_hz=REFERENCE_HZ, window=WINDOW_CYCLES):
    """cnt_tap count the logic reads over one window from an ILFD at f_ilfd."""
    if not (isinstance(f_ilfd, (int, float)) and math.isfinite(f_ilfd) and f_ilfd > 0):
        raise ValueError(f"bad ILFD frequency {f_ilfd!r}")
    return math.floor(window / reference_hz * f_ilfd / TAP_DIVIDE + 1e-9)


def trim_search(count_at, count_a):
    """The sequencer's trim search: (trim, codes tried) from count_at(trim) and count A.

    Offset binary from 1000 (trim 0), a bit cleared when the count exceeds A. An end
    code (-8 or 7) is a saturated trim and raises.
    """
    code = 1 << (TRIM_BITS - 1)
    tried = []
    for step in range(TRIM_BITS - 1, -1, -1):
        tried.append(code - 8)
        result = code & ~(1 << step) if count_at(code - 8) > count_a else code
        if step:
            code = result | (1 << (step - 1))
    if result in (0, (1 << TRIM_BITS) - 1):
        raise DividerError(f"trim saturated at {result - 8}")
    return result - 8, tried


def band_search(count_at, target, reach=None):
    """The sequencer's band search and neighbour window: the band it keeps.

    count_at(band) is the locked count of a band; a bit is cleared when it exceeds the
    target. An end band further than reach from the target raises.
    """
    code = 1 << (BAND_BITS - 1)
    for step in range(BAND_BITS - 1, -1, -1):
        tested, tested_count = code, count_at(code)
        result = code & ~(1 << step) if tested_count > target else code
        if step:
            code = result | (1 << (step - 1))
    low = 30 if result == 31 else result
    neighbour = low + 1 if tested == low else low
    neighbour_count = count_at(neighbour)
    if abs(neighbour_count - target) < abs(tested_count - target):
        kept, kept_count = neighbour, neighbour_count
    else:
        kept, kept_count = tested, tested_count
    reach = (target * END_REACH) >> 8 if reach is None else reach
    if kept in (0, 31) and abs(kept_count - target) > reach:
        raise DividerError(f"band search ends on band {kept}, {kept_count} against {target}")
    return kept


def channel_target(frequency):
    """The band search's target count, 8N, of a channel at frequency."""
    return round(8 * frequency / REFERENCE_HZ)


def tuning_curve(periods, bands=32):
    """Oscillator period at vmid of every band, quadratic in the code through three probes."""
    codes = sorted(periods)
    if len(codes) != 3:
        raise ValueError(f"need three probe bands, got {codes}")
    coefficients = np.polyfit(codes, [periods[code] for code in codes], 2)
    curve = np.polyval(coefficients, np.arange(bands))
    if np.any(np.diff(curve) >= 0) or np.any(curve <= 0):
        raise ValueError("the probe periods do not fall with the band code")
    return {band: float(curve[band]) for band in range(bands)}


def channel_bands(periods):
    """Bands the search keeps for the lowest and highest channel, from vmid periods."""
    curve = tuning_curve(periods)

    def locked_count(band):
        return count(0.5 / curve[band])

    return [band_search(locked_count, channel_target(frequency))
            for frequency in (LOWEST_CHANNEL_HZ, HIGHEST_CHANNEL_HZ)]


# Waveform analysis

def analyse(wave, spans):
    """Free frequency (twice the divider's) of the first span and the lock of every later one.

    wave holds time, divider (differential output) and cycles (the injection's phase in
    cycles); spans come from schedule().
    """
    rises = edges(wave["time"], wave["divider"], 0.0)
    injection = injection_phase(wave["time"], wave["cycles"], rises)
    name, start, stop, _ = spans[0]
    if name != "free":
        raise ValueError("the first span must be the free-running one")
    settle = start + (stop - start) * FREE_SETTLE / (FREE_SETTLE + FREE_WINDOW)
    result = {"free": 2 * free_frequency(rises, settle, stop)}
    for span, start, stop, _ in spans[1:]:
        judged = LOCK_JUDGED if span in ("lock", "relock") else JUDGED
        result[span] = lock_verdict(rises, injection, start, stop, judged)[0]
    return result


def injection_phase(phase_time, phase_cycles, times):
    """Injection phase in cycles at the given times, from the piecewise-linear schedule."""
    return np.interp(times, phase_time, phase_cycles)


def free_frequency(rises, start, stop, least=3):
    """Mean frequency of the rising crossings inside [start, stop]."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < least + 1:
        raise DividerError(f"{inside.size} divider edges between {start:.3g} and {stop:.3g} s")
    return mean_frequency(inside)


def lock_verdict(rises, injection, start, stop, judged=LOCK_JUDGED):
    """(locked, last cycle's drift in injection cycles) over the last `judged` divider cycles.

    The span [start, stop] must hold at least judged cycles at half the injection's
    frequency. Locked needs every judged cycle to span exactly two injection cycles and the
    phase to settle: the last two cycles' drift below LOCK_DRIFT together, or the last
    one's below LOCK_SETTLING and less than LOCK_DECAY of the one before.
    """
    if not (stop > start and judged >= 2):
        raise ValueError(f"span {start!r} to {stop!r} with {judged!r} cycles judged")
    inside = (rises >= start) & (rises <= stop)
    # a locked divider puts at least judged + 1 edges in a span of as many cycles
    if inside.sum() < judged + 1:
        return False, math.nan
    phase = np.asarray(injection)[inside][-(judged + 1):]
    drift = np.diff(phase) - 2
    if not np.all(np.abs(drift) < 0.5):
        return False, float(drift[-1])
    last, before = drift[-1], drift[-2]
    settling = abs(last) < min(LOCK_DECAY * abs(before), LOCK_SETTLING)
    return bool(abs(last + before) < LOCK_DRIFT or settling), float(last)


def side_verdicts(result, side, count):
    """Lock verdicts of one side's count steps, those the run left out read as lost.

    The run leaves out the steps after one it judged lost, and that step must read as
    lost here too, or the edge is unknown.
    """
    verdicts = [result[f"{side}{index}"] for index in range(count) if f"{side}{index}" in result]
    if any(f"{side}{index}" in result for index in range(len(verdicts), count)):
        raise DividerError(f"the {side} steps that ran are not the first {len(verdicts)}")
    if len(verdicts) < count and all(verdicts):
        raise DividerError(f"the run left out {side} steps after {len(verdicts)} locked ones")
    return verdicts + [False] * (count - len(verdicts))


def staircase_edge(verdicts, offsets, frequency):
    """(edge, bracket) from the lock verdicts of the steps outwards from frequency.

    verdicts[k] is the lock at frequency * (1 + offsets[k]); offsets grow in magnitude and
    carry the side's sign. The edge is midway between the last locked step and the first
    unlocked one, and the bracket is those two. With every step locked, the edge is the
    last step and the bracket's outer end is None.
    """
    if len(verdicts) != len(offsets) or not offsets:
        raise ValueError("one verdict a step is needed")
    magnitudes = [abs(offset) for offset in offsets]
    if any(later <= earlier for earlier, later in zip(magnitudes, magnitudes[1:])) or \
            len({offset > 0 for offset in offsets}) != 1:
        raise ValueError(f"offsets {offsets!r} must grow outwards on one side")
    inner = 0.0
    for offset, locked in zip(offsets, verdicts):
        if not locked:
            low, high = sorted((frequency * (1 + inner), frequency * (1 + offset)))
            return (low + high) / 2, (low, high)
        inner = offset
    last = frequency * (1 + offsets[-1])
    return last, (last, None)


def margin_pct(frequency, lower, upper):
    """(margin at the lower edge, at the upper edge) in % of the range's width.

    Negative outside the range."""
    if not (math.isfinite(lower) and math.isfinite(upper) and upper > lower):
        raise ValueError(f"bad locking range {lower!r} to {upper!r}")
    width = upper - lower
    return 100 * (frequency - lower) / width, 100 * (upper - frequency) / width


def least_margin(entries):
    """The entry of least margin from {key: margin}; a tie keeps the first key in order."""
    if not entries:
        raise ValueError("no margins")
    for key, value in entries.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"margin of {key} is {value!r}")
    key = min(entries, key=lambda name: entries[name])
    return key, entries[key]


def harmonics(times, values, start, stop, count=HARMONICS):
    """Mean, frequency and [(amplitude, phase)] of the first harmonics over whole periods.

    A cosine series, v = mean + sum a_k cos(2 pi k f (t - t0) + phase_k), t0 the first
    rising crossing of the mean inside [start, stop].
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    window = (times >= start) & (times <= stop)
    middle = 0.5 * (values[window].max() + values[window].min())
    rises = edges(times[window], values[window], middle)
    if rises.size < 3:
        raise DividerError(f"{rises.size} oscillator edges in the window")
    first, last = rises[0], rises[-1]
    period = (last - first) / (rises.size - 1)
    inside = (times >= first) & (times <= last)
    span_times, span_values = times[inside], values[inside]
    mean = float(np.trapezoid(span_values, span_times) / (last - first))
    terms = []
    for order in range(1, count + 1):
        rotor = np.exp(-2j * np.pi * order * (span_times - first) / period)
        value = 2 * np.trapezoid(span_values * rotor, span_times) / (last - first)
        terms.append((float(abs(value)), float(np.angle(value))))
    return {"mean": mean, "frequency": 1 / period, "terms": terms}


# Mismatched copies of the divider

def _header(subcircuit):
    """The .subckt line with its continuation lines."""
    lines = subcircuit.splitlines()
    block = [lines[0]]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        block.append(line)
    return "\n".join(block)


def mismatched_ilfd(seed, parent_text, cell_text):
    """(subcircuit text, name) of the ILFD with its own draw in each stage and in itself.

    Each stage instance gets a renamed copy of ilfd_cell with its tail sizes written in
    (the mismatch law reads fins from the device line), and the parent copy calls them.
    """
    tag = re.sub(r"\W", "_", str(seed))
    parent = mismatch.subcircuit_text(parent_text, "ilfd")
    cell = mismatch.subcircuit_text(cell_text, "ilfd_cell")
    defaults = dict(re.findall(r"\b(tail_nfin|tail_nf)=(\w+)", _header(cell)))
    texts = []
    lines = parent.splitlines()
    index = 0
    stage = 0
    while index < len(lines):
        line = lines[index]
        if re.match(r"^X\w+", line, re.IGNORECASE):
            block = [line]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                block.append(lines[index])
            instance = "\n".join(block)
            if not re.search(r"\bilfd_cell\b", instance):
                raise DividerError(f"unexpected instance in ilfd: {line}")
            sizes = dict(defaults)
            sizes.update(re.findall(r"\b(tail_nfin|tail_nf)=(\w+)", instance))
            body = cell
            for key, value in sizes.items():
                body = body.replace("{" + key + "}", value)
            name = f"ilfd_cell_{tag}_{stage}"
            texts.append(mismatch.with_mismatch(body, f"{seed}/stage{stage}", name))
            instance = re.sub(r"\bilfd_cell\b", name, instance)
            lines[index - len(block) + 1:index + 1] = instance.split("\n")
            stage += 1
        index += 1
    if stage != 3:
        raise DividerError(f"ilfd holds {stage} stages, expected 3")
    name = f"ilfd_{tag}"
    texts.append(mismatch.with_mismatch("\n".join(lines), f"{seed}/parent", name))
    return "".join(texts), name


# Decks

def oscillator_deck(ctx, band, points, attempt=0, guess=None):
    """The ring at each control point, its ph1, vbn and vbp written after OSC_SETTLE."""
    lines = [ctx.preamble(f"divider oscillator band {band}").rstrip("\n")]
    lines += measurements.ring_fixture(ctx, band)
    lines.append(measurements.kick(ctx, band, "Ikick", "ph3", "ph0"))
    lines += [""] + measurements.operating_options(attempt, guess) + ["", ".control", "set wr_singlescale",
                                                                      "set wr_vecnames"]
    step = OSC_STEP * measurements.RETRY_STEP ** attempt
    for index, (vctrl, window) in enumerate(zip(points, OSC_WINDOWS)):
        lines += [f"alter vctrl = {_number(vctrl)}",
                  f"tran {_number(step / 2)} {_number(OSC_SETTLE + window)} 0 {_number(step)}",
                  "let ring = v(ph1)", "let bias_n = v(vbn)", "let bias_p = v(vbp)",
                  "linearize ring bias_n bias_p",
                  f"wrdata osc_{index}.txt ring bias_n bias_p"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def schedule(f_vco, free_only=False):
    """[(name, start, stop, f_inj)] of one divider run."""
    spans = [("free", FREE_SETTLE + FREE_WINDOW, f_vco)]
    if not free_only:
        spans.append(("lock", LOCK_SPAN, f_vco))
        spans += [(f"up{index}", STEP_SPAN, f_vco * (1 + offset))
                  for index, offset in enumerate(UPPER_OFFSETS)]
        spans.append(("relock", RELOCK_SPAN, f_vco))
        spans += [(f"down{index}", STEP_SPAN, f_vco * (1 - offset))
                  for index, offset in enumerate(OFFSETS)]
    found, time = [], 0.0
    for name, cycles, frequency in spans:
        length = cycles * 2 / frequency
        found.append((name, time, time + length, frequency))
        time += length
    return found


def divider_deck(ctx, case, ring, trim, spans, library, attempt=0):
    """The mismatched ILFD alone on the ring's bias, fed the ring's ph1 waveform.

    spans is the whole schedule; a run with more than the free span pauses at the end of
    each span and may end a lock span or a side of the staircase early.
    """
    band = case["band"]
    levels = {0: "0", 1: "{vdd}"}
    lines = [ctx.preamble(f"divider band {band} seed {case['seed']} trim {trim}").rstrip("\n"),
             library["text"].rstrip("\n"),
             "Vilfd vdd_ilfd 0 {vdd}",
             f"Vbn vbn 0 {ring['vbn']:.5f}", f"Vbp vbp 0 {ring['vbp']:.5f}",
             f"Xilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en "
             f"outp outn vdd_ilfd 0 {library['name']}",
             "Xbuffer outp outn clock vdd_ilfd 0 cml2cmos scale=1",
             f"Cclock clock 0 {measurements.DIVIDER_CLOCK}"]
    lines += [f"Vband{bit} band{bit} 0 {levels[level]}" for bit, level in enumerate(_bits(band, 5))]
    lines += [f"Vtrim{bit} trim{bit} 0 {levels[level]}"
              for bit, level in enumerate(_bits(trim & 15, 4))]

    # injection: the ring's waveform on the integral of a frequency the run sets span by span
    if len(spans) == 1:
        lines.append("Vinj_en inj_en 0 0")
    else:
        rise = spans[1][1]
        lines.append(f"Vinj_en inj_en 0 pwl(0 0 {rise - 5e-12:.6e} 0 {rise + 5e-12:.6e} {{vdd}})")
    lines += phase_lines(spans[0][3])
    terms = " + ".join(f"{amplitude:.5f}*cos({order}*6.283185307*v(phase)+{angle:.4f})"
                       for order, (amplitude, angle) in enumerate(ring["terms"], 1))
    lines.append(f"Binj inj 0 V = {ring['mean']:.5f} + {terms}")
    lines.append(measurements.kick(ctx, band, "Ikick", "xilfd.ring1n", "xilfd.ring1p"))

    # The step is capped as in the oscillator bench. Without the cap 9 of the 12 runs whose
    # step exceeded it (vlo of the lower bands) stopped with 'timestep too small' where trap
    # stepped across the buffer's CMOS edges, at ff_cold even at 13 ps. A retry after a
    # numerical abort runs Gear.
    steps = STEPS_PER_INJECTION if len(spans) == 1 else RANGE_STEPS_PER_INJECTION
    step = min(1 / (spans[0][3] * steps), measurements.LONGEST_STEP)
    method = "trap"
    if attempt:
        step *= measurements.RETRY_STEP ** (attempt - 1)
        method = "gear"
    lines += ["", f".option method={method}", ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12"]
    lines += run_control(spans, step)
    lines += ["let divider = v(outp) - v(outn)", "let cycles = v(phase)",
              f"wrdata {WAVE} divider cycles", ".endc", ".end", ""]
    return "\n".join(lines)


def _gigahertz(frequency):
    return f"{frequency / 1e9:.9f}"


def phase_lines(frequency):
    """Node phase, the injection's phase in cycles, at a frequency the run can alter."""
    # The phase starts at zero after the operating point, so its current waits for time
    # to pass zero. An .ic on it would be applied again at every resume, and that jolt
    # stopped runs with 'timestep too small' at ff_cold.
    return [f"Vfrequency frequency 0 {_gigahertz(frequency)}",
            "Bphase 0 phase I = v(frequency) * u(time - 1e-18)", "Cphase phase 0 1n",
            "Rphase phase 0 1e12"]


def run_control(spans, step):
    """Control lines that run the spans, print where each ended and leave the run paused.

    The free span runs whole. Each later span sets the injection's frequency, runs to its
    planned length and is judged from the rises so far; a lock span may end early once
    quiet and a side of the staircase ends after its first clearly lost step.
    """
    if spans[0][0] != "free":
        raise ValueError("the first span must be the free-running one")
    # room for each pause to land a step late
    stop = spans[-1][2] + 2 * step * len(spans)
    lines = [f"stop when time > {spans[0][2]:.9e}",
             f"tran {_number(step / 2)} {_number(stop)} 0 {_number(step)}",
             "let span_now = time[length(time) - 1]", "let span_free = span_now", "print span_free"]
    for name, start, end, frequency in spans[1:]:
        cycles = round((end - start) * frequency / 2, 6)
        period = 2 / frequency
        lines.append(f"alter vfrequency dc = {_gigahertz(frequency)}")
        if name in ("lock", "relock"):
            lines += ["let span_start = span_now", "let settled = 0"]
            for count in range(min(LOCK_LEAST, int(cycles)), int(cycles) + 1):
                lines += ["if settled = 0"] + _pause(f"span_start + {count * period:.9e}")
                lines += _rises(LOCK_JUDGED + 1) + _quiet("settled") + ["end"]
            lines += [f"let span_{name} = span_now", f"print span_{name}", "let stepping = 1"]
        else:
            lines[-1:] = ["if stepping = 1", lines[-1], "let span_start = span_now"]
            lines += _pause(f"span_start + {cycles * period:.9e}")
            lines += _rises(JUDGED + 1) + _lost("stepping")
            lines += [f"let span_{name} = span_now", f"print span_{name}", "end"]
    return lines


def _pause(until):
    return ["delete all", f"let span_until = {until}", "stop when time > $&span_until", "resume",
            "let span_now = time[length(time) - 1]"]


def _rises(count):
    """Lines that leave the injection's phase at the last count rises after span_start.

    rise_phase1 is the last; rise_count says how many there are. Whole-vector operations
    keep it quick, where a loop over the points cost about 2 s of a 28 s run at tt.
    """
    lines = ["let rise_wave = v(outp) - v(outn)", "let rise_injection = v(phase)",
             "let rise_last = length(time) - 1", "let rise_before = rise_last - 1",
             "let rise_after = rise_wave[1,$&rise_last]", "let rise_prior = rise_wave[0,$&rise_before]",
             "let rise_up = (rise_after gt 0) * (rise_prior le 0)",
             "let rise_share = rise_up * rise_after / (rise_after - rise_prior + 1 - rise_up)",
             "let rise_time = time[1,$&rise_last] - rise_share * "
             "(time[1,$&rise_last] - time[0,$&rise_before])",
             "let rise_at = rise_injection[1,$&rise_last] - rise_share * "
             "(rise_injection[1,$&rise_last] - rise_injection[0,$&rise_before])",
             "let rise_kept = rise_up * (rise_time ge span_start)",
             "let rise_count = nint(mean(rise_kept) * length(rise_kept))",
             "let rise_order = nint(avg(rise_kept) * (vector(length(rise_kept)) + 1))"]
    lines += [f"let rise_phase{index} = mean(rise_kept * (rise_order eq (rise_count - {index - 1})) "
              "* rise_at) * length(rise_kept)" for index in range(1, count + 1)]
    return lines


def _drifts(count):
    return [f"let drift{index} = rise_phase{index} - rise_phase{index + 1} - 2"
            for index in range(1, count + 1)]


def _quiet(flag):
    """Lines that set flag when the last JUDGED drifts are each below LOCK_QUIET.

    The earlier ones the lock rule reads must also lie a margin inside half a cycle.
    """
    lines = [f"if rise_count > {LOCK_JUDGED}"] + _drifts(LOCK_JUDGED) + [f"let {flag} = 1"]
    for index in range(1, LOCK_JUDGED + 1):
        bound = LOCK_QUIET if index <= JUDGED else 0.5 - DECISION_MARGIN
        lines += [f"if abs(drift{index}) >= {bound}", f"let {flag} = 0", "end"]
    return lines + ["end"]


def _lost(flag):
    """Lines that clear flag when the last JUDGED drifts are lost by DECISION_MARGIN.

    drift1 is the last and drift2 the one before, as in lock_verdict.
    """
    margin = DECISION_MARGIN
    lines = [f"if rise_count < {JUDGED + 1}", f"let {flag} = 0", "else"] + _drifts(JUDGED)
    for index in range(1, JUDGED + 1):
        lines += [f"if abs(drift{index}) >= {0.5 + margin}", f"let {flag} = 0", "end"]
    lines += [f"if abs(drift1 + drift2) >= {LOCK_DRIFT + margin}",
              f"if abs(drift1) >= {LOCK_SETTLING + margin}", f"let {flag} = 0", "end",
              f"if abs(drift1) >= {LOCK_DECAY} * abs(drift2) + {margin}", f"let {flag} = 0", "end",
              "end", "end"]
    return lines


def run_spans(found, spans):
    """[(name, start, stop, f_inj)] of the spans a run went through, from the ends it printed.

    spans is the whole schedule. The free, lock and relock spans must all have run, and
    each side of the staircase from its first step without a gap.
    """
    ran, start, missing = [], 0.0, set()
    for name, _, _, frequency in spans:
        key = f"span_{name}"
        side = name.rstrip("0123456789")
        if key not in found:
            if side not in ("up", "down"):
                raise DividerError(f"the run printed no end of its {name} span")
            missing.add(side)
            continue
        if side in missing:
            raise DividerError(f"the run went on to {name} after it had left that side")
        stop = found[key]
        if not (math.isfinite(stop) and stop > start):
            raise DividerError(f"the {name} span ends at {stop!r}, after {start!r}")
        ran.append((name, start, stop, frequency))
        start = stop
    return ran


# Runs

def _run(ctx, name, make, simulated_ns=None):
    """One deck, run again after a numerical abort as the oscillator bench does; its figures.

    ngspice gives no CPU figure for an aborted run, so each failed attempt is counted at
    its wall time, which bounds the CPU of one thread. Without simulated_ns the run's
    length is the end of the last span it printed.
    """
    found, cpu, _ = measurements.run_retried(
        ctx, name, make, aborted=lambda run, seconds: ctx.count(f"{run} (aborted, wall)", 0.0, seconds))
    if simulated_ns is None:
        simulated_ns = 1e9 * max((value for key, value in found.items() if key.startswith("span_")),
                                 default=0.0)
    ctx.count(name, simulated_ns, cpu)
    return found


def read_wave(path, names):
    columns = measurements.ilfd_read_wave(path)
    missing = [name for name in ("time",) + tuple(names) if name not in columns]
    if missing:
        raise DividerError(f"{path}: no {', '.join(missing)}")
    return {name: np.asarray(columns[name]) for name in ("time",) + tuple(names)}


def ring_points(ctx, band, guesses):
    """{point name: ring figures} of a band at vlo, vmid and vhi."""
    controls = dict(zip(("vlo", "vmid", "vhi"), measurements.control_points(ctx.vdd)))
    name = f"divider_osc_{band}"
    guess = guesses(band)
    simulated = sum(OSC_SETTLE + window for window in OSC_WINDOWS) * 1e9
    _run(ctx, name, lambda attempt: oscillator_deck(ctx, band, list(controls.values()), attempt,
                                                    guess), simulated)
    found = {}
    for index, point in enumerate(controls):
        wave = read_wave(ctx.folder / name / f"osc_{index}.txt", ("ring", "bias_n", "bias_p"))
        window = wave["time"] >= OSC_SETTLE
        figures = harmonics(wave["time"], wave["ring"], OSC_SETTLE, OSC_SETTLE + OSC_WINDOWS[index])
        figures.update(vctrl=controls[point], vbn=float(wave["bias_n"][window].mean()),
                       vbp=float(wave["bias_p"][window].mean()))
        found[point] = figures
    return found


def divider_run(ctx, case, point, ring, trim, library, free_only=False):
    """One divider run; its free frequency and, unless free_only, the lock of each span."""
    spans = schedule(ring["frequency"], free_only)
    tag = f"{case['band']}_{case['seed']}_{point}_{'m' if trim < 0 else 'p'}{abs(trim)}"
    name = f"divider_{tag}" if free_only else f"divider_{tag}_range"
    found = _run(ctx, name, lambda attempt: divider_deck(ctx, case, ring, trim, spans, library,
                                                         attempt))
    ran = run_spans(found, spans)
    result = analyse(read_wave(ctx.folder / name / WAVE, ("divider", "cycles")), ran)
    result["run"] = name
    return result


def locking_range(ctx, case, point, ring, trim, library):
    """Lock at the oscillator's frequency and the staircase's edges at one span end."""
    result = divider_run(ctx, case, point, ring, trim, library)
    frequency = ring["frequency"]
    # Lock at the oscillator's frequency may take longer to pull in than the first span
    # near an edge (band 13, vhi, ss_hot slipped a cycle first), so the span back at it
    # counts too. A staircase that starts before lock reads its first steps as lost,
    # which can only narrow the range.
    if not (result["lock"] or result["relock"]):
        raise DividerError(f"{result['run']}: no lock at the oscillator's {frequency / 1e9:.3f} GHz")
    upward = side_verdicts(result, "up", len(UPPER_OFFSETS))
    downward = side_verdicts(result, "down", len(OFFSETS))
    result["upper"], result["upper_bracket"] = staircase_edge(upward, UPPER_OFFSETS, frequency)
    result["lower"], result["lower_bracket"] = staircase_edge(
        downward, tuple(-offset for offset in OFFSETS), frequency)
    return result


def trim_case(ctx, case, ring, library):
    """The trim the logic picks at vmid, and the free-running frequencies it read."""
    middle = ring["vmid"]
    count_a = count(middle["frequency"] / 2)
    measured = {}

    def measure(trim):
        if trim not in measured:
            measured[trim] = divider_run(ctx, case, "vmid", middle, trim, library,
                                         free_only=True)["free"] / 2
        return measured[trim]

    # Trims 0 and +-4, the search's first two codes, are run. The two later codes take
    # the frequency on the line through those two, since a trim unit is a fixed share of
    # the cell (about 1 % of f); their counts then come from it as from a run.
    measure(0)
    second = -4 if count(measure(0)) > count_a else 4
    measure(second)
    slope = (measured[second] - measured[0]) / second

    def count_at(trim):
        return count(measured[trim] if trim in measured else measured[0] + slope * trim)

    trim, tried = trim_search(count_at, count_a)
    return {"trim": trim, "tried": tried, "count_a": count_a, "free": dict(measured),
            "counts": {code: count_at(code) for code in tried}}


def run_case(ctx, case, rings, library):
    ring = rings[case["band"]]
    trimmed = trim_case(ctx, case, ring, library)
    case["trim"] = trimmed
    case["ratio"] = 2 * trimmed["free"][0] / ring["vmid"]["frequency"]
    case["ends"] = {}
    for point in SPAN_ENDS:
        found = locking_range(ctx, case, point, ring[point], trimmed["trim"], library)
        frequency = ring[point]["frequency"]
        lower_margin, upper_margin = margin_pct(frequency, found["lower"], found["upper"])
        found.update(frequency=frequency, margins={"lower": lower_margin, "upper": upper_margin})
        case["ends"][point] = found
    return case


def measure(ctx, bands=None, seeds=mismatch.SEEDS):
    """Every (band, seed) case: the CI bands unless bands are given."""
    parent_text = (spice.ROOT / "circuits" / "ilfd.sp").read_text()
    cell_text = ctx.netlist.read_text()
    libraries = {seed: dict(zip(("text", "name"), mismatched_ilfd(seed, parent_text, cell_text)))
                 for seed in seeds}
    operating = measurements.operating_points(ctx, measurements.ANCHOR_BANDS, "divider")

    def guesses(band):
        return measurements.operating_guess(operating, band)

    pool = ThreadPoolExecutor(ctx.workers)
    try:
        rings = {}
        first = sorted(set(CI_BANDS) | set(bands or ()))
        jobs = {band: pool.submit(ring_points, ctx, band, guesses) for band in first}
        chosen = None
        if bands is None:
            probe = pool.submit(_probe, ctx, guesses)
            rings.update({band: job.result() for band, job in jobs.items()})
            periods = {band: 1 / rings[band]["vmid"]["frequency"] for band in CI_BANDS}
            periods[PROBE_BAND] = probe.result()
            chosen = channel_bands(periods)
            extra = [band for band in sorted(set(chosen)) if band not in rings]
            jobs = {band: pool.submit(ring_points, ctx, band, guesses) for band in extra}
            bands = sorted(set(CI_BANDS) | set(chosen))
        rings.update({band: job.result() for band, job in jobs.items()})
        cases = [{"band": band, "seed": seed} for band in bands for seed in seeds]
        jobs = [pool.submit(run_case, ctx, case, rings, libraries[case["seed"]]) for case in cases]
        done = []
        failed = []
        for case, job in zip(cases, jobs):
            try:
                done.append(job.result())
            except (DividerError, spice.SimulationError, ValueError) as error:
                case["error"] = str(error)
                failed.append(case)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return {"rings": rings, "cases": done, "failed": failed, "channel_bands": chosen}


def _probe(ctx, guesses):
    """Oscillator period at vmid of the probe band."""
    (_, frequency), = measurements.tuning(ctx, PROBE_BAND, [ctx.vdd / 2])
    return 1e-9 / frequency


def figures(result):
    """{(band, end, seed, edge): margin} of every case, and the least."""
    entries = {}
    for case in result["cases"]:
        for point, found in case["ends"].items():
            for edge, value in found["margins"].items():
                entries[(case["band"], point, case["seed"], edge)] = value
    return entries


def report(ctx, result, out=print):
    """The bench's table; returns the least margin and where it is."""
    rings = result["rings"]
    out(f"divider {ctx.name}: oscillator f in GHz at vlo, vmid, vhi; ring ph1 amplitude")
    for band, ring in sorted(rings.items()):
        cells = " ".join(f"{ring[point]['frequency'] / 1e9:7.3f}" for point in ("vlo", "vmid", "vhi"))
        out(f"  band {band:2d}: {cells}   ph1 {ring['vmid']['terms'][0][0]:.3f} V")
    if result["channel_bands"]:
        out(f"  bands of the 4.0 and 7.0 GHz channels from the search: "
            f"{result['channel_bands'][0]} and {result['channel_bands'][1]}")
    out("  band seed  trim  count A  2 f_ilfd / f_vco at vmid (trim 0, inj_en 0)")
    for case in result["cases"]:
        trimmed = case["trim"]
        out(f"  {case['band']:4d} {case['seed']:>4}  {trimmed['trim']:+4d}  {trimmed['count_a']:7d}  "
            f"{case['ratio']:.4f}   (codes tried {', '.join(f'{code:+d}' for code in trimmed['tried'])})")
    out("  band seed end  f_vco GHz  lower edge GHz (bracket)   upper edge GHz (bracket)   "
        "width %  centre/f  free/f  margin lower %  upper %")
    for case in result["cases"]:
        for point, found in case["ends"].items():
            frequency = found["frequency"]
            width = 100 * (found["upper"] - found["lower"]) / frequency
            brackets = []
            for edge in ("lower", "upper"):
                low, high = found[f"{edge}_bracket"]
                outer = "open" if high is None else f"{high / 1e9:.3f}"
                brackets.append(f"{found[edge] / 1e9:6.3f} ({low / 1e9:.3f}, {outer})")
            out(f"  {case['band']:4d} {case['seed']:>4} {point}  {frequency / 1e9:9.3f}  "
                f"{brackets[0]:25s}  {brackets[1]:25s}  {width:7.2f}  "
                f"{(found['upper'] + found['lower']) / 2 / frequency:8.4f}  "
                f"{found['free'] / frequency:6.4f}  "
                f"{found['margins']['lower']:14.1f}  {found['margins']['upper']:7.1f}")
    for case in result["failed"]:
        out(f"  band {case['band']} seed {case['seed']}: failed, {case['error']}")
    entries = figures(result)
    if not entries:
        raise DividerError("no case measured")
    where, least = least_margin(entries)
    band, point, seed, edge = where
    out(f"  least margin {least:.1f} % at band {band}, {point}, seed {seed}, {edge} edge")
    return least, where


# Sweep

NAMED_SEEDS = mismatch.SEEDS + mismatch.EXTRA_SEEDS


def sweep(corner, output, folder, workers=2, seeds=NAMED_SEEDS):
    """Every band and the given seeds at one corner into a text file."""
    ctx = spice.Context.local(corner, Path(folder).resolve())
    ctx.workers = workers
    result = measure(ctx, bands=list(range(32)), seeds=seeds)
    lines = [f"# Generated by benches/divider.py sweep {corner} (make divider-sweep); do not edit.",
             f"# Corner {corner}, schematic, every band, seeds {', '.join(seeds)}."]
    try:
        least, _ = report(ctx, result, out=lines.append)
        lines.append(f"lock_margin_pct {least:.2f}")
    except DividerError as error:
        lines.append(f"no figure: {error}")
    lines.append(f"# simulated {ctx.simulated_ns:.0f} ns, cpu {ctx.cpu_seconds:.0f} s")
    Path(output).write_text("\n".join(lines) + "\n")
    return 1 if result["failed"] else 0


@spice.answered
def main(argv):
    if len(argv) < 6 or argv[1] != "sweep":
        raise spice.InputError("usage: divider.py sweep CORNER OUTPUT FOLDER WORKERS [SEED ...]")
    corner, output, folder, workers = argv[2:6]
    spice.corner(corner)
    if not (workers.isdigit() and int(workers) > 0):
        raise spice.InputError(f"no worker count {workers!r}; give a whole number from 1")
    seeds = tuple(spice.choose("seed", seed, NAMED_SEEDS) for seed in argv[6:]) or NAMED_SEEDS
    spice.pdk_root()
    return sweep(corner, output, folder, int(workers), seeds)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
