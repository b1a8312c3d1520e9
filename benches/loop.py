"""Loop bench: settling runs with a behavioural oscillator over mismatch seeds, then the whole deck on transistors."""

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import behavioural
import mismatch
from band_search import TUNING_DEGREE, period_bound, select_band
from decks import code_levels
from detector import measure_detector
from ilfd import LOCK_RANGE
from lock_window import WINDOW_SETTLED, window_rest
from loop_filter import TOP, filter_values, measure_filter
from model import measure
from model.pll import Filter, Ilfd, Parameters, Pump, step_response
from model.tuning import Tuning
from pump_currents import pump_currents
from replica import measure_replica
from ring import tuning

CHANNEL_GHZ = 7.0
RATIO = 28
REFERENCE = 4e-9
SOURCE_OHMS = 200
EDGE = 20e-12

# The detector's enable rises a quarter cycle before the first counted reference edge,
# while the reference is low and steady, so the release never races an edge that sets or
# re-arms a latch.
ENABLE_LEAD = REFERENCE / 4

# settling run
# The loop's slowest tail (about R1 C1, 180 ns at ss_hot) leaves the last 20 cycles at
# 500 ns within 0.7 ps of a 600 ns run (ss_hot, mc1: -2.63 against -1.95 ps), either way,
# and drifting by 0.85 ps at most, against the 2 ps that lock allows; at 600 ns they lay
# within 0.6 ps of a 900 ns run.
SETTLE_STOP = 0.5e-6
SETTLE_FIRST_EDGE = 5e-9
PHASE_ERROR = 100e-12
SETTLED_CYCLES = 20

# The band chosen at vdd/2 gives the channel within 9 mV of it at every corner, and the
# settling runs' vctrl stays within 2 mV of the channel's, so the fit spans vdd/2 +- 30 mV.
# Points 15 mV apart keep the behavioural oscillator's segments close to the band's own
# Kvco there.
FIT_POINTS = 5
FIT_SPAN = 0.06

# The detector's latches regenerate with a 4.0 ps time constant at tt and 3.0 ps at ff_cold,
# and Gear's Newton matrix goes singular at a step of 1.5 times that, or of once that at
# first order. ff takes 3.7 ps, the margin tt has at 5 ps.
SETTLE_FINE_STEP = 5e-12
SETTLE_PROCESS_STEP = {"ff": REFERENCE / 1080}

# Only the detector's events need the fine step, and the rising edges and the pump pulse
# need half of it: at 5 ps through them single cycles were up to 1.3 ps off a run at 1 ps.
# Between events the filter and the phase ramp move slowly, and steps of 20 to 200 ps there
# moved the offsets by less than 0.05 ps. Spans count reference chain delays, 12.5 ps at
# tt: the pump pulse ends 10 of them after the later rising edge and the reset recovers by 15.
SETTLE_COARSE_STEP = 200e-12
WINDOW_LEAD = 60e-12
FEEDBACK_LEAD = 40e-12
EDGE_LEAD = 25e-12
FEEDBACK_EDGE_LEAD = 20e-12
EDGE_SPAN = 12
RISE_SPAN = 17
FALL_SPAN = 8
ENABLE_SPAN = 30

# The whole deck (its probe and the locked run), the settling runs and the model's
# measurements are independent, and run three at a time: the whole deck on one branch and
# a seed's settling run on each of the others. This bench starts last and the others
# finish in its first third, so about eight simulations run together on average.
BRANCHES = 3

# Settling runs, one a seed, with drawn thresholds on the detector and the pump (its
# amplifiers included). The second runs at icp code 1 (75 %), the lowest the design
# allows because of leakage, and it does so at every corner so that the bench stays one
# bench; ss_hot is the corner that matters for it.
MISMATCHED = ("pfd", "cp")
RESET_CODE = 2
LOWEST_CODE = 1
SETTLING_CODES = dict(zip(mismatch.SEEDS, (RESET_CODE, LOWEST_CODE)))

# transistor runs
KICK = 0.1
PROBE_RELEASE = 8e-9
PROBE_STOP = 11e-9

# The locked run carries on from the probe's last state, so the divider needs only a short
# reset. From the operating point the ring slows for tens of ns as the ILFD's injection
# gate and the idle band plates settle (1.4 MHz from 11 to 32 ns at tt), and a release at
# 4 ns instead of 8 ns moved the offsets to +7.4 ps.
RELEASE = 1e-9

# The whole deck's ring ran below the oscillator bench's fit by 0.48 % at ss_hot and
# 0.52 % at tt with 4.2 ps steps, and by 0.46 % at ff_cold with 3.5 ps. The probe goes where
# the fit, that much slower, gives the channel, and the fitted Kvco takes the rest; at a
# miss of 0.05 % its 2 % error in Kvco is 4 uV. A miss beyond PROBE_MISS gets a second probe.
WHOLE_DECK_SLOWER = {"tt": 0.0052, "ss": 0.0047, "ff": 0.0046}
PROBE_MISS = 1e-3
FIRST_FEEDBACK_BOUND = 2e-9
CYCLES = 10
LAST_CYCLES = 5
SIGN_OFFSET = 20e-12
KICK_DELAY = 0.25e-9
STEP = 1e-12

# 34 steps a ring cycle, and 41 at ff. The ring reads about 0.3 % slower than at 1 ps,
# but the probes and the locked run share the step, so the run still starts in lock. At
# ff and 4.2 ps the detector's input chains undershot by 50 mV and the run stopped on
# fdivn at a falling reference edge, with trap, with trtol=1 and with Gear. They undershoot
# by 38 mV at ff and 3.5 ps (30 mV at 2.8 ps), 27 mV at tt and 15 mV at ss_hot with 4.2 ps.
WHOLE_STEP = 4.2e-12
WHOLE_PROCESS_STEP = {"ff": 3.5e-12}

# ring steady before the first counted reference edge
STEADY_SPAN = 2e-9
STEADY_LIMIT = 5e-4

# The lock window's flops are read a quarter cycle after each reference edge, long after the
# detector's event has clocked them (0.25 ns at ss_hot), with each output as near a rail as
# the window's own measurement asks.
WINDOW_READ = REFERENCE / 4

# supply by block
TOP_NAME = "hurtleclk"
SPLIT_TOP = "hurtleclk_split.sp"

# The blocks' sum and i(vdd) differ by the 1 Gohm shunt on vdd (0.7 nA, 0.1 ppm of the
# total) and by wrdata's nine digits. A current that reached vdd around the block sources
# or a misread column would show far above 1e-4 of the total. The block nodes carry shunts
# of their own, which add about 7 nA to the supply, a ppm of it.
SPLIT_TOLERANCE = 1e-4

class LoopError(RuntimeError):
    pass


def _number(value):
    return f"{value:.9g}"


def reference_source(first_edge, earlier=1):
    """The 250 MHz reference with a 20 ps edge centred on first_edge and `earlier`
    whole cycles before it, low until then.

    A smooth source sets no breakpoints: at the breakpoints of a PULSE source the
    kit's devices stopped the run with a vanishing time step.
    """
    steepness = 2 * math.atanh(0.8) / (2 * math.pi * EDGE / REFERENCE)
    start = first_edge - REFERENCE / 4 - earlier * REFERENCE
    if start < 0:
        raise LoopError(f"the reference would start at {start * 1e9:.2f} ns, before the run")
    return (f"Bref ref_source 0 V = time < {_number(start)} ? 0 : "
            f"{{vdd/2}}*(1 + tanh({_number(steepness)}*sin({_number(2 * math.pi / REFERENCE)}"
            f"*(time - {_number(first_edge)}))))")


