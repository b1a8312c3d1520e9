"""ILFD locking range: the divider's staircase on the ring's waveform, the logic's trim and the model's range."""

import math
import sys

import numpy as np

import spice
from decks import DIVIDER_CLOCK, code_bits, control_points, number
from ilfd import ilfd_read_wave
from ring import (LONGEST_STEP, RETRY_STEP, kick, operating_guess, operating_options, operating_points,
                  ring_fixture, run_retried)

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges, frequency as mean_frequency  # noqa: E402
from model.pll import REFERENCE_HZ  # noqa: E402

# Divider's locking range
# The divider bench runs these decks at both span ends of several bands, each seed with
# its own mismatch, and the model bench runs them on the nominal ILFD at vdd/2.

# Logic's counts
# A calibration window counts cnt_tap (the ILFD's output divided by 2) over 32 reference
# cycles of 4 ns. The gate's phase against cnt_tap is not known, so the count is taken as
# the whole cnt_tap cycles in the gate, floor(128 ns * f_ilfd / 2).
WINDOW_CYCLES = 32
TAP_DIVIDE = 2
TRIM_BITS = 4


class DividerError(RuntimeError):
    pass


def count(f_ilfd, reference_hz=REFERENCE_HZ, window=WINDOW_CYCLES):
    """cnt_tap count the logic reads over one window from an ILFD at f_ilfd."""
    if not (isinstance(f_ilfd, (int, float)) and math.isfinite(f_ilfd) and f_ilfd > 0):
        raise ValueError(f"bad ILFD frequency {f_ilfd!r}")
    return math.floor(window / reference_hz * f_ilfd / TAP_DIVIDE + 1e-9)


def trim_search(count_at, count_a):
    """The sequencer's trim search: (trim, codes tried) from count_at(trim) and count A.

    Offset binary from 1000 (trim 0), a bit cleared when the count exceeds A. An end
    code (-8 or 7) is kept like any other, as the logic sends it to its locked-ILFD check.
    """
    code = 1 << (TRIM_BITS - 1)
    tried = []
    for step in range(TRIM_BITS - 1, -1, -1):
        tried.append(code - 8)
        result = code & ~(1 << step) if count_at(code - 8) > count_a else code
        if step:
            code = result | (1 << (step - 1))
    return result - 8, tried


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
CONTROL_NAMES = ("vlo", "vmid", "vhi")
DIVIDER_WAVE = "divider_wave.txt"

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
    result = {"free": 2 * rise_frequency(rises, settle, stop)}
    for span, start, stop, _ in spans[1:]:
        judged = LOCK_JUDGED if span in ("lock", "relock") else JUDGED
        result[span] = lock_verdict(rises, injection, start, stop, judged)[0]
    return result


def injection_phase(phase_time, phase_cycles, times):
    """Injection phase in cycles at the given times, from the piecewise-linear schedule."""
    return np.interp(times, phase_time, phase_cycles)


def rise_frequency(rises, start, stop, least=3):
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


# Decks

