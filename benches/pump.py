"""Pump bench: up/down mismatch, and the locked ripple and its spur, beside the currents and leakage."""

import math
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mismatch as mismatch_draw
from band_search import period_bound, select_band
from decks import code_levels, control_points
from detector import overlap_width
from loop_filter import TOP, top_filter
from model import measure
from model.pll import REFERENCE_HZ
from pump_currents import REPLICA_BIAS_LOAD, pump_currents, pump_deck, pump_state
from ring import KVCO_STEP, tuning


# With both switches on neither drains the dummy node, so the buffer holds it. At
# slow_cold Newton found no operating point with the buffer fighting an ideal hold,
# though a transient into the same state settles.
RELEASE_DUMMY = "alter rhold = 1e12\n"


def mismatch(ctx, icp=2, seeds=mismatch_draw.SEEDS):
    """Net current with both switches on, as a share of the up current, at vdd/2, for the
    nominal pump and for each mismatch seed drawn on the pump and its amplifiers.

    Returns the nominal share, the share of each seed and, from two seeds on, their mean
    and sigma, all in percent. A positive share pushes vctrl up.
    """
    seeds = list(seeds)
    with open(ctx.netlist) as handle:
        pump = mismatch_draw.subcircuit_text(handle.read(), "cp")

    jobs = []
    for seed in [None] + seeds:
        name = "cp_nominal" if seed is None else f"cp_{seed}"
        text = (mismatch_draw.with_mismatch(pump, seed, name) if seed is not None else
                re.sub(r"^\.subckt\s+cp\b", f".subckt {name}", pump, flags=re.IGNORECASE))
        text = re.sub(r"^\.ends\b.*$", ".ends", text, flags=re.IGNORECASE | re.MULTILINE)
        deck = (pump_deck(ctx, f"pump mismatch, {name}", icp, pump=name, hold_dummy=True)
                + text + "\n.control\n"
                + pump_state("up", ctx.vdd) + "op\nlet pump_up = i(vctrl)\nprint pump_up\n"
                + pump_state("both", ctx.vdd) + RELEASE_DUMMY
                + "op\nlet pump_net = i(vctrl)\nprint pump_net\n"
                + ".endc\n.end\n")
        jobs.append((deck, f"pump_mismatch_icp{icp}_{name}", 0.0))
    results = ctx.run_many(jobs)

    shares = []
    for result, (_, name, _) in zip(results, jobs):
        missing = [key for key in ("pump_up", "pump_net") if key not in result]
        if missing:
            raise RuntimeError(f"pump mismatch: no {', '.join(missing)} from {name}")
        if result["pump_up"] <= 0:
            raise RuntimeError(f"pump mismatch: up current {result['pump_up']:.3g} A from {name}")
        shares.append(100 * result["pump_net"] / result["pump_up"])
    found = {"corner": ctx.name, "icp": icp, "seeds": seeds, "nominal_pct": shares[0],
             "mismatch_pct": shares[1:]}
    if len(seeds) >= 2:
        found["mean_pct"] = statistics.fmean(shares[1:])
        found["sigma_pct"] = statistics.stdev(shares[1:])
    return found


def static_phase_error(share_pct, overlap_s, leakage_a, up_a, period=1 / REFERENCE_HZ):
    """Lead (s) at which a pump with up/down mismatch share_pct (net over up, both on for
    overlap_s each cycle) and leakage_a into vctrl puts no net charge on the filter.

    Positive when ref leads fdiv, so that up stays on longer.
    """
    if not (up_a > 0 and overlap_s > 0):
        raise ValueError(f"up current {up_a!r} A and overlap {overlap_s!r} s must be positive")
    return -(share_pct / 100) * overlap_s - leakage_a * period / up_a