def detector_enable(first_edge):
    """pfd_en, released a quarter cycle before first_edge, while the reference is low."""
    release = first_edge - ENABLE_LEAD
    return [f"Vpfd_en pfd_en_source 0 PWL(0 0 {_number(release - EDGE / 2)} 0 "
            f"{_number(release + EDGE / 2)} {{vdd}})",
            f"Rpfd_en pfd_en_source pfd_en {SOURCE_OHMS}"]


# Band and fit

def fit_points(vdd):
    """Control voltages of the fit, FIT_POINTS over FIT_SPAN centred on vdd/2."""
    return [vdd / 2 + offset for offset in np.linspace(-FIT_SPAN / 2, FIT_SPAN / 2, FIT_POINTS)]


def fitted_tuning(ctx, band, middle_ghz):
    points = fit_points(ctx.vdd)
    slowest = period_bound(middle_ghz, points[0], ctx.vdd / 2)
    fit = tuning(ctx, band, points, slowest)
    frequencies = [value for _, value in fit]
    if any(right <= left for left, right in zip(frequencies, frequencies[1:])):
        raise LoopError(f"band {band} does not rise monotonically with vctrl: {frequencies}")
    if not frequencies[0] < CHANNEL_GHZ < frequencies[-1]:
        raise LoopError(f"band {band} spans {frequencies[0]:.3f} to {frequencies[-1]:.3f} GHz, "
                        f"not {CHANNEL_GHZ} GHz")
    return [(vctrl, value * 1e9) for vctrl, value in fit]


def control_for(fit, frequency_hz):
    controls, frequencies = zip(*fit)
    return float(np.interp(frequency_hz, frequencies, controls))


def slope_at(fit, vctrl):
    controls = np.array([point[0] for point in fit])
    frequencies = np.array([point[1] for point in fit])
    index = int(np.clip(np.searchsorted(controls, vctrl), 1, len(controls) - 1))
    return (frequencies[index] - frequencies[index - 1]) / (controls[index] - controls[index - 1])


# Settling run

STEP_MODEL = """\
`include "disciplines.vams"

// Largest time step of the settling run: edge_step around rising edges and the pump
// pulse, fine_step through the rest of the detector's events, coarse_step between them.
// The reference's edges come from the time, the feedback's from the delayed phase.
module settle_step(delayed, frequency);
  input delayed, frequency;
  electrical delayed, frequency;

  parameter real edge_step = 2.5e-12;
  parameter real fine_step = 5e-12;
  parameter real coarse_step = 200e-12;
  parameter real first = 5e-9;
  parameter real period = 4e-9;
  parameter real ratio = 28;
  parameter real lead = 60e-12;
  parameter real feedback_lead = 40e-12;
  parameter real edge_lead = 25e-12;
  parameter real feedback_edge_lead = 20e-12;
  parameter real edge_span = 150e-12;
  parameter real rise_span = 200e-12;
  parameter real fall_span = 100e-12;
  parameter real enable_time = 4e-9;
  parameter real enable_span = 400e-12;

  real since, cycle, ahead, opens, bound;
  integer fine, close;

  analog begin
    fine = 0;
    close = 0;
    ahead = coarse_step;

    // reference
    since = $abstime - first - period * floor(($abstime - first) / period);
    if (since < rise_span || since > period - lead)
      fine = 1;
    if (since > period / 2 - lead && since < period / 2 + fall_span)
      fine = 1;
    if (since < edge_span || since > period - edge_lead)
      close = 1;
    if ($abstime > enable_time - lead && $abstime < enable_time + enable_span)
      fine = 1;

    // feedback
    cycle = ratio / (max(V(frequency), 0.1) * 1e9);
    since = (V(delayed) - floor(V(delayed))) * cycle;
    if (since < rise_span || since > cycle - feedback_lead)
      fine = 1;
    if (since > cycle / 2 - feedback_lead && since < cycle / 2 + fall_span)
      fine = 1;
    if (since < edge_span || since > cycle - feedback_edge_lead)
      close = 1;

    // A feedback window that opens outside the reference's is met by steps that end on
    // its start. Inside them the step is fine already, and ending steps there would only
    // have them rejected.
    if (since < cycle / 2 - feedback_lead)
      ahead = cycle / 2 - feedback_lead - since;
    else if (since < cycle - feedback_lead)
      ahead = cycle - feedback_lead - since;
    opens = $abstime + ahead - first - period * floor(($abstime + ahead - first) / period);
    if (opens < rise_span || opens > period - lead
        || (opens > period / 2 - lead && opens < period / 2 + fall_span))
      ahead = coarse_step;

    if (close)
      bound = edge_step;
    else if (fine)
      bound = fine_step;
    else
      bound = max(fine_step, min(coarse_step, ahead));
    $bound_step(bound);
  end
endmodule
"""