def oscillator_deck(ctx, band, points, attempt=0, guess=None, windows=OSC_WINDOWS):
    """The ring at each control point, its ph1, vbn and vbp written after OSC_SETTLE."""
    if len(windows) < len(points):
        raise ValueError(f"{len(points)} control points and {len(windows)} windows")
    lines = [ctx.preamble(f"divider oscillator band {band}").rstrip("\n")]
    lines += ring_fixture(ctx, band)
    lines.append(kick(ctx, band, "Ikick", "ph3", "ph0"))
    lines += [""] + operating_options(attempt, guess) + ["", ".control", "set wr_singlescale",
                                                                      "set wr_vecnames"]
    step = OSC_STEP * RETRY_STEP ** attempt
    for index, (vctrl, window) in enumerate(zip(points, windows)):
        lines += [f"alter vctrl = {number(vctrl)}",
                  f"tran {number(step / 2)} {number(OSC_SETTLE + window)} 0 {number(step)}",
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
             f"Cclock clock 0 {DIVIDER_CLOCK}"]
    lines += [f"Vband{bit} band{bit} 0 {levels[level]}" for bit, level in enumerate(code_bits(band, 5))]
    lines += [f"Vtrim{bit} trim{bit} 0 {levels[level]}"
              for bit, level in enumerate(code_bits(trim & 15, 4))]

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
    lines.append(kick(ctx, band, "Ikick", "xilfd.ring1n", "xilfd.ring1p"))

    # The step is capped as in the oscillator bench. Without the cap 9 of the 12 runs whose
    # step exceeded it (vlo of the lower bands) stopped with 'timestep too small' where trap
    # stepped across the buffer's CMOS edges, at ff_cold even at 13 ps. A retry after a
    # numerical abort runs Gear.
    steps = STEPS_PER_INJECTION if len(spans) == 1 else RANGE_STEPS_PER_INJECTION
    step = min(1 / (spans[0][3] * steps), LONGEST_STEP)
    method = "trap"
    if attempt:
        step *= RETRY_STEP ** (attempt - 1)
        method = "gear"
    lines += ["", f".option method={method}", ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12"]
    lines += run_control(spans, step)
    lines += ["let divider = v(outp) - v(outn)", "let cycles = v(phase)",
              f"wrdata {DIVIDER_WAVE} divider cycles", ".endc", ".end", ""]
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
             f"tran {number(step / 2)} {number(stop)} 0 {number(step)}",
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

def run_counted(ctx, name, make, simulated_ns=None):
    """One deck, run again after a numerical abort as the oscillator bench does; its figures.

    ngspice gives no CPU figure for an aborted run, so each failed attempt is counted at
    its wall time, which bounds the CPU of one thread. Without simulated_ns the run's
    length is the end of the last span it printed.
    """
    found, cpu, _ = run_retried(
        ctx, name, make, aborted=lambda run, seconds: ctx.count(f"{run} (aborted, wall)", 0.0, seconds))
    if simulated_ns is None:
        simulated_ns = 1e9 * max((value for key, value in found.items() if key.startswith("span_")),
                                 default=0.0)
    ctx.count(name, simulated_ns, cpu)
    return found


def read_wave(path, names):
    columns = ilfd_read_wave(path)
    missing = [name for name in ("time",) + tuple(names) if name not in columns]
    if missing:
        raise DividerError(f"{path}: no {', '.join(missing)}")
    return {name: np.asarray(columns[name]) for name in ("time",) + tuple(names)}


def ring_points(ctx, band, guesses, points=CONTROL_NAMES, prefix="divider"):
    """{point name: ring figures} of a band at the named control points (vlo, vmid, vhi).

    Each point keeps its own window of OSC_WINDOWS, so a point gives the same figures
    whichever others run with it.
    """
    if not points or any(point not in CONTROL_NAMES for point in points):
        raise ValueError(f"control points {points!r}, not from {CONTROL_NAMES}")
    levels = dict(zip(CONTROL_NAMES, control_points(ctx.vdd)))
    windows = dict(zip(CONTROL_NAMES, OSC_WINDOWS))
    controls = {point: levels[point] for point in points}
    spans = [windows[point] for point in points]
    name = f"{prefix}_osc_{band}"
    guess = guesses(band)
    simulated = sum(OSC_SETTLE + window for window in spans) * 1e9
    run_counted(ctx, name, lambda attempt: oscillator_deck(ctx, band, list(controls.values()), attempt,
                                                           guess, spans), simulated)
    found = {}
    for index, point in enumerate(controls):
        wave = read_wave(ctx.folder / name / f"osc_{index}.txt", ("ring", "bias_n", "bias_p"))
        window = wave["time"] >= OSC_SETTLE
        figures = harmonics(wave["time"], wave["ring"], OSC_SETTLE, OSC_SETTLE + spans[index])
        figures.update(vctrl=controls[point], vbn=float(wave["bias_n"][window].mean()),
                       vbp=float(wave["bias_p"][window].mean()))
        found[point] = figures
    return found


def divider_run_name(prefix, case, point, trim, free_only):
    tag = f"{case['band']}_{case['seed']}_{point}_{'m' if trim < 0 else 'p'}{abs(trim)}"
    return f"{prefix}_{tag}" if free_only else f"{prefix}_{tag}_range"


def divider_run(ctx, case, point, ring, trim, library, free_only=False, prefix="divider"):
    """One divider run; its free frequency and, unless free_only, the lock of each span."""
    spans = schedule(ring["frequency"], free_only)
    name = divider_run_name(prefix, case, point, trim, free_only)
    found = run_counted(ctx, name, lambda attempt: divider_deck(ctx, case, ring, trim, spans, library,
                                                                attempt))
    ran = run_spans(found, spans)
    result = analyse(read_wave(ctx.folder / name / DIVIDER_WAVE, ("divider", "cycles")), ran)
    result["run"] = name
    return result


def locking_range(ctx, case, point, ring, trim, library, prefix="divider"):
    """Lock at the oscillator's frequency and the staircase's edges at one control point."""
    result = divider_run(ctx, case, point, ring, trim, library, prefix=prefix)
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


def trim_case(ctx, case, ring, library, prefix="divider"):
    """The trim the logic picks at vmid, and the free-running frequencies it read."""
    middle = ring["vmid"]
    count_a = count(middle["frequency"] / 2)
    measured = {}

    def measure(trim):
        if trim not in measured:
            measured[trim] = divider_run(ctx, case, "vmid", middle, trim, library,
                                         free_only=True, prefix=prefix)["free"] / 2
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


# The model's locking range
# The nominal ILFD, with no mismatch drawn, on the 7 GHz channel's band at vdd/2. The
# logic holds vctrl there while it counts, trims and checks the ILFD, and the ratio and
# trim step are measured there too. The channel itself sits within 0.02 V of vdd/2 on
# that band at every corner. The trim is the one the logic's search sets at vdd/2, found
# as the divider bench finds it.
NOMINAL_ILFD = {"text": "", "name": "ilfd"}
RANGE_PREFIX = "model_ilfd"


def range_fractions(found):
    """(lower, upper) edge of a staircase run as fractions of its free-running frequency."""
    free, lower, upper = found["free"], found["lower"], found["upper"]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in (free, lower, upper)):
        raise DividerError(f"free {free!r}, edges {lower!r} and {upper!r}")
    if not lower < free < upper:
        raise DividerError(f"the free-running {free / 1e9:.4f} GHz lies outside the edges "
                           f"{lower / 1e9:.4f} and {upper / 1e9:.4f} GHz")
    return 1 - lower / free, upper / free - 1


def ilfd_lock_range(ctx, band):
    """The nominal ILFD's locking range on band at vdd/2, at the trim the logic sets there."""
    operating = operating_points(ctx, [band], RANGE_PREFIX)
    ring = ring_points(ctx, band, lambda code: operating_guess(operating, code), ("vmid",),
                       RANGE_PREFIX)
    case = {"band": band, "seed": "nominal"}
    trimmed = trim_case(ctx, case, ring, NOMINAL_ILFD, RANGE_PREFIX)
    found = locking_range(ctx, case, "vmid", ring["vmid"], trimmed["trim"], NOMINAL_ILFD,
                          RANGE_PREFIX)
    found["lower_fraction"], found["upper_fraction"] = range_fractions(found)
    found.update(band=band, trim=trimmed["trim"], frequency=ring["vmid"]["frequency"],
                 ring_run=f"{RANGE_PREFIX}_osc_{band}",
                 trim_runs=[divider_run_name(RANGE_PREFIX, case, "vmid", trim, True)
                            for trim in sorted(trimmed["free"])])
    return found