def spur_dbc(ripple_v, kvco_hz_per_v, reference_hz=REFERENCE_HZ):
    """Reference sideband, narrowband FM: 20 log10(Kvco * A / (2 * fref)) for a ripple
    of amplitude A at fref."""
    if not (ripple_v > 0 and kvco_hz_per_v > 0 and reference_hz > 0):
        raise ValueError(f"ripple {ripple_v!r} V, Kvco {kvco_hz_per_v!r} Hz/V, "
                         f"reference {reference_hz!r} Hz must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


# Locked runs
# fdiv rises at FIRST_EDGE + k / fref and ref lead earlier. The detector is released a
# quarter cycle before the earlier of the first edges, while both inputs are low.
FIRST_EDGE = 2e-9
INPUT_EDGE = 20e-12
SOURCE_OHMS = 200
LARGEST_LEAD = 900e-12

# Cycles are counted from a quarter period before each fdiv edge, so the run ends a little
# after the last of them, away from every edge.
STOP_MARGIN = 50e-12

# Step bound of the locked runs, set by a Verilog-A element from the known edge times
# The pump's pulse needs 1 ps: under a plain 4 ps limit the fundamental of the ripple read
# 16 % low and the net charge 21 % low against a 1 ps run at tt. With these windows the
# drift and the fundamental came within 0.1 % of 1 ps runs at tt and ff_cold, for about
# a seventh of the CPU.
EDGE_STEP = 1e-12
FINE_STEP = 2.5e-12
COARSE_STEP = 100e-12
WINDOW_OPEN = 60e-12
PULSE_SPAN = 300e-12
FALL_SPAN = 150e-12
ENABLE_SPAN = 300e-12

STEP_MODEL = """\
`include "disciplines.vams"

// Largest time step of a locked pump run: edge_step from open before the earlier rising
// edge through the pump's pulse, fine_step through the falling edges and the enable,
// coarse_step between them.
module pump_step(anchor);
  inout anchor;
  electrical anchor;

  parameter real edge_step = 1e-12;
  parameter real fine_step = 2.5e-12;
  parameter real coarse_step = 100e-12;
  parameter real first = 2e-9;
  parameter real period = 4e-9;
  parameter real open = 60e-12;
  parameter real rise_span = 400e-12;
  parameter real fall_span = 250e-12;
  parameter real enable_time = 1e-9;
  parameter real enable_span = 300e-12;

  real since, bound;

  analog begin
    since = $abstime - first + open - period * floor(($abstime - first + open) / period);
    bound = coarse_step;
    if (since > period / 2 && since < period / 2 + fall_span)
      bound = fine_step;
    if ($abstime > enable_time - open && $abstime < enable_time + enable_span)
      bound = fine_step;
    if (since < rise_span)
      bound = edge_step;
    $bound_step(bound);
    I(anchor) <+ 0;
  end
endmodule
"""

# Search for the zero-charge lead
# Short runs first measure the drift on either side of zero lead; a pair that does not
# bracket zero is extended along its secant, one run at a time, and runs at the crossing
# follow until one drifts by less than LEAD_TOLERANCE's worth. The drift bends where ref
# and fdiv meet, and at tt the crossing of the first pair alone sat 0.15 ps off.
SEARCH_LEADS = (-8e-12, 8e-12)
SEARCH_CYCLES = 2
SEARCH_RUNS = 6
LARGEST_SEARCH_STEP = 250e-12
LEAD_TOLERANCE = 0.25e-12

# The drift's slope against the lead must be Icp / (C1 + C2) within this share
SLOPE_AGREEMENT = 0.3

# Ripple run: the first cycles after the release settle, and the fundamental of each of
# the last ones must agree with their mean within STEADY_AGREEMENT
RIPPLE_CYCLES = 6
MEASURED_CYCLES = 3
STEADY_AGREEMENT = 0.02
HARMONICS = 10
SAMPLES_PER_CYCLE = 16384


class PumpError(RuntimeError):
    pass


def _number(value):
    return f"{value:.9g}"


def _clock_pwl(rises, edge, period):
    points = ["0 0"]
    for time in rises:
        start = time - edge / 2
        points.append(f"{_number(start)} 0 {_number(start + edge)} {{vdd}} "
                      f"{_number(start + period / 2)} {{vdd}} {_number(start + period / 2 + edge)} 0")
    return " ".join(points)


def step_model(folder):
    """Compile the locked runs' step element into folder; returns the OSDI file."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise PumpError("openvaf is not on the PATH; the locked runs need their step element")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "pump_step.va"
    source.write_text(STEP_MODEL)
    target = folder / "pump_step.osdi"
    done = subprocess.run([compiler, source.name, "-o", target.name], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise PumpError(f"openvaf failed on {source}: {done.stdout}{done.stderr}")
    return target


def locked_times(lead, cycles):
    """Rising edges of ref and fdiv, the detector's release and the run's end, in seconds."""
    if not (math.isfinite(lead) and abs(lead) < LARGEST_LEAD):
        raise ValueError(f"lead {lead!r} s is not a small phase offset")
    if not (isinstance(cycles, int) and cycles >= 2):
        raise ValueError(f"need at least two cycles, got {cycles!r}")
    period = 1 / REFERENCE_HZ
    fdiv = [FIRST_EDGE + period * k for k in range(cycles)]
    ref = [time - lead for time in fdiv]
    return {"ref": ref, "fdiv": fdiv, "enable": min(ref[0], fdiv[0]) - period / 4,
            "stop": fdiv[-1] + 3 * period / 4 + STOP_MARGIN}


def _step_lines(times, lead):
    """The step element's instance and its model, and the breakpoints that open each window.

    A step cut by the bound at its own end is rejected and redone, so each window opens on
    a breakpoint, with a first one a fifth of the coarse step earlier so that the step is
    small again when the window opens.
    """
    period = 1 / REFERENCE_HZ
    first = min(times["ref"][0], times["fdiv"][0])
    spans = {"rise_span": WINDOW_OPEN + abs(lead) + PULSE_SPAN,
             "fall_span": WINDOW_OPEN + abs(lead) + FALL_SPAN}
    parameters = dict(edge_step=EDGE_STEP, fine_step=FINE_STEP, coarse_step=COARSE_STEP,
                      first=first, period=period, open=WINDOW_OPEN, enable_time=times["enable"],
                      enable_span=ENABLE_SPAN, **spans)
    opens = [times["enable"] - WINDOW_OPEN]
    for cycle in range(len(times["fdiv"])):
        edge = first + cycle * period
        opens += [edge - WINDOW_OPEN, edge + period / 2 - WINDOW_OPEN]
    marks = sorted(time for start in opens for time in (start - COARSE_STEP / 5, start)
                   if 0 < time < times["stop"])
    points = [f"{_number(time)} {index % 2}m" for index, time in enumerate(marks)]
    lines = ["Nstep step_anchor pump_step",
             ".model pump_step pump_step " + " ".join(f"{key}={_number(value)}"
                                                      for key, value in parameters.items()),
             "Rstep step_anchor 0 1k",
             "Vmarks step_marks 0 PWL(0 0"]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    lines[-1] += ")"
    return lines + ["Rmarks step_marks 0 1k"]


def locked_deck(ctx, lead, vctrl, icp, cycles, filter_values, model):
    """Detector, pump and filter with ref leading fdiv by lead (s), vctrl and C1 started
    at vctrl. Writes locked.txt: vctrl, C1's node, up and dn."""
    times = locked_times(lead, cycles)
    period = 1 / REFERENCE_HZ
    icp0, icp1 = code_levels(icp, ctx.vdd)
    r1, c1, c2 = filter_values
    release = times["enable"]
    lines = [
        ctx.preamble(f"pump locked run, lead {lead * 1e12:.3f} ps, icp {icp}").rstrip("\n"),
        "Vdd vdd 0 {vdd}",
        f"Vref ref_source 0 PWL({_clock_pwl(times['ref'], INPUT_EDGE, period)})",
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Vfdiv fdiv_source 0 PWL({_clock_pwl(times['fdiv'], INPUT_EDGE, period)})",
        f"Rfdiv fdiv_source fdiv {SOURCE_OHMS}",
        f"Ven en_source 0 PWL(0 0 {_number(release - INPUT_EDGE / 2)} 0 "
        f"{_number(release + INPUT_EDGE / 2)} {{vdd}})",
        f"Ren en_source pfd_en {SOURCE_OHMS}",
        "Xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd",
        "Xbias vdd icp_ref iamp iamp_rep vdd 0 bias",
        REPLICA_BIAS_LOAD,
        f"Vicp0 icp0 0 {_number(icp0)}",
        f"Vicp1 icp1 0 {_number(icp1)}",
        "Xcp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd 0 cp",
        "Vpreset preset 0 0",
        f"Xlf vctrl vbuf preset vdd 0 lf r1={_number(r1)} c1={_number(c1)} c2={_number(c2)}",
        f".ic v(vctrl)={_number(vctrl)} v(xlf.vc1)={_number(vctrl)}",
        *_step_lines(times, lead),
        "",
        "* The detector's latches give more than one operating point with both inputs",
        "* low; at -40 C Newton wanders between them unless every node has a 1 Tohm shunt",
        "* A charge tolerance of 1e-16 C keeps the step from doubling past 16 ps while up",
        "* and dn still move after the reset pulse; with 0.30 fF of wire at ss_hot the",
        "* default let Newton fail on ref there. A reltol of 1e-4 lost the -40 C operating point.",
        ".option method=trap rshunt=1e12 chgtol=1e-16",
        ".control",
        f"pre_osdi {model}",
        f"tran {_number(EDGE_STEP)} {_number(times['stop'])} 0 {_number(COARSE_STEP)}",
        "wrdata locked.txt v(vctrl) v(xlf.vc1) v(up) v(dn)",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


LOCKED_VECTORS = ("vctrl", "vc1", "up", "down")


def read_locked(path):
    """Time and the vectors of a locked run's locked.txt, checked."""
    path = Path(path)
    if not path.exists():
        raise PumpError(f"{path}: missing")
    try:
        data = measure.read_wrdata(path, LOCKED_VECTORS)
    except measure.MeasurementError as error:
        raise PumpError(str(error)) from error
    time = data["vctrl"][0]
    for name in LOCKED_VECTORS[1:]:
        if not np.array_equal(data[name][0], time):
            raise PumpError(f"{path}: {name} has a time scale of its own")
    return {"time": time, **{name: data[name][1] for name in LOCKED_VECTORS}}


def cycle_drifts(time, vctrl, vc1, start, cycles, c1_share, period=1 / REFERENCE_HZ):
    """Drift of the filter's charge over each whole cycle from start, as volts on C1 + C2.

    c1_share is C1 / (C1 + C2). The charge on both capacitors is counted, so a cycle's
    drift is its net charge even while the ripple still settles.
    """
    if not (0 < c1_share < 1):
        raise ValueError(f"C1 share {c1_share!r} must lie between 0 and 1")
    bounds = start + period * np.arange(cycles + 1)
    if not (cycles >= 1 and bounds[0] >= time[0] and bounds[-1] <= time[-1]):
        raise PumpError(f"{cycles} cycles from {start * 1e9:.3f} ns do not fit in the run "
                        f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    charge = c1_share * np.interp(bounds, time, vc1) + (1 - c1_share) * np.interp(bounds, time, vctrl)
    return np.diff(charge)


def harmonics(time, value, start, cycles, drift, count=HARMONICS, period=1 / REFERENCE_HZ,
              samples=SAMPLES_PER_CYCLE):
    """Complex amplitudes c_k, k = 1..count, of value(t) = mean + drift (t - start) / period
    + sum Re(c_k exp(j k w (t - start))) over whole cycles from start.

    The waveform is read as straight between its time points and resampled evenly.
    """
    stop = start + cycles * period
    if not (cycles >= 1 and start >= time[0] and stop <= time[-1]):
        raise PumpError(f"{cycles} cycles from {start * 1e9:.3f} ns do not fit in the run")
    if not 1 <= count < samples // 2:
        raise ValueError(f"{count} harmonics from {samples} samples a cycle")
    grid = start + period * np.arange(cycles * samples) / samples
    level = np.interp(grid, time, value) - drift * (grid - start) / period
    spectrum = np.fft.rfft(level) * 2 / level.size
    return spectrum[cycles * np.arange(1, count + 1)]


def sidebands(amplitudes, kvco, lines=1, reference_hz=REFERENCE_HZ, samples=4096):
    """Lines -lines..+lines of the carrier in dBc, {m: dBc}, for control ripple harmonics
    c_k (complex, volts) on an oscillator of gain kvco (Hz/V).

    The ripple's phase modulation, sum Re(kvco c_k exp(j k w t) / (j k fref)), is taken
    whole, so every harmonic and their products count, and the two sides of the carrier
    may differ.
    """
    amplitudes = np.asarray(amplitudes, dtype=complex)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise ValueError(f"bad ripple harmonics {amplitudes!r}")
    if not (kvco > 0 and math.isfinite(kvco)):
        raise ValueError(f"Kvco {kvco!r} Hz/V must be positive")
    if not 1 <= lines < samples // 4:
        raise ValueError(f"{lines} lines from {samples} samples")
    phase_grid = 2 * math.pi * np.arange(samples) / samples
    order = np.arange(1, amplitudes.size + 1)
    deviation = kvco * amplitudes / (1j * order * reference_hz)
    phase = np.real(deviation[:, None] * np.exp(1j * order[:, None] * phase_grid[None, :])).sum(axis=0)
    spectrum = np.fft.fft(np.exp(1j * phase)) / samples
    carrier = abs(spectrum[0])
    return {line: 20 * math.log10(max(abs(spectrum[line % samples]), 1e-300) / carrier)
            for line in range(-lines, lines + 1) if line != 0}


def worse_sideband(found):
    """The higher of the first lower and upper sidebands, and which it was."""
    if -1 not in found or 1 not in found:
        raise ValueError("need the first sideband on both sides")
    side = max((-1, 1), key=lambda line: found[line])
    return found[side], "upper" if side > 0 else "lower"


def zero_crossing(points):
    """The lead where the drift crosses zero, by straight lines between adjacent leads.

    points are (lead, drift) pairs in any order. The crossing nearest the lead of least
    drift is taken; without one, ValueError.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise ValueError("need two leads at least")
    leads = [lead for lead, _ in ordered]
    if len(set(leads)) != len(leads):
        raise ValueError(f"a lead appears twice: {leads}")
    found = []
    for (left, low), (right, high) in zip(ordered, ordered[1:]):
        if low == 0:
            found.append(left)
        elif low * high < 0:
            found.append(left - low * (right - left) / (high - low))
    if ordered[-1][1] == 0:
        found.append(ordered[-1][0])
    if not found:
        raise ValueError("the drift does not change sign over the leads")
    closest = min(ordered, key=lambda point: abs(point[1]))[0]
    return min(found, key=lambda lead: abs(lead - closest))


def secant_lead(points, largest_step=LARGEST_SEARCH_STEP):
    """The next lead to try when points do not bracket zero drift: along the secant of the
    two leads of least drift, at most largest_step beyond the nearer of them."""
    nearest = sorted(points, key=lambda point: abs(point[1]))[:2]
    if len(nearest) < 2:
        raise ValueError("need two leads at least")
    (lead_a, drift_a), (lead_b, drift_b) = nearest
    if drift_a == drift_b:
        raise ValueError("the drift does not change with the lead")
    target = lead_a - drift_a * (lead_b - lead_a) / (drift_b - drift_a)
    step = max(-largest_step, min(largest_step, target - lead_a))
    return lead_a + step


# Runs

def locked_run(ctx, lead, vctrl, icp, cycles, filter_values, model, name):
    """One locked run; returns its waveforms and the drift of each cycle after the first."""
    times = locked_times(lead, cycles)
    ctx.run(locked_deck(ctx, lead, vctrl, icp, cycles, filter_values, model), name,
            simulated_ns=times["stop"] * 1e9)
    data = read_locked(ctx.folder / name / "locked.txt")
    check_steps(data, ctx.vdd / 2, cycles, name)
    _, c1, c2 = filter_values
    period = 1 / REFERENCE_HZ
    start = times["fdiv"][1] - period / 4
    data["start"] = start
    data["drifts"] = cycle_drifts(data["time"], data["vctrl"], data["vc1"], start, cycles - 1,
                                  c1 / (c1 + c2))
    return data


def check_steps(data, threshold, cycles, name):
    """Every edge of up and dn crossed at the edge step; PumpError names the first that was not."""
    for vector in ("up", "down"):
        for rising in (True, False):
            found = measure.edges(data["time"], data[vector], threshold, rising=rising)
            if found.size != cycles:
                raise PumpError(f"{name}: {found.size} {'rising' if rising else 'falling'} edges "
                                f"of {vector}, not {cycles}")
            # wrdata keeps nine digits of time, a few parts in a million of this step
            wide = np.nonzero(measure.steps_spanning(data["time"], found) > EDGE_STEP * 1.01)[0]
            if wide.size:
                raise PumpError(f"{name}: {vector} crossed {threshold:.3f} V at "
                                f"{found[wide[0]] * 1e9:.4f} ns across a step above {EDGE_STEP * 1e12:.1f} ps")


def zero_charge_lead(ctx, vctrl, icp, up_current, filter_values, model):
    """Lead (s) at which the net charge a cycle is zero, from short runs at vctrl.

    Returns the lead and the (lead, drift) points measured. The drift's slope against the
    lead must match the up current on C1 + C2, which catches swapped or dead pump outputs.
    """
    _, c1, c2 = filter_values
    cscale = float(ctx.corner.get("params", {}).get("cscale", 1.0))
    expected = up_current / ((c1 + c2) * cscale)
    points = []

    def measure_at(lead):
        name = f"pump_search_icp{icp}_{len(points)}"
        data = locked_run(ctx, lead, vctrl, icp, SEARCH_CYCLES, filter_values, model, name)
        points.append((lead, float(np.mean(data["drifts"]))))

    for lead in SEARCH_LEADS:
        measure_at(lead)
    (lead_a, drift_a), (lead_b, drift_b) = points
    slope = (drift_b - drift_a) / (lead_b - lead_a)
    if abs(slope / expected - 1) > SLOPE_AGREEMENT:
        raise PumpError(f"icp {icp}: the drift moves {slope * 1e-6:.4g} uV a cycle a ps of lead, "
                        f"against {expected * 1e-6:.4g} from the up current on C1 + C2")
    while True:
        try:
            lead = zero_crossing(points)
        except ValueError:
            lead = None
        if min(abs(drift) for _, drift in points) <= LEAD_TOLERANCE * slope:
            return (lead if lead is not None else secant_lead(points)), points
        if len(points) >= SEARCH_RUNS:
            if lead is not None:
                return lead, points
            raise PumpError(f"icp {icp}: no zero drift between leads "
                            f"{min(points)[0] * 1e12:.1f} and {max(points)[0] * 1e12:.1f} ps "
                            f"after {len(points)} runs")
        if lead is None:
            try:
                lead = secant_lead(points)
            except ValueError as error:
                raise PumpError(f"icp {icp}: {error}") from None
        if abs(lead) >= LARGEST_LEAD:
            raise PumpError(f"icp {icp}: zero drift lies beyond {LARGEST_LEAD * 1e12:.0f} ps of lead")
        measure_at(lead)


def ripple(ctx, vctrl, icp, up_current, filter_values, model):
    """Zero-charge lead, then the steady ripple there, its harmonics and the drift left."""
    lead, points = zero_charge_lead(ctx, vctrl, icp, up_current, filter_values, model)
    name = f"pump_ripple_icp{icp}"
    data = locked_run(ctx, lead, vctrl, icp, RIPPLE_CYCLES, filter_values, model, name)
    period = 1 / REFERENCE_HZ
    measured = data["drifts"][-MEASURED_CYCLES:]
    start = data["start"] + period * (RIPPLE_CYCLES - 1 - MEASURED_CYCLES)
    drift = float(np.mean(measured))
    found = harmonics(data["time"], data["vctrl"], start, MEASURED_CYCLES, drift)
    each = [abs(harmonics(data["time"], data["vctrl"], start + period * cycle, 1,
                          float(measured[cycle]), count=1)[0])
            for cycle in range(MEASURED_CYCLES)]
    check_steady(each, name)
    window = (data["time"] >= start) & (data["time"] <= start + MEASURED_CYCLES * period)
    level = data["vctrl"][window] - drift * (data["time"][window] - start) / period
    return {"icp": icp, "lead": lead, "points": points, "drift": drift, "harmonics": found,
            "each_cycle": each, "peak_to_peak": float(level.max() - level.min()),
            "overlap": overlap(ctx, data, start), "run": name}


def check_steady(values, name, agreement=STEADY_AGREEMENT):
    """PumpError unless every value lies within agreement of their mean."""
    values = np.asarray(values, dtype=float)
    mean = float(np.mean(values))
    if not (mean > 0 and np.all(np.abs(values - mean) <= agreement * mean)):
        raise PumpError(f"{name}: the fundamental is not steady over the measured cycles: "
                        + ", ".join(f"{value * 1e6:.3f}" for value in values) + " uV")


def overlap(ctx, data, start):
    """Mean time that up and dn are both on, over the measured cycles."""
    period = 1 / REFERENCE_HZ
    widths = [overlap_width(data["time"], data["up"], data["down"], ctx.vdd / 2,
                            start + cycle * period, start + (cycle + 1) * period)
              for cycle in range(MEASURED_CYCLES)]
    return float(np.mean(widths))


# Oscillator gain at the channel

CHANNEL_HZ = 7.0e9

# Kvco / f near 7 GHz is 2.5 to 2.8 /V at every corner (oscillator bench), so the two
# points around this guess bracket the channel whenever the searched band is the nearest.
GUESS_KVCO_PER_V = 2.7


def channel_point(points, channel_hz=CHANNEL_HZ):
    """vctrl of the channel and Kvco (Hz/V) from two (vctrl, f in Hz) points, by the line
    through them."""
    if len(points) != 2:
        raise ValueError(f"need two points, got {len(points)}")
    (v_low, f_low), (v_high, f_high) = sorted(points)
    if not (v_high > v_low and f_low > 0 and f_high > 0):
        raise ValueError(f"bad tuning points {points!r}")
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise ValueError(f"f falls with vctrl: {points!r}")
    return v_low + (channel_hz - f_low) / kvco, kvco


def oscillator_gain(ctx):
    """The band the search picks for 7.0 GHz, the vctrl there and Kvco from two points around it."""
    band, searched = select_band(ctx, CHANNEL_HZ / 1e9)
    middle = ctx.vdd / 2
    centre = middle + (CHANNEL_HZ / 1e9 / searched[band] - 1) / GUESS_KVCO_PER_V
    for attempt in range(2):
        controls = [centre - KVCO_STEP, centre + KVCO_STEP]
        slowest = period_bound(searched[band], controls[0], middle)
        points = [(vctrl, frequency * 1e9) for vctrl, frequency in tuning(ctx, band, controls, slowest)]
        vctrl, kvco = channel_point(points)
        if controls[0] - KVCO_STEP / 2 <= vctrl <= controls[1] + KVCO_STEP / 2:
            break
        centre = vctrl
    else:
        raise PumpError(f"band {band}: 7.0 GHz at {vctrl:.4f} V, outside the two points "
                        f"{controls[0]:.4f} and {controls[1]:.4f} V again")
    low, _, high = control_points(ctx.vdd)
    if not low <= vctrl <= high:
        raise PumpError(f"band {band}: 7.0 GHz at {vctrl:.4f} V, outside the pump's range")
    return {"band": band, "searched": searched, "points": points, "vctrl": vctrl, "kvco": kvco}


# Whole bench

OPERATING_ICP = 2
LOWEST_ICP = 0
BRANCHES = 2


def _static(ctx):
    return {"currents": {icp: pump_currents(ctx, icp) for icp in (OPERATING_ICP, LOWEST_ICP)},
            "mismatch": mismatch(ctx, OPERATING_ICP)}


def run(ctx):
    """Every figure of the pump bench at ctx's corner; prints the tables, returns the figures."""
    # Two branches of one run at a time each: the oscillator beside the static pump
    # measurements, then the two icp codes side by side.
    ctx.workers = 1
    drawn = top_filter(TOP.read_text())
    filter_values = (drawn["r1"], drawn["c1"], drawn["c2"])
    model = step_model(ctx.folder / "pump_step")
    with ThreadPoolExecutor(BRANCHES) as pool:
        oscillator_job = pool.submit(oscillator_gain, ctx)
        static_job = pool.submit(_static, ctx)
        oscillator = oscillator_job.result()
        static = static_job.result()
        vctrl = oscillator["vctrl"]
        jobs = {icp: pool.submit(ripple, ctx, vctrl, icp, static["currents"][icp]["up_ua"][1] * 1e-6,
                                 filter_values, model)
                for icp in (OPERATING_ICP, LOWEST_ICP)}
        ripples = {OPERATING_ICP: jobs[OPERATING_ICP].result()}
        # The lowest code has no row, so a lead it cannot reach is printed, not raised
        try:
            ripples[LOWEST_ICP] = jobs[LOWEST_ICP].result()
        except PumpError as error:
            ripples[LOWEST_ICP] = str(error)

    kvco = oscillator["kvco"]
    spurs = {icp: sidebands(found["harmonics"], kvco) for icp, found in ripples.items()
             if not isinstance(found, str)}
    report(ctx, oscillator, static, ripples, spurs, filter_values)

    operating = static["currents"][OPERATING_ICP]
    errors = phase_errors(static, ripples[OPERATING_ICP]["overlap"])
    figures = {"ref_spur_dbc": worse_sideband(spurs[OPERATING_ICP])[0]}
    if LOWEST_ICP in spurs:
        figures["ref_spur_icp0_dbc"] = worse_sideband(spurs[LOWEST_ICP])[0]
    figures.update({"locked_lead_ps": ripples[OPERATING_ICP]["lead"] * 1e12,
                    "kvco_ghz_per_v": kvco / 1e9,
                    "leakage_na": operating["leak_worst_na"],
                    "mismatch_pct": static["mismatch"]["nominal_pct"],
                    "static_phase_error_ps": measure.worst_magnitude(list(errors.values())) * 1e12})
    return figures


def phase_errors(static, overlap_s):
    """Static phase error (s) that each mismatch case implies with the worst leakage, at icp 2."""
    operating = static["currents"][OPERATING_ICP]
    up = operating["up_ua"][1] * 1e-6
    leakage = operating["leak_worst_na"] * 1e-9
    cases = {"nominal": static["mismatch"]["nominal_pct"]}
    cases.update(zip(static["mismatch"]["seeds"], static["mismatch"]["mismatch_pct"]))
    return {case: static_phase_error(share, overlap_s, leakage, up) for case, share in cases.items()}


def report(ctx, oscillator, static, ripples, spurs, filter_values):
    band = oscillator["band"]
    print(f"pump {ctx.name}: detector, pump and filter (R1 {filter_values[0]:.0f} ohm, "
          f"C1 {filter_values[1] * 1e12:.0f} pF, C2 {filter_values[2] * 1e12:.1f} pF before scaling) "
          f"at the zero-charge lead, vctrl of 7.0 GHz")
    print("  band search: " + ", ".join(f"band {candidate} {value:.3f} GHz"
                                        for candidate, value in sorted(oscillator["searched"].items()))
          + " at vdd/2")
    print(f"  band {band}: " + ", ".join(f"{vctrl:.4f} V {frequency / 1e9:.4f} GHz"
                                         for vctrl, frequency in oscillator["points"])
          + f"; 7.0 GHz at {oscillator['vctrl']:.4f} V, Kvco {oscillator['kvco'] / 1e9:.2f} GHz/V")

    for icp, found in ripples.items():
        if isinstance(found, str):
            print(f"  icp {icp}: no ripple run, {found}")
            continue
        print(f"  icp {icp}: drift a cycle against lead: " + ", ".join(
            f"{lead * 1e12:+.2f} ps {drift * 1e6:+.4f} uV" for lead, drift in sorted(found["points"])))
        print(f"    zero-charge lead {found['lead'] * 1e12:+.3f} ps (ref ahead of fdiv); "
              f"drift there {found['drift'] * 1e6:+.4f} uV a cycle over the last {MEASURED_CYCLES} "
              f"of {RIPPLE_CYCLES} cycles ({found['run']})")
        amplitudes = np.abs(found["harmonics"])
        print("    ripple on vctrl, uV at k x 250 MHz: " + " ".join(
            f"{order}:{value * 1e6:.3f}" for order, value in enumerate(amplitudes, 1))
              + f"; peak to peak {found['peak_to_peak'] * 1e6:.1f} uV")
        print("    fundamental of each measured cycle (uV): "
              + " ".join(f"{value * 1e6:.3f}" for value in found["each_cycle"]))
        lines = spurs[icp]
        alone = spur_dbc(amplitudes[0], oscillator["kvco"])
        print(f"    first sidebands {lines[-1]:.2f} dBc below, {lines[1]:.2f} dBc above the carrier "
              f"(phase modulation by all {HARMONICS} harmonics together); "
              f"fundamental alone {alone:.2f} dBc")

    print(f"  pump currents at vctrl = " + ", ".join(f"{value:.3f}" for value in
                                                     static["currents"][OPERATING_ICP]["vctrl_v"]) + " V")
    for icp, found in static["currents"].items():
        print(f"    icp {icp}: up " + ", ".join(f"{value:.2f}" for value in found["up_ua"])
              + " uA, down " + ", ".join(f"{value:.2f}" for value in found["down_ua"])
              + " uA, idle leakage into vctrl " + ", ".join(f"{value:+.3f}" for value in found["leak_na"])
              + " nA")
    found = static["mismatch"]
    print(f"  up/down mismatch, net with both on over up, icp {found['icp']} at vdd/2: "
          f"nominal {found['nominal_pct']:+.3f} %, " + ", ".join(
              f"{seed} {share:+.3f} %" for seed, share in zip(found["seeds"], found["mismatch_pct"])))
    overlap_s = ripples[OPERATING_ICP]["overlap"]
    errors = phase_errors(static, overlap_s)
    print(f"  implied static phase error with up and dn both on for {overlap_s * 1e12:.1f} ps and "
          f"{static['currents'][OPERATING_ICP]['leak_worst_na']:+.3f} nA of leakage: "
          + ", ".join(f"{case} {value * 1e12:+.3f} ps" for case, value in errors.items()))