def step_model(folder):
    """Compile the settling run's step model into folder; returns the OSDI file."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise LoopError("openvaf is not on the PATH; the settling run needs its step model")
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "settle_step.va"
    source.write_text(STEP_MODEL)
    target = folder / "settle_step.osdi"
    done = subprocess.run([compiler, source.name, "-o", target.name], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise LoopError(f"openvaf failed on {source}: {done.stdout}{done.stderr}")
    return target


def settle_steps(ctx):
    """Edge, fine and coarse steps and the window spans of the settling run, in seconds."""
    fine = SETTLE_PROCESS_STEP.get(ctx.corner["process"], SETTLE_FINE_STEP)
    delay = ctx.reference_delay
    return {"edge_step": fine / 2, "fine_step": fine, "coarse_step": SETTLE_COARSE_STEP,
            "lead": WINDOW_LEAD, "feedback_lead": FEEDBACK_LEAD, "edge_lead": EDGE_LEAD,
            "feedback_edge_lead": FEEDBACK_EDGE_LEAD,
            "edge_span": EDGE_SPAN * delay, "rise_span": RISE_SPAN * delay,
            "fall_span": FALL_SPAN * delay, "enable_span": ENABLE_SPAN * delay}


def window_marks(first, enable, steps):
    """Breakpoints that open each reference window and the enable window, and the finest
    steps before each rising reference edge.

    A step cut by the bound at its own end is rejected and redone, so each window opens
    on a breakpoint instead, which also cuts the step tenfold. Gear restarts at first
    order there and must be back at second order before the latches move, so a first
    breakpoint a fifth of the coarse step earlier makes the step after the second one
    small enough to grow again. The breakpoint before a rising edge puts the same step
    grid on every edge; where the grid instead followed the feedback's edge, the offsets
    of alternate cycles differed by 0.09 ps.
    """
    opens = [enable - steps["lead"]]
    times = []
    edge = first - math.floor(first / REFERENCE) * REFERENCE
    while edge < SETTLE_STOP + REFERENCE:
        opens += [edge - steps["lead"], edge + REFERENCE / 2 - steps["lead"]]
        times.append(edge - steps["edge_lead"])
        edge += REFERENCE
    times += [time for start in opens for time in (start - steps["coarse_step"] / 5, start)]
    times = sorted(time for time in times if 0 < time < SETTLE_STOP)
    points = [f"{_number(time)} {index % 2}m" for index, time in enumerate(times)]
    lines = ["Vmarks step_marks 0 PWL(0 0"]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    lines[-1] += ")"
    return lines + ["Rmarks step_marks 0 1k"]


def settling_deck(ctx, fit, vctrl, latency, model, code=RESET_CODE):
    r1, c1, c2 = filter_values()
    icp0, icp1 = code_levels(code, ctx.vdd)
    first = SETTLE_FIRST_EDGE
    frequency = float(np.interp(vctrl, *zip(*fit)))

    # first divided-phase crossing lands PHASE_ERROR after the first reference edge
    phase0 = 1 - (first + EDGE / 2 + PHASE_ERROR - latency) * frequency / RATIO
    steps = int(SETTLE_STOP / REFERENCE)
    bounds = settle_steps(ctx)
    enable = first + EDGE / 2 - ENABLE_LEAD
    parameters = dict(bounds, first=first + EDGE / 2, period=REFERENCE, ratio=RATIO,
                      enable_time=enable)
    return "\n".join([
        ctx.preamble(f"loop settling run at icp {code}: transistor detector, pump, filter and "
                     "biases, behavioural oscillator and dividers").rstrip("\n"),
        behavioural.vco_divider_text("oscillator", fit, RATIO, ctx.vdd, latency, phase0,
                                     delay_phase=True),
        "Vdd vdd 0 {vdd}",
        "Venable en 0 {vdd}",
        f"Vicp0 icp0 0 {_number(icp0)}",
        f"Vicp1 icp1 0 {_number(icp1)}",
        "Vpreset preset 0 0",
        reference_source(first + EDGE / 2),
        f"Rref ref_source ref {SOURCE_OHMS}",
        *detector_enable(first + EDGE / 2),
        "Xbias en icp_ref iamp_cp iamp_rep vdd 0 bias",
        "Xreplica vctrl vbn vbp iamp_rep en preset vdd 0 replica_bias",
        "Xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd 0 cp",
        f"Xlf vctrl vbuf preset vdd 0 lf r1={_number(r1)} c1={_number(c1)} c2={_number(c2)}",
        "Xoscillator vctrl fdiv vdd 0 oscillator",
        # the phase node needs its initial value in the operating point too
        f".ic v(vctrl)={_number(vctrl)} v(xlf.vc1)={_number(vctrl)} "
        f"v(xoscillator.phase)={_number(phase0)}",
        "* largest step, from the time and the oscillator's delayed phase",
        "Nstep xoscillator.delayed xoscillator.frequency settle_step",
        ".model settle_step settle_step " + " ".join(f"{key}={_number(value)}"
                                                     for key, value in parameters.items()),
        *window_marks(first + EDGE / 2, enable, bounds),
        # Gear, because trap rang on the detector's supply and control nodes at steps
        # of a few picoseconds and stopped the run; Gear-2 still integrates the phase ramp exactly.
        ".option method=gear rshunt=1e12",
        ".control",
        f"pre_osdi {model}",
        f"tran {_number(STEP)} {_number(SETTLE_STOP)} 0 {_number(bounds['coarse_step'])}",
        "wrdata settle.txt v(xpfd.refn) v(xpfd.fdivn) v(vctrl) v(up) v(dn) v(ref) v(fdiv)",
        ".endc",
        ".end",
        f"* {steps} reference cycles",
        ""])


def check_steps(ctx, data, threshold):
    """Every rising edge and pump pulse edge crossed at the edge step or less, every
    falling input edge at the fine step or less; LoopError names the first that was not."""
    bounds = settle_steps(ctx)
    time = data["refn"][0]
    demands = []
    for name in ("refn", "fdivn"):
        demands.append((name, False, bounds["edge_step"]))
        demands.append((name, True, bounds["fine_step"]))
    for name in ("up", "dn"):
        demands += [(name, True, bounds["edge_step"]), (name, False, bounds["edge_step"])]
    for name, rising, bound in demands:
        edges = measure.edges(*data[name], threshold, rising=rising)
        if name in ("refn", "fdivn") and edges.size < SETTLE_STOP / REFERENCE - 2:
            raise LoopError(f"settling run: only {edges.size} edges on {name}")
        # wrdata keeps nine digits of time, a few parts in a million of these steps
        steps = measure.steps_spanning(time, edges)
        wide = np.nonzero(steps > bound * 1.01)[0]
        if wide.size:
            first = wide[0]
            raise LoopError(f"settling run: {name} {'rose' if rising else 'fell'} at "
                            f"{edges[first] * 1e9:.4f} ns across a step of {steps[first] * 1e12:.2f} ps, "
                            f"above {bound * 1e12:.2f} ps")


SETTLE_WAVES = ["refn", "fdivn", "vctrl", "up", "dn", "ref", "fdiv"]


def settling_run(ctx, fit, vctrl, latency, code=RESET_CODE):
    name = "loop_settle"
    model = step_model(ctx.folder / name)
    ctx.run(settling_deck(ctx, fit, vctrl, latency, model, code), name, SETTLE_STOP * 1e9)
    data = measure.read_wrdata(ctx.folder / name / "settle.txt", SETTLE_WAVES)
    check_steps(ctx, data, ctx.vdd / 2)
    return dict(settled_figures(data, ctx.vdd / 2), code=code)


def settled_figures(data, threshold):
    """Lock, offsets and settled offsets of a settling run's waves.

    Offsets are taken at the detector's inputs, so that a seed's skew through the two
    input chains counts in the static phase error; the offsets after the chains are
    kept beside them.
    """
    reference = measure.edges(*data["ref"], threshold)
    feedback = measure.edges(*data["fdiv"], threshold)
    locked, offset, drift = measure.lock_state(reference, feedback, last=SETTLED_CYCLES)
    offsets = measure.phase_offsets(reference, feedback)

    # the input chains invert, so a rising input is a falling refn or fdivn
    chained = measure.phase_offsets(measure.edges(*data["refn"], threshold, rising=False),
                                    measure.edges(*data["fdivn"], threshold, rising=False))
    time, control = data["vctrl"]
    final = float(np.mean(control[time > time[-1] - REFERENCE]))
    return {"locked": locked, "offset": offset, "drift": drift, "vctrl": final,
            "worst": measure.worst_magnitude(offsets[-SETTLED_CYCLES:]),
            "chained_worst": measure.worst_magnitude(chained[-SETTLED_CYCLES:]),
            "reference": reference, "offsets": offsets, "time": time, "control": control}


def main_deck(ctx, band, initial, reference, stop, title, release=RELEASE, saved=()):
    """The whole transistor deck at 7.0 GHz, N = 28, from the initial lines given, with the
    divider held in reset until release. reference holds the lines that drive ref_source
    and pfd_en; without them the reference stays low and the detector off. The nodes in
    saved print their last values as state_0, state_1 and so on."""
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    bits.update({f"trim{bit}": 0 for bit in range(4)})
    code = RATIO // 2 - 8
    bits.update({f"p{bit}": (code >> bit) & 1 for bit in range(3)})
    bits.update({"icp0": 0, "icp1": 1, "inj_en": 1, "preset": 0, "en": 1})
    sources = [f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in bits.items()]
    step = WHOLE_PROCESS_STEP.get(ctx.corner["process"], WHOLE_STEP)

    if reference is None:
        reference = ["Vref ref_source 0 0", "Vpfd_en pfd_en 0 0"]
    ports = ("ref clkout fdiv cnt_tap win_up win_dn en band0 band1 band2 band3 band4 trim0 trim1 "
             "trim2 trim3 p0 p1 p2 icp0 icp1 inj_en preset div_rst pfd_en vdd 0")
    currents = " ".join(f"i(v.xtop.vdd_{block})" for block in supply_blocks())
    return "\n".join([
        ctx.preamble(title, {TOP_NAME: split_top(ctx)}).rstrip("\n"),
        "Vdd vdd 0 {vdd}",
        *sources,
        *reference,
        f"Rref ref_source ref {SOURCE_OHMS}",
        f"Vreset reset_source 0 PWL(0 {{vdd}} {_number(release)} {{vdd}} {_number(release + EDGE)} 0)",
        f"Rreset reset_source div_rst {SOURCE_OHMS}",
        f"Xtop {ports} hurtleclk",
        "Cclkout clkout 0 20f",
        *initial,
        # A shunt of 1 Gohm on every node lets the divider's dynamic nodes settle in the
        # operating point; it leaks 0.35 nA, 0.01 ps of phase error against the pump.
        ".option method=trap rshunt=1e9",
        ".control",
        f"tran {_number(step / 4)} {_number(stop)} 0 {_number(step)}",
        "wrdata whole.txt v(xtop.xpfd.refn) v(xtop.xpfd.fdivn) v(xtop.vctrl) "
        f"v(xtop.ph0)-v(xtop.ph3) v(win_up) v(win_dn) i(vdd) {currents}",
        *final_lines(saved),
        ".endc",
        ".end",
        ""])


def _statements(lines, start, end):
    """Line indices of each statement in lines[start:end], a '+' line continuing the
    statement before it; comment and blank lines are left out."""
    statements = []
    for index in range(start, end):
        stripped = lines[index].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1].append(index)
        else:
            statements.append([index])
    return statements


SUPPLY_PORT = re.compile(r"(?<!\S)vdd(?!\S)", re.IGNORECASE)


def _code(line):
    return line.split("$", 1)[0]


def split_supply(text, name=TOP_NAME):
    """The top subcircuit with each block instance's vdd port on a node of its own, fed
    from vdd through a 0 V source, and the blocks in the order of the top.

    Instance Xbias gets node vdd_bias and source Vdd_bias. Every other line stays as it is.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise LoopError(f"no subcircuit {name} in the top")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise LoopError(f"subcircuit {name} has no .ends")
    statements = _statements(lines, start, end)
    if not any(SUPPLY_PORT.search(_code(lines[index])) for index in statements[0]):
        raise LoopError(f"subcircuit {name} has no vdd port")

    blocks = []
    for statement in statements[1:]:
        instance = lines[statement[0]].split()[0]
        if instance[0].lower() != "x":
            continue
        block = instance[1:].lower()
        if not block or block in blocks:
            raise LoopError(f"instance {instance} has no name of its own")
        ports = [(index, match) for index in statement
                 for match in SUPPLY_PORT.finditer(_code(lines[index]))]
        if len(ports) != 1:
            raise LoopError(f"instance {instance} has {len(ports)} vdd ports, not one")
        if re.search(rf"(?<!\S)vdd_{re.escape(block)}(?!\S)", text, re.IGNORECASE):
            raise LoopError(f"node vdd_{block} is in the top already")
        index, match = ports[0]
        lines[index] = f"{lines[index][:match.start()]}vdd_{block}{lines[index][match.end():]}"
        blocks.append(block)
    if not blocks:
        raise LoopError(f"subcircuit {name} has no instances")

    lines[end:end] = ["* supply by block", *(f"Vdd_{block} vdd_{block} vdd 0" for block in blocks)]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), blocks


def supply_blocks():
    return split_supply(TOP.read_text())[1]


def split_top(ctx):
    """Write the top with its supply split by block into ctx's folder; returns its path."""
    text, _ = split_supply(TOP.read_text())
    ctx.folder.mkdir(parents=True, exist_ok=True)
    path = ctx.folder / SPLIT_TOP
    path.write_text(f"* written by the loop bench from {TOP}, supply split by block\n{text}")
    return path


def whole_waves():
    """Names of the whole deck's wrdata columns, the blocks' supply currents last."""
    return WHOLE + [f"supply_{block}" for block in supply_blocks()]


def block_power(data, blocks, vdd, start, stop, total):
    """{block: mean power over [start, stop]} from each block's supply current in data
    (under supply_<block>), checked against the total power drawn from vdd."""
    missing = [block for block in blocks if f"supply_{block}" not in data]
    if not blocks or missing:
        raise LoopError(f"no supply current of block {', '.join(missing) or 'at all'}")
    try:
        power = {block: measure.supply_power(*data[f"supply_{block}"], vdd, start, stop)
                 for block in blocks}
    except measure.MeasurementError as error:
        raise LoopError(f"power by block: {error}") from error
    rest = total - sum(power.values())
    if not abs(rest) <= SPLIT_TOLERANCE * abs(total):
        raise LoopError(f"the blocks draw {sum(power.values()) * 1e3:.4f} mW, the supply "
                        f"{total * 1e3:.4f} mW; more than {SPLIT_TOLERANCE:.0e} of it apart")
    return power


def final_lines(names):
    """Control lines that print the last value of each node as state_0, state_1 and so on."""
    if not names:
        return []
    lines = ["set numdgt=9", "let last = length(time) - 1"]
    lines += [f"let state_{index} = v({name})[last]" for index, name in enumerate(names)]
    labels = [f"state_{index}" for index in range(len(names))]
    return lines + ["print " + " ".join(labels[k:k + 8]) for k in range(0, len(labels), 8)]


def final_state(found, names, run):
    """{node: last value} from a run's printed state_0, state_1 and so on."""
    missing = [name for index, name in enumerate(names) if f"state_{index}" not in found]
    if missing:
        raise LoopError(f"{run} printed no last value of {', '.join(missing[:4])}"
                        f"{' and more' if len(missing) > 4 else ''}")
    return {name: found[f"state_{index}"] for index, name in enumerate(names)}


CONTROLS = ("en", "band0", "band1", "band2", "band3", "band4", "trim0", "trim1", "trim2",
            "trim3", "icp0", "icp1", "inj_en", "preset")
BENCH_NETS = CONTROLS + ("vdd", "up", "upb", "dn", "dnb", "clkout")


def analog_state(ctx, band, vctrl, name="loop_operating_point"):
    """Node voltages of the analog blocks at vctrl, for the whole deck's start.

    The whole deck has no operating point (the TSPC flops' dynamic nodes and the
    detector's latches), so its analog part is solved alone, with the detector's
    outputs off and vctrl held, and the transient starts from these values.
    """
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    levels.update({f"trim{bit}": 0 for bit in range(4)})
    levels.update({"icp0": 0, "icp1": 1, "inj_en": 1, "preset": 0, "en": 1,
                   "up": 0, "upb": 1, "dn": 0, "dnb": 1})
    r1, c1, c2 = filter_values()
    deck = "\n".join([
        ctx.preamble("analog operating point of the whole deck").rstrip("\n"),
        "Vdd vdd 0 {vdd}",
        *(f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels.items()),
        f"Vcontrol vctrl 0 {_number(vctrl)}",
        "Xbias en icp_ref iamp_cp iamp_rep vdd 0 bias",
        "Xreplica vctrl vbn vbp iamp_rep en preset vdd 0 replica_bias",
        "Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco",
        "Xclkout ph0 ph3 clkout vdd 0 cml2cmos scale=4",
        "Cclkout clkout 0 20f",
        "Xilfd ph1 vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en "
        "ilfd_p ilfd_n vdd 0 ilfd",
        "Xilfd_buffer ilfd_p ilfd_n ilfd_clk vdd 0 cml2cmos scale=1",
        "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd 0 cp",
        f"Xlf vctrl vbuf preset vdd 0 lf r1={_number(r1)} c1={_number(c1)} c2={_number(c2)}",
        f".ic v(xlf.vc1)={_number(vctrl)}",
        ".option rshunt=1e9",
        ".control", "op", "print all", ".endc", ".end", ""])
    found = ctx.run(deck, name)
    state = {}
    for name, value in found.items():
        if name in BENCH_NETS:
            continue
        state[name if name == "clkout" else f"xtop.{name}"] = value
    if "xtop.ph0" not in state or "xtop.xlf.vc1" not in state:
        raise LoopError("the analog operating point printed no ring or filter node")

    return state


def _continued(keyword, values):
    items = [f"v({name})={_number(value)}" for name, value in values.items()]
    return [f"{keyword} " + " ".join(items[:8])] + ["+ " + " ".join(items[k:k + 8])
                                                    for k in range(8, len(items), 8)]


def initial_lines(ctx, state):
    """Operating point of the whole deck: the analog solution as node sets, and
    initial conditions that start the ring and the ILFD and pick one state of
    every latch, because the divider's flops and the detector's latches leave the
    operating point without a unique solution."""
    held = {name: state[name] for name in ("xtop.vctrl", "xtop.xlf.vc1")}

    # a differential kick starts the ring and the ILFD at once
    for plus, minus in (("xtop.ph0", "xtop.ph3"), ("xtop.ilfd_p", "xtop.ilfd_n")):
        held[plus] = state[plus] + KICK
        held[minus] = state[minus] - KICK

    # ph1 is held at its DC too. Left free, the kick pulls it near vdd in the operating
    # point, so Cinject starts 0.17 V off and Rinject draws vbn down until it recovers,
    # slowing the ring by 1.6 % with a 4 ns time constant.
    held["xtop.ph1"] = state["xtop.ph1"]

    # The 1 Gohm shunt that the divider's flops need pulls the replica bias's filtered
    # offset gate (2.5 Mohm from its diode, no DC current) low in the operating point,
    # which slows the ring (7 mV and 5 % at ss_hot with the earlier 5 Mohm). It starts at
    # its diode's level instead, and the filter's 25 us time constant keeps the shunt from
    # moving it much in a run of some hundred ns.
    held["xtop.xreplica.offset_gate"] = state["xtop.xreplica.filter_ref"]

    held.update(logic_idle(ctx))
    guesses = {name: value for name, value in sorted(state.items()) if name not in held}
    return _continued(".nodeset", guesses) + _continued(".ic", held)


def logic_idle(ctx):
    """Detector idle, divider in reset and lock window at rest, one state of every latch."""
    held = {f"xtop.xpfd.{node}": ctx.vdd for node in ("upx", "dnx", "ulatch", "dlatch")}
    held.update({f"xtop.xpfd.{node}": 0.0 for node in ("ulatchb", "dlatchb")})
    held.update({"xtop.xpdiv.resync": ctx.vdd, "xtop.xpdiv.reset": ctx.vdd, "fdiv": 0.0, "cnt_tap": 0.0})
    held.update({f"xtop.xpdiv.{node}": 0.0 for node in ("out0", "out1", "out2", "mod0", "mod1", "mod2")})
    held.update({f"xtop.xwindow.{node}": value for node, value in window_rest(ctx.vdd).items()})
    held.update({"win_up": 0.0, "win_dn": 0.0})
    return held


def continued_lines(ctx, final, vctrl):
    """Initial conditions that carry on from a probe's last state at a new control voltage.

    Every analog node starts where the probe left it, the ring and the ILFD mid-swing, and
    only the filter moves to vctrl. The detector and the divider start idle and in reset
    as in a fresh start.
    """
    held = dict(final)
    held.update({"xtop.vctrl": vctrl, "xtop.xlf.vc1": vctrl})
    held.update(logic_idle(ctx))
    return _continued(".ic", dict(sorted(held.items())))


WHOLE = ["refn", "fdivn", "vctrl", "ring", "win_up", "win_dn", "supply"]


def probe_run(ctx, band, vctrl, name):
    """The whole deck with the detector off: the ring's frequency at vctrl, from the last
    STEADY_SPAN of the run, its period drift there, and the analog nodes' last values."""
    state = analog_state(ctx, band, vctrl, f"{name}_operating_point")
    saved = sorted(state) + ["clkout"]
    deck = main_deck(ctx, band, initial_lines(ctx, state), None, PROBE_STOP,
                     f"loop whole deck, ring frequency at {vctrl:.4f} V", PROBE_RELEASE, saved)
    final = final_state(ctx.run(deck, name, PROBE_STOP * 1e9), saved, name)
    data = measure.read_wrdata(ctx.folder / name / "whole.txt", whole_waves())
    ring = measure.edges(*data["ring"], 0.0)
    window = ring[ring >= PROBE_STOP - STEADY_SPAN]
    return (measure.frequency(window), measure.period_drift(ring, PROBE_STOP - STEADY_SPAN, PROBE_STOP),
            final)


def captured_reference(ctx, offset):
    """Reference and detector enable placed from the first feedback edge after release.

    The bench captures the time of that edge at the detector (fdivn falling) in
    v(elapsed), which counts 1 V a nanosecond until then. The first counted reference
    edge comes one cycle later, offset ahead of the second feedback edge, so the run starts
    in lock; the detector is released a quarter cycle before it. The edge
    after CYCLES counted ones comes SIGN_OFFSET early, for the pump's answer to a lead.
    """
    threshold = ctx.vdd / 2
    steepness = 2 * math.atanh(0.8) / (2 * math.pi * EDGE / REFERENCE)
    omega = 2 * math.pi / REFERENCE
    first = (f"(v(elapsed)*1e-9 + {_number(REFERENCE - offset - ctx.reference_delay)})")
    lead = f"(time > {first} + {_number((CYCLES - 0.25) * REFERENCE)} ? {_number(SIGN_OFFSET)} : 0)"
    wave = (f"{_number(threshold)}*(1 + tanh({_number(steepness)}*sin({_number(omega)}"
            f"*(time - {first} + {lead}))))")
    enable = f"{_number(ctx.vdd)}*min(1, max(0, (time - {first} + {_number(ENABLE_LEAD)})/{_number(EDGE)} + 0.5))"
    return [
        "* first feedback edge after release, captured",
        f"Bseen seen_drive 0 V = max(v(seen), (time > {_number(RELEASE)})"
        f"*min(1, max(0, 0.5 + 20*({_number(threshold)} - v(xtop.xpfd.fdivn)))))",
        "Rseen seen_drive seen 1",
        "Cseen seen 0 1p",
        "Belapsed 0 elapsed I = 1e-3*(1 - min(1, max(0, v(seen))))",
        "Celapsed elapsed 0 1p",
        f"Bref ref_source 0 V = v(seen) < 0.5 ? 0 : (time < {first} - {_number(REFERENCE / 4)} ? 0 : {wave})",
        f"Bpfd_en pfd_en_source 0 V = v(seen) < 0.5 ? 0 : {enable}",
        f"Rpfd_en pfd_en_source pfd_en {SOURCE_OHMS}",
        ".ic v(seen)=0 v(elapsed)=0"]


def window_levels(data, edges, vdd):
    """win_up and win_dn (0 or 1) read WINDOW_READ after each edge, as two integer arrays."""
    levels = {}
    for name in ("win_up", "win_dn"):
        time, value = data[name]
        reads = np.asarray(edges, dtype=float) + WINDOW_READ
        if reads.size == 0 or reads[0] < time[0] or reads[-1] > time[-1]:
            raise LoopError(f"{name}: a read at edge + {WINDOW_READ * 1e9:.1f} ns falls outside the run")
        read = np.interp(reads, time, value)
        between = (read > WINDOW_SETTLED * vdd) & (read < (1 - WINDOW_SETTLED) * vdd)
        if np.any(between):
            first = int(np.argmax(between))
            raise LoopError(f"{name} at {read[first]:.3f} V after reference edge {first}, between the rails")
        levels[name] = (read > vdd / 2).astype(int)
    return levels["win_up"], levels["win_dn"]


def locked_run(ctx, band, initial, offset):
    """The whole deck in lock from the initial lines given, its first feedback edge `offset`
    after its reference edge: CYCLES counted reference cycles and one more edge that leads
    by SIGN_OFFSET."""
    threshold = ctx.vdd / 2
    name = "loop_locked"
    stop = RELEASE + FIRST_FEEDBACK_BOUND + (CYCLES + 1) * REFERENCE + 2 * KICK_DELAY + WINDOW_READ
    deck = main_deck(ctx, band, initial, captured_reference(ctx, offset), stop, "loop whole deck, in lock")
    ctx.run(deck, name, stop * 1e9)
    data = measure.read_wrdata(ctx.folder / name / "whole.txt", whole_waves())

    # edges before the detector's release are the chains' start-up, not cycles
    reference = measure.edges(*data["refn"], threshold, rising=False)
    reference = reference[reference > RELEASE]
    if reference.size != CYCLES + 1:
        raise LoopError(f"{name}: {reference.size} reference edges, expected {CYCLES + 1}; "
                        f"the first feedback edge came later than {FIRST_FEEDBACK_BOUND * 1e9:.1f} ns "
                        f"after release, or not at all")
    feedback = measure.edges(*data["fdivn"], threshold, rising=False)
    feedback = feedback[feedback > reference[0] - 1.5 * REFERENCE]
    ring = measure.edges(*data["ring"], 0.0)
    counted, lead_edge = reference[:CYCLES], reference[CYCLES]

    # the pump's answer: vctrl across the lead edge against across the edge before it
    time, control = data["vctrl"]
    def step_across(edge):
        return float(np.interp(edge + KICK_DELAY, time, control) - np.interp(edge - KICK_DELAY, time, control))

    cycled = feedback[feedback < counted[-1] + REFERENCE / 2]
    window_up, window_down = window_levels(data, reference, ctx.vdd)
    window = (counted[-LAST_CYCLES - 1], counted[-1])
    power = measure.supply_power(*data["supply"], ctx.vdd, *window)
    return {"offsets": measure.phase_offsets(reference, feedback),
            "cycles": measure.edges_per_interval(cycled, ring),
            "feedback_per_cycle": measure.edges_per_reference(counted, feedback),
            "ring_drift": measure.period_drift(ring, counted[0] - STEADY_SPAN, counted[0]),
            "correction": step_across(lead_edge) - step_across(counted[-1]),
            "held_drift": float(np.interp(counted[0] - ENABLE_LEAD, time, control) - control[0]),
            "power": power,
            "window_up": window_up, "window_down": window_down,
            "block_power": block_power(data, supply_blocks(), ctx.vdd, *window, power)}


def reference_delay(ctx):
    """Delay of the detector's reference chain, from a short run of the detector alone."""
    name = "loop_reference_chain"
    deck = "\n".join([
        ctx.preamble("detector reference chain delay").rstrip("\n"),
        "Vdd vdd 0 {vdd}",
        reference_source(1e-9, earlier=0),
        f"Rref ref_source ref {SOURCE_OHMS}",
        "Vfdiv fdiv 0 0",
        "Xpfd ref fdiv vdd up upb dn dnb vdd 0 pfd",
        ".option method=trap",
        ".control",
        f"tran {_number(STEP / 4)} 3n 0 {_number(STEP)}",
        f"meas tran delay trig v(ref_source) val={_number(ctx.vdd / 2)} rise=1 "
        f"targ v(xpfd.refn) val={_number(ctx.vdd / 2)} fall=1",
        "print delay",
        ".endc",
        ".end", ""])
    found = ctx.run(deck, name, 3.0)
    if "delay" not in found:
        raise LoopError("no reference chain delay")
    return found["delay"]


def whole_deck(ctx, fit, band):
    """Probe the whole deck's ring, then run it in lock where its ring gives the channel.

    The whole deck runs a little off the oscillator bench's fit (it carries the real
    divider and buffers), so it starts where its own ring gives 7.0 GHz, from a probe
    near that point and the fitted Kvco, and carries on from the probe's last state.
    Returns the locked run's figures and the lines to print.
    """
    channel = CHANNEL_GHZ * 1e9
    probe_vctrl = control_for(fit, channel / (1 - WHOLE_DECK_SLOWER[ctx.corner["process"]]))
    lines = []
    for index in range(2):
        probed, probe_drift, final = probe_run(ctx, band, probe_vctrl, f"loop_probe_{index}")
        whole_vctrl = probe_vctrl + (channel - probed) / slope_at(fit, probe_vctrl)
        miss = probed / channel - 1
        if index == 0:
            fitted = float(np.interp(probe_vctrl, *zip(*fit)))
            lines.append(f"  whole deck at {probe_vctrl:.4f} V: ring at {probed / 1e9:.4f} GHz "
                         f"({(probed / fitted - 1) * 100:+.3f} % against the fit, {miss * 100:+.3f} % "
                         f"against the channel), period drift {probe_drift * 100:+.4f} % over the probe's "
                         f"last {STEADY_SPAN * 1e9:.0f} ns")
        else:
            lines.append(f"  whole deck at {probe_vctrl:.4f} V: ring at {probed / 1e9:.4f} GHz "
                         f"({miss * 100:+.3f} % against the channel)")
        if abs(miss) <= PROBE_MISS:
            break
        probe_vctrl = whole_vctrl
    else:
        raise LoopError(f"whole deck: the ring still runs {miss * 100:+.3f} % "
                        f"off the channel after a second probe")
    lines.append(f"  whole deck started at {whole_vctrl:.5f} V from the probe's last state, "
                 "the first feedback edge on its reference edge")
    result = locked_run(ctx, band, continued_lines(ctx, final, whole_vctrl), 0.0)
    return result, lines


# Mismatch seeds

def seeded_netlist(text, seed):
    """The cells with the detector and the pump drawn for one seed.

    The drawn copies keep their names, so the pump's and the detector's measurement
    decks run on them unchanged.
    """
    try:
        return mismatch.seeded_cells(text, seed, MISMATCHED)
    except ValueError as error:
        raise LoopError(str(error)) from error


def seeded_context(ctx, seed):
    """A copy of ctx whose cells carry the seed's draw, with runs in a folder of the seed's
    own and their CPU counted in ctx under the seed's name."""
    return mismatch.seeded_context(ctx, seed, seeded_netlist(ctx.netlist.read_text(), seed), "loop")


def combined(runs, seeds):
    """Rows over the settling runs {seed: figures}: locked only if every run locked, the
    static phase error of largest magnitude (sign kept) and the largest model error."""
    missing = [seed for seed in seeds if seed not in runs]
    if not seeds or missing:
        raise LoopError(f"no figures from settling run {', '.join(missing) or 'at all'}")
    for seed in seeds:
        figures = runs[seed]
        if not isinstance(figures.get("locked"), (bool, np.bool_)):
            raise LoopError(f"settling run {seed}: no lock state")
        for key in ("worst", "model_error"):
            value = figures.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise LoopError(f"settling run {seed}: {key} is {value!r}")
    static = measure.worst_magnitude([runs[seed]["worst"] for seed in seeds])
    return {"locked": all(bool(runs[seed]["locked"]) for seed in seeds),
            "worst": static,
            "worst_seed": next(seed for seed in seeds if runs[seed]["worst"] == static),
            "model_error": max(runs[seed]["model_error"] for seed in seeds)}


# Model of a settling run

def code_share(code):
    """Pump current at an icp code as a share of code 2's."""
    code_levels(code, 1.0)
    return 0.5 + 0.25 * code


def band_tuning(fit, vdd):
    """A tuning law of one band, the same at every band code, from the settling run's
    (vctrl, f) points: the period cubic in vctrl, weighted by relative error as the
    model bench fits it."""
    controls = np.array([point[0] for point in fit], dtype=float)
    frequencies = np.array([point[1] for point in fit], dtype=float)
    degree = TUNING_DEGREE
    if controls.size < degree + 2 or np.any(np.diff(controls) <= 0) or np.any(frequencies <= 0):
        raise LoopError(f"{controls.size} points with rising vctrl and positive f are needed, "
                        f"at least {degree + 2}")
    centre = vdd / 2
    terms = np.polyfit(controls - centre, 1 / frequencies, degree, w=frequencies)[::-1]
    return Tuning(offset=tuple(float(term) for term in terms), slope=(0.0,) * (degree + 1),
                  centre=centre, low=float(controls[0]), high=float(controls[-1]))


def settling_parameters(ctx, law, currents, filtered, replica, detector, latency):
    """Model parameters for one settling run.

    The oscillator and dividers are the run's own behavioural ones: the law comes from the
    points they interpolate, the ILFD divides by exactly two, and the latency is theirs.
    The pump's currents were measured at the run's icp code and are given at code 2, as
    the model scales them by the code.
    """
    # The behavioural ILFD has no locking range, so the planned one stands in on both
    # sides. With ratio 1 it only lets the model's ILFD lock.
    share = code_share(currents["icp"])
    fit = filtered["fit"]
    pole_node = min(("vbn", "vbp"), key=lambda node: replica[f"{node}_corner"])
    return Parameters(
        corner=ctx.name, vdd=ctx.vdd, tuning=law,
        ilfd=Ilfd(ratio=1.0, trim_step=0.0, lock_lower=LOCK_RANGE,
                  lock_upper=LOCK_RANGE),
        pump=Pump(up=currents["up_ua"][1] * 1e-6 / share, down=currents["down_ua"][1] * 1e-6 / share,
                  leakage=currents["leak_na"][1] * 1e-9),
        filter=Filter(r1=fit["r1"], c1=fit["c1"], c2=fit["c2"]),
        reset_pulse=(detector["together"] + detector["late"]) / 2,
        replica_pole=replica[f"{pole_node}_corner"],
        divider_latency=latency,
        sources={"tuning": "the settling run's oscillator points",
                 "pump": f"pump currents at icp {currents['icp']}, vdd/2, the run's seed",
                 "reset_pulse": f"{detector['run']}, the run's seed",
                 "filter": filtered["run"], "replica_pole": replica["run"],
                 "divider_latency": "the settling run's behavioural dividers",
                 "ilfd": f"the settling run's behavioural divider by two; locking range the planned "
                         f"{LOCK_RANGE:.0%} on either side, not simulated"})


# Whole bench

def seed_branch(ctx, seed, code, fit, vctrl, latency):
    """One seed's settling run, then its pump currents and detector reset pulse."""
    seeded = seeded_context(ctx, seed)
    settle = settling_run(seeded, fit, vctrl, latency, code)
    settle["currents"] = pump_currents(seeded, code)
    settle["detector"] = measure_detector(seeded)
    return settle


def cpu_parts(spent):
    """CPU seconds of the runs [(name, cpu)] summed by part of the bench, in order of first run."""
    parts = {}
    for name, cpu in spent:
        seed, _, run_name = name.rpartition("/")
        if name.startswith("osc_tuning"):
            part = "band search and fit"
        elif name == "loop_locked":
            part = "whole deck in lock"
        elif name == "loop_reference_chain":
            part = "reference chain"
        elif name.startswith("loop_"):
            part = "whole deck probes"
        elif seed:
            part = f"settling run {seed}" if run_name == "loop_settle" else f"{seed} pump and detector"
        else:
            part = "filter and replica bias"
        parts[part] = parts.get(part, 0.0) + cpu
    return parts


def run(ctx):
    # every run's CPU, for the sums by part
    spent = []
    counted = ctx.count

    def count(name, simulated_ns, cpu):
        spent.append((name, cpu))
        counted(name, simulated_ns, cpu)

    ctx.count = count
    band, searched = select_band(ctx, CHANNEL_GHZ)
    for candidate, value in sorted(searched.items()):
        print(f"  band search: band {candidate:2d} runs at {value:.3f} GHz at vdd/2")

    # the detector's reference chain beside the fit
    with ThreadPoolExecutor(1) as pool:
        delay = pool.submit(reference_delay, ctx)
        fit = fitted_tuning(ctx, band, searched[band])
        ctx.reference_delay = delay.result()
    vctrl = control_for(fit, CHANNEL_GHZ * 1e9)
    gain = slope_at(fit, vctrl)
    print(f"  band {band}: {CHANNEL_GHZ} GHz at vctrl = {vctrl:.4f} V, "
          f"Kvco {gain / 1e9:.2f} GHz/V, Kvco/f {gain / (CHANNEL_GHZ * 1e9):.2f} /V (schematic)")

    # The nominal settling run is not kept. Each seed's run is compared with the model
    # given that seed's pump currents at the run's code and its detector's reset pulse,
    # so each comparison is against a run the model describes, except the seeded
    # detector's input skew, which the model lacks and which shows as a settled offset.
    latency = behavioural_latency()
    with ThreadPoolExecutor(BRANCHES) as pool:
        whole = pool.submit(whole_deck, ctx, fit, band)
        seeds = {seed: pool.submit(seed_branch, ctx, seed, code, fit, vctrl, latency)
                 for seed, code in SETTLING_CODES.items()}
        filtered = pool.submit(measure_filter, ctx)
        replica = pool.submit(measure_replica, ctx)
        runs = {seed: job.result() for seed, job in seeds.items()}
        filtered, replica = filtered.result(), replica.result()
        result, lines = whole.result()

    law = band_tuning(fit, ctx.vdd)
    residuals = [100 * (law.frequency(point, band) / value - 1) for point, value in fit]
    print(f"  model tuning law from the settling runs' {len(fit)} oscillator points, "
          f"largest residual {max(map(abs, residuals)):.2f} %; filter R1 {filtered['fit']['r1']:.1f} ohm, "
          f"C1 {filtered['fit']['c1'] * 1e12:.2f} pF, C2 {filtered['fit']['c2'] * 1e12:.3f} pF")
    for seed, settle in runs.items():
        currents, detector = settle["currents"], settle["detector"]
        print(f"  settling run {seed} at icp {settle['code']} (behavioural oscillator and dividers, "
              f"transistor detector, pump, filter and biases): locked {int(settle['locked'])}, "
              f"offset {settle['offset'] * 1e12:.2f} ps, worst of the last {SETTLED_CYCLES} cycles "
              f"{settle['worst'] * 1e12:+.2f} ps at the detector's inputs and "
              f"{settle['chained_worst'] * 1e12:+.2f} ps after its input chains, drift "
              f"{settle['drift'] * 1e12:.3f} ps, vctrl {settle['vctrl']:.4f} V")
        print(f"    pump at vdd/2: up {currents['up_ua'][1]:.2f} uA, down {currents['down_ua'][1]:.2f} uA, "
              f"leakage {currents['leak_na'][1]:+.3f} nA; detector overlap {detector['together'] * 1e12:.1f} ps "
              f"with edges together, {detector['late'] * 1e12:.1f} ps with fdiv 50 ps late")
        parameters = settling_parameters(ctx, law, currents, filtered, replica, detector, latency)
        settle["model_error"] = model_comparison(parameters, band, settle, f"settling run {seed}")

    for line in lines:
        print(line)
    steady = abs(result["ring_drift"]) < STEADY_LIMIT
    print(f"  transistor run: ring period drift {result['ring_drift'] * 100:+.4f} % over the "
          f"{STEADY_SPAN * 1e9:.0f} ns before the first counted reference edge, with the detector off; "
          f"steady {int(steady)}; vctrl moved {result['held_drift'] * 1e3:+.3f} mV before the detector's release")
    print("  transistor run, offsets (ps): " + " ".join(f"{value * 1e12:.1f}" for value in result["offsets"])
          + f" (the last with the reference {SIGN_OFFSET * 1e12:.0f} ps earlier)")
    for side, key in (("up", "window_up"), ("down", "window_down")):
        print(f"  transistor run, lock window {side}: " + " ".join(str(int(bit)) for bit in result[key])
              + f" (the last with the reference {SIGN_OFFSET * 1e12:.0f} ps earlier)")
    shown = bool(result["window_up"][CYCLES] or result["window_down"][CYCLES])
    print(f"  transistor run: the reference {SIGN_OFFSET * 1e12:.0f} ps earlier lengthens up, the lag side, "
          f"and {'shows' if shown else 'does not show'} in the window's samples")
    print("  transistor run, ring cycles per feedback cycle: " + " ".join(str(int(c)) for c in result["cycles"]))
    print("  transistor run, feedback edges per reference edge: "
          + " ".join(str(int(c)) for c in result["feedback_per_cycle"]))
    print(f"  transistor run: across the leading edge vctrl steps {result['correction'] * 1e3:+.3f} mV "
          f"more than across the edge before it")

    result["steady"] = steady
    figures = loop_figures(runs, list(SETTLING_CODES), result)
    rows = combined(runs, list(SETTLING_CODES))
    whole_worst = measure.worst_magnitude(result["offsets"][CYCLES - LAST_CYCLES:CYCLES])
    print(f"  static phase error: {rows['worst'] * 1e12:+.2f} ps worst of the settling runs' last "
          f"{SETTLED_CYCLES} cycles (run {rows['worst_seed']}), {whole_worst * 1e12:+.2f} ps worst of the "
          f"transistor run's last {LAST_CYCLES}; model error {rows['model_error']:.2f} % worst of the "
          f"settling runs; power from the transistor run: {result['power'] * 1e3:.2f} mW")
    print("  cpu by part: " + ", ".join(f"{part} {cpu:.0f} s" for part, cpu in cpu_parts(spent).items()))
    print(f"  power by block from the transistor run over its last {LAST_CYCLES} cycles (mW): "
          + ", ".join(f"{block} {value * 1e3:.3f}" for block, value in result["block_power"].items())
          + f"; total {result['power'] * 1e3:.3f}")
    return figures


def loop_figures(runs, seeds, whole):
    """The bench's rows from the settling runs {seed: figures} and the whole deck's run.

    Locked needs every settling run locked and the whole deck steady before release, with
    RATIO ring cycles a feedback cycle, one feedback edge a reference edge, the right sign
    of correction and the lock window clear on both sides over its last LAST_CYCLES counted
    cycles. The static phase error is the largest magnitude of the settling
    runs' settled cycles and the whole deck's last LAST_CYCLES.
    """
    rows = combined(runs, seeds)
    counts_right = bool(np.all(whole["cycles"] == RATIO)) and bool(np.all(whole["feedback_per_cycle"] == 1))
    settled = slice(CYCLES - LAST_CYCLES, CYCLES)
    clear = not (np.any(whole["window_up"][settled]) or np.any(whole["window_down"][settled]))
    locked = rows["locked"] and bool(whole["steady"]) and counts_right and clear and whole["correction"] > 0
    whole_worst = measure.worst_magnitude(whole["offsets"][CYCLES - LAST_CYCLES:CYCLES])
    static = measure.worst_magnitude([rows["worst"], whole_worst])
    return {"locked": 1.0 if locked else 0.0,
            "static_phase_error_ps": abs(static) * 1e12,
            "power_mw": whole["power"] * 1e3,
            "model_error_pct": rows["model_error"]}


def counted_offsets(reference, offsets, first_edge):
    """Offsets of the reference edges from first_edge on; the edges before it meet a
    detector that is still held off."""
    reference = np.asarray(reference, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if reference.shape != offsets.shape:
        raise LoopError("one offset per reference edge is needed")
    kept = offsets[reference > first_edge - REFERENCE / 2]
    if kept.size == 0:
        raise LoopError(f"no reference edge after {first_edge * 1e9:.2f} ns")
    return kept


def model_comparison(parameters, band, settle, label="settling run"):
    """Largest difference of the model's and a settling run's phase-step responses, as
    a percentage of the step.

    The model starts as the settling run does, in lock at the channel with the first
    feedback edge PHASE_ERROR late, at the run's icp code. Each starts at the control
    voltage where its own oscillator gives the channel, so a small misfit of either
    tuning does not show up as a frequency step.
    """
    measured = counted_offsets(settle["reference"], settle["offsets"], SETTLE_FIRST_EDGE + EDGE / 2)
    start = parameters.tuning.control_for(CHANNEL_GHZ * 1e9, band)
    if start is None:
        raise LoopError(f"the model's band {band} does not reach {CHANNEL_GHZ} GHz")
    modelled = step_response(parameters, band, start, PHASE_ERROR, measured.size, icp=settle["code"],
                             p=RATIO // 2 - 8)
    error = measure.response_difference(measured, modelled, PHASE_ERROR)
    worst = int(np.argmax(np.abs(measured - modelled)))
    print(f"  model against {label} (band {band}, icp {settle['code']}, {start:.4f} V, "
          f"{PHASE_ERROR * 1e12:.0f} ps late):")
    print("    cycle   settling run ps   model ps")
    for cycle in list(range(0, 60, 5)) + [measured.size - 1]:
        print(f"    {cycle:5d}   {measured[cycle] * 1e12:15.2f}   {modelled[cycle] * 1e12:8.2f}")
    print(f"  largest difference {error:.2f} % of the step, at cycle {worst}")
    return error


def behavioural_latency():
    """Oscillator edge to fdiv edge: ILFD, its buffer and the retiming flop, about half a nanosecond."""
    return 0.5e-9
