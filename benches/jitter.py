"""Jitter bench: random jitter at 7.0 GHz from the ring's ISF by charge kicks, .noise of its
devices around the cycle and of the loop's other sources, each shaped by the loop model at the
bench's corner."""

import copy
import json
import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

import spice
from decks import read_columns
from detector import detector_times
from model import noise
from model.measure import edges
from model.pll import REFERENCE_HZ, channel_ratio, linear_view, select_band
from pump_currents import pump_deck, pump_state
from replica import replica_deck
from ring import (RETRY_STEP, kick, operating_guess, operating_options, operating_points, ring_fixture,
                  run_retried)

RATIO = channel_ratio(6)
CARRIER_HZ = 7.0e9
BAND_LOW, BAND_HIGH = 1e5, 125e6
ICP = 2

# Kicks
# About 1 fC, 3 ps wide, into one ring node. A +q run and a -q run are read against each
# other, so half their difference is the odd part of the response and no unkicked run is
# needed. Each kick lands 0.382 of a period later in the cycle than the one before, on
# the ring's own period from a short run first: the tuning law can be a percent off, and
# a step near a simple fraction would bunch the phases. That run steps as the kicked ones
# do, since a coarser step alone moves the period by a few tenths of a percent, enough
# to bunch the kicks. After a kick the edge shift overshoots and then settles slowly: in
# a run of one kick followed for 45 periods the shift five periods on was still 5 % above
# its final value, so the ISF read here errs high by up to that.
KICK_CHARGE = 1e-15
KICK_WIDTH = 3e-12
KICK_EDGE = 1e-12
KICK_SPACING = 6.382
KICK_SETTLED = 5.0
ISF_KICKS = 20
CHECK_KICKS = 2
CHECK_NODES = ("ph1", "ph3")
SETTLE_PERIODS = 8
PERIOD_RUN = 2.5e-9
PERIOD_FROM = 1.2e-9
TAIL_PERIODS = 6

# 57 steps a ring cycle at 7 GHz. The kicks' pulse edges are breakpoints, so each kick
# carries its whole charge; at tt the ISF's rms read 0.410, against 0.411 to 0.412 at
# 2 ps and 0.412 at 1.2 ps, and the estimate 3.371 ps against 3.374 ps at 2 ps, for a
# tenth less CPU.
ISF_STEP = 2.5e-12
LARGEST_PHASE_GAP = 0.12
CHECK_AGREEMENT = 0.25

# The clkout buffer's CMOS edges would set the step; its inputs load ph0 and ph3 with
# about 1.2 fF through their coupling capacitors, which stand in for it here.
BUFFER_LOAD = ["Cbuffer_p ph0 0 {1.2f*cscale}", "Cbuffer_n ph3 0 {1.2f*cscale}"]

# Ring devices
# Stage 0 takes its terminal voltages from the +q run over the period before the first
# kick. Its nodes' ISFs are ph0's moved by the ring's symmetry (ph_k lags ph0 by k/6 of
# a period), and the other two stages give the same noise, so stage 0 counts three times.
# The band switches and keepers are left out.
NOISE_PHASES = 24
STAGES = 3
STAGE_NODES = {"inp": "ph0", "inn": "ph3", "outp": "ph1", "outn": "ph4",
               "tail": "xvco.xstage0.tail", "vbn": "vbn", "vbp": "vbp"}
NODE_LAG = {f"ph{index}": index / 6 for index in range(6)}
CELL_DEVICES = ("Npair_p", "Npair_n", "Ntail", "Ndiode_p", "Ncontrol_p", "Ndiode_n", "Ncontrol_n")
NOISE_SWEEP = "dec 4 1e4 1e10"
WHITE_FROM = 1e9
SOURCE_PROBE_HZ = 1e6

# Logic paths
# Gates of two fins (the detector's and the dividers' size) switching with the input
# at a rail and the output at vdd/2. The reference path runs from ref to up; the divider
# path is the ILFD's buffer and the retiming flop.
GATE_FINS = 2
REFERENCE_GATES = 6
DIVIDER_GATES = 6

# Spectra are taken onto this grid for the loop shaping and the plot
GRID = np.logspace(4, 9, 201)


class JitterError(RuntimeError):
    pass


def _number(value):
    return f"{value:.6g}"


def operating_point(tuning, vdd):
    """Band that the search picks for N = 28, and the vctrl where it gives 7.0 GHz."""
    band = select_band(SimpleNamespace(tuning=tuning, preset_v=vdd / 2, reference_hz=REFERENCE_HZ), RATIO)
    vctrl = tuning.control_for(RATIO * REFERENCE_HZ, band)
    if vctrl is None:
        raise JitterError(f"band {band} does not reach {CARRIER_HZ / 1e9:.1f} GHz")
    return band, vctrl


# ISF decks

def kick_plan(period):
    """[(node, centre time)] of every kick: ph0 around the cycle, then the check nodes."""
    nodes = ["ph0"] * ISF_KICKS + [node for node in CHECK_NODES for _ in range(CHECK_KICKS)]
    return [(node, (SETTLE_PERIODS + index * KICK_SPACING) * period) for index, node in enumerate(nodes)]


def _kick_line(name, node, centre, current):
    start = centre - KICK_WIDTH / 2 - KICK_EDGE / 2
    points = [(0.0, 0.0), (start, 0.0), (start + KICK_EDGE, current),
              (start + KICK_WIDTH, current), (start + KICK_WIDTH + KICK_EDGE, 0.0)]
    return f"{name} 0 {node} pwl(" + " ".join(f"{_number(t)} {_number(i)}" for t, i in points) + ")"


def _ring_lines(ctx, band, vctrl):
    lines = [line for line in ring_fixture(ctx, band)
             if not line.startswith(("Vctrl", "Xclkout", "Cclkout"))]
    lines += [f"Vctrl vctrl 0 {_number(vctrl)}"] + BUFFER_LOAD
    lines.append(kick(ctx, band, "Istart", "ph3", "ph0"))
    return lines


def period_deck(ctx, band, vctrl, guess, attempt=0):
    """The ring alone for a few periods, to place the kicks."""
    lines = [ctx.preamble(f"jitter ring period, band {band}").rstrip("\n")] + _ring_lines(ctx, band, vctrl)
    step = ISF_STEP * RETRY_STEP ** attempt
    lines += [""] + operating_options(attempt, guess)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {_number(step / 4)} {_number(PERIOD_RUN)} 0 {_number(step)}",
              "let diff = v(ph0) - v(ph3)", "wrdata period.txt diff", ".endc", ".end", ""]
    return "\n".join(lines)


def isf_deck(ctx, band, vctrl, sign, guess, period, attempt=0):
    plan = kick_plan(period)
    lines = [ctx.preamble(f"jitter ISF, band {band}, kicks of {'+' if sign > 0 else '-'}"
                          f"{KICK_CHARGE * 1e15:g} fC").rstrip("\n")]
    lines += _ring_lines(ctx, band, vctrl)
    current = sign * KICK_CHARGE / KICK_WIDTH
    lines += [_kick_line(f"Ikick{index}", node, centre, current)
              for index, (node, centre) in enumerate(plan)]
    stop = plan[-1][1] + TAIL_PERIODS * period
    step = ISF_STEP * RETRY_STEP ** attempt
    probes = " ".join(f"v({node})" for node in STAGE_NODES.values())
    lines += [""] + operating_options(attempt, guess)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {_number(step / 4)} {_number(stop)} 0 {_number(step)}",
              "let diff = v(ph0) - v(ph3)", "let supply = -i(vdd)",
              f"wrdata wave.txt diff supply {probes}", ".endc", ".end", ""]
    return "\n".join(lines), stop


def read_wave(path):
    """Columns of an ISF run's wave.txt."""
    names = ["diff", "supply"] + [f"v({node})" for node in STAGE_NODES.values()]
    text = path.read_text().splitlines() if path.exists() else []
    if len(text) < 3:
        raise JitterError(f"{path}: missing or empty")
    header = text[0].split()
    if header != ["time"] + names:
        raise JitterError(f"{path}: columns {header}, expected time and {names}")
    try:
        data = np.array([[float(cell) for cell in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: ragged or non-finite rows")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(wave):
    """Rising and falling zero crossings of ph0 - ph3, and both merged in time order."""
    rises = edges(wave["time"], wave["diff"], 0.0, rising=True)
    falls = edges(wave["time"], wave["diff"], 0.0, rising=False)
    return rises, np.sort(np.concatenate([rises, falls]))


def analyse_isf(plus, minus, period_hint):
    """ISF of ph0 on a phase grid, the check nodes' kicks against it, and the cycle's figures."""
    plan = kick_plan(period_hint)
    rises, merged_plus = crossings(plus)
    _, merged_minus = crossings(minus)
    count = min(merged_plus.size, merged_minus.size)
    if count < 10:
        raise JitterError("the ring did not oscillate in the ISF runs")

    # the runs are alike up to the first kick, so a crossing count that differs means a lost edge
    first_kick = plan[0][1]
    before = merged_plus[merged_plus < first_kick].size
    if merged_minus[merged_minus < first_kick].size != before:
        raise JitterError("the +q and -q runs differ before the first kick")
    times = (merged_plus[:count] + merged_minus[:count]) / 2
    shift = (merged_plus[:count] - merged_minus[:count]) / 2
    settled = rises[(rises > first_kick - 4 * period_hint) & (rises < first_kick)]
    if settled.size < 3:
        raise JitterError("too few periods before the first kick")
    period = float(np.mean(np.diff(settled)))
    if abs(period * CARRIER_HZ - 1) > 0.05:
        raise JitterError(f"the ring runs at {1e-9 / period:.3f} GHz, not near {CARRIER_HZ / 1e9:.1f}")

    kicks = np.array([centre for _, centre in plan])
    lasting = noise.lasting_shifts(times, shift, kicks, period, settle=KICK_SETTLED)
    plus_rises = edges(plus["time"], plus["diff"], 0.0)
    phases = noise.kick_phases(kicks, plus_rises, period)
    sensitivity = lasting / KICK_CHARGE

    nodes = np.array([node for node, _ in plan])
    ring = nodes == "ph0"
    if noise.largest_gap(phases[ring]) > LARGEST_PHASE_GAP:
        raise JitterError(f"the kicks on ph0 leave a gap of {noise.largest_gap(phases[ring]):.2f} cycles")
    grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    fine = np.arange(720) / 720
    h_fine = noise.periodic(phases[ring], sensitivity[ring], fine)
    scale = np.max(np.abs(h_fine))
    checks = []
    for node in CHECK_NODES:
        chosen = nodes == node
        predicted = noise.periodic(phases[ring], sensitivity[ring], phases[chosen] - NODE_LAG[node])
        for phase, value, expected in zip(phases[chosen], sensitivity[chosen], predicted):
            checks.append({"node": node, "phase": float(phase), "h": float(value), "from_ph0": float(expected)})
    worst = max(abs(check["h"] - check["from_ph0"]) / scale for check in checks)
    if worst > CHECK_AGREEMENT:
        raise JitterError(f"a check kick misses ph0's ISF moved by symmetry by {100 * worst:.0f} % of its peak")

    # ph0's capacitance from the step the kicks leave between the runs, and its swing
    ends = kicks[ring] + KICK_WIDTH / 2 + KICK_EDGE
    step = np.interp(ends, plus["time"], plus["v(ph0)"]) - np.interp(ends, minus["time"], minus["v(ph0)"])
    capacitance = 2 * KICK_CHARGE / float(np.mean(step))
    cycle = (plus["time"] >= settled[0]) & (plus["time"] <= settled[-1])
    amplitude = float(np.ptp(plus["v(ph0)"][cycle])) / 2
    summary = noise.isf_summary(h_fine, period, capacitance * amplitude)

    return {"period": period, "phases": phases[ring], "h": sensitivity[ring], "fine": fine, "h_fine": h_fine,
            "grid": grid, "checks": checks, "check_error": worst, "capacitance": capacitance,
            "amplitude": amplitude, "gamma_rms": summary["rms"], "gamma_dc": summary["dc"],
            "first_kick": first_kick, "settled_rises": settled}


# Device decks

DEVICE = re.compile(r"^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)[ \t]*([^$\n]*)", re.MULTILINE)


def cell_devices(text, names=CELL_DEVICES):
    """{name: (drain, gate, source, bulk, model, parameters)} of the named devices of a cell."""
    found = {match.group(1): match.groups()[1:] for match in DEVICE.finditer(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterError(f"the cell lacks {', '.join(missing)}")
    return {name: tuple(part.strip() for part in found[name]) for name in names}


def stage_voltages(wave, rises, period, vdd, count=NOISE_PHASES):
    """Node voltages of stage 0 at count evenly spaced phases of the cycle that starts at rises[0]."""
    times = rises[0] + period * np.arange(count) / count
    voltages = {"vdd": np.full(count, vdd), "vss": np.zeros(count)}
    for port, node in STAGE_NODES.items():
        voltages[port] = np.interp(times, wave["time"], wave[f"v({node})"])
    return voltages


def _one_device(label, device, voltages, ac_source=False):
    """Lines of one device on ideal sources, its drain current read through a silent 1 ohm."""
    drain, gate, source, bulk, model, parameters = device
    lines = [f"Vd_{label} d_{label}_source 0 {_number(voltages[drain])}",
             f"Rsense_{label} d_{label}_source d_{label} 1 noisy=0",
             f"Vg_{label} g_{label} 0 dc {_number(voltages[gate])}",
             f"Vs_{label} s_{label} 0 dc {_number(voltages[source])}" + (" ac 1" if ac_source else ""),
             f"Vb_{label} b_{label} 0 {_number(voltages[bulk])}",
             f"N_{label} d_{label} g_{label} s_{label} b_{label} {model} {parameters}"]
    return lines


def device_deck(ctx, devices, gates):
    """Ring devices at their phases and logic gate devices, each with its own .noise.

    devices: {label: (device, voltages)}; gates likewise. The pair devices' sources carry
    an AC volt, so one AC run gives their source conductances.
    """
    lines = [ctx.preamble("jitter device noise around the cycle").rstrip("\n"),
             "* input of every noise run, apart from the devices",
             "Vnoise_input noise_input 0 dc 0 ac 1", "Rnoise_input noise_input 0 1 noisy=0"]
    for label, (device, voltages) in {**devices, **gates}.items():
        lines += _one_device(label, device, voltages, ac_source=label.startswith("Npair"))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for label in {**devices, **gates}:
        lines += [f"let current_{label} = i(vd_{label})", f"print current_{label}"]
    plot = 1
    for label in {**devices, **gates}:
        lines += [f"noise v(d_{label}, d_{label}_source) vnoise_input {NOISE_SWEEP}",
                  f"setplot noise{plot}", f"wrdata noise_{label}.txt onoise_spectrum"]
        plot += 2
    pairs = [label for label in devices if label.startswith("Npair")]
    if pairs:
        lines += [f"ac lin 1 {_number(SOURCE_PROBE_HZ)} {_number(SOURCE_PROBE_HZ)}"]
    for label in pairs:
        lines += [f"let source_{label} = real(v(d_{label}) - v(d_{label}_source))", f"print source_{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """(frequency, A^2/Hz) of a noise run through the 1 ohm sense."""
    if not path.exists():
        raise JitterError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array([[float(cell) for cell in row] for row in rows])
    except ValueError as error:
        raise JitterError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 5 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: not a two-column spectrum")
    return data[:, 0], data[:, 1] ** 2


def printed(found, prefix, labels):
    """{label: value} of the log's 'prefix_label = value' lines; every label must be there."""
    values = {}
    for label in labels:
        key = f"{prefix}_{label}".lower()
        if key not in found or not math.isfinite(found[key]):
            raise JitterError(f"no {key} in the log")
        values[label] = found[key]
    return values


def split_spectrum(frequency, psd):
    """White level (the least value from WHITE_FROM up) and the flicker excess below it."""
    high = frequency >= WHITE_FROM
    if not np.any(high):
        raise JitterError(f"the sweep stops below {WHITE_FROM:g} Hz")
    white = float(np.min(psd[high]))
    return white, np.maximum(psd - white, 0.0)


# Other sources' decks

def pump_noise_deck(ctx, vctrl):
    """Bias and pump at the locked state, both halves on, vctrl held through a silent 1 ohm."""
    base = pump_deck(ctx, "jitter pump noise, both halves on", ICP, hold_dummy=True)
    for old, new in ((f"Vctrl vctrl 0 {ctx.vdd / 2}\n",
                      f"Vctrl vctrl_source 0 {_number(vctrl)}\nRsense vctrl_source vctrl 1 noisy=0\n"),
                     ("Vdd vdd 0 ", "Vdd vdd 0 ac 0 dc ")):
        if base.count(old) != 1:
            raise JitterError(f"the pump deck no longer holds {old.strip()!r} once")
        base = base.replace(old, new)
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               pump_state("both", ctx.vdd).rstrip(),
               f"noise v(vctrl, vctrl_source) vdd {NOISE_SWEEP}",
               "setplot noise1", "wrdata pump.txt onoise_spectrum", ".endc", ".end", ""]
    return base + "\n".join(control)


def replica_noise_deck(ctx, vctrl):
    """The replica pole's deck at the locked vctrl, its vbp noise referred to vctrl."""
    deck = replica_deck(ctx)
    original = "Vctrl vctrl 0 dc {vdd/2} ac 1"
    if original not in deck:
        raise JitterError("the replica deck's vctrl source has changed")
    deck = deck.replace(original, f"Vctrl vctrl 0 dc {_number(vctrl)} ac 1")
    head, _, _ = deck.partition(".control")
    return head + "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                             f"noise v(vbp) vctrl {NOISE_SWEEP}", "setplot noise1",
                             "wrdata replica.txt inoise_spectrum", ".endc", ".end", ""])


# Whole estimate

def gate_devices(vdd):
    """A two-fin NMOS and PMOS of the logic, input at its rail and output at vdd/2."""
    half = vdd / 2
    nmos = ("d", "g", "s", "b", "nmos_lvt", f"nfin={GATE_FINS} l=21n")
    pmos = ("d", "g", "s", "b", "pmos_lvt", f"nfin={GATE_FINS} l=21n")
    return {"gate_n": (nmos, {"d": half, "g": vdd, "s": 0.0, "b": 0.0}),
            "gate_p": (pmos, {"d": half, "g": 0.0, "s": vdd, "b": vdd})}


class Ledger:
    """CPU seconds and simulated ns of the jitter runs alone, which share the loop parameters' pool."""

    def __init__(self):
        self.cpu_seconds = 0.0
        self.simulated_ns = 0.0
        self._lock = threading.Lock()

    def run(self, ctx, deck, name, simulated_ns=0.0):
        found, cpu = spice.run(deck, ctx.folder / name, name)
        self.add(ctx, name, simulated_ns, cpu)
        return found

    def add(self, ctx, name, simulated_ns, cpu):
        ctx.count(name, simulated_ns, cpu)
        with self._lock:
            self.cpu_seconds += cpu
            self.simulated_ns += simulated_ns

    def counting(self, ctx):
        """A copy of ctx whose runs are counted here as well."""
        counted = copy.copy(ctx)
        counted.count = lambda name, simulated_ns, cpu: self.add(ctx, name, simulated_ns, cpu)
        return counted


def _retried(ctx, ledger, name, make, simulated_ns):
    """Run make(attempt) in its own folder, again with shorter steps after a numerical abort."""
    _, cpu, folder = run_retried(ctx, name, make)
    ledger.add(ctx, name, simulated_ns, cpu)
    return folder


def ring_period(ctx, ledger, band, vctrl, guess):
    """The ring's period (s) on the band at vctrl, from rising crossings after PERIOD_FROM."""
    folder = _retried(ctx, ledger, "jitter_period", lambda attempt: period_deck(ctx, band, vctrl, guess, attempt),
                      PERIOD_RUN * 1e9)
    columns = read_columns(folder / "period.txt", ["diff"])
    rises = edges(columns["time"], columns["diff"], 0.0)
    rises = rises[rises > PERIOD_FROM]
    if rises.size < 4:
        raise JitterError(f"{rises.size} periods in the period run, too few")
    period = float(np.mean(np.diff(rises)))
    if abs(period * CARRIER_HZ - 1) > 0.05:
        raise JitterError(f"the ring runs at {1e-9 / period:.3f} GHz, not near {CARRIER_HZ / 1e9:.1f}")
    return period


def run_isf(ctx, ledger, band, vctrl, sign, guess, period):
    """One ISF run's waveforms."""
    name = f"jitter_isf_{'plus' if sign > 0 else 'minus'}"
    _, stop = isf_deck(ctx, band, vctrl, sign, guess, period)
    folder = _retried(ctx, ledger, name, lambda attempt: isf_deck(ctx, band, vctrl, sign, guess, period, attempt)[0],
                      stop * 1e9)
    return read_wave(folder / "wave.txt")


def start(ctx, pool, tuning):
    """Submit the runs that need only the tuning law: both ISF runs, the pump and the replica.

    Returns {name: future} with the band, vctrl and the ledger beside them.
    """
    band, vctrl = operating_point(tuning, ctx.vdd)
    ledger = Ledger()
    operating = operating_points(ledger.counting(ctx), [band], "jitter")
    guess = operating_guess(operating, band)
    period = ring_period(ctx, ledger, band, vctrl, guess)
    return {"band": band, "vctrl": vctrl, "ledger": ledger, "period": period,
            "plus": pool.submit(run_isf, ctx, ledger, band, vctrl, +1, guess, period),
            "minus": pool.submit(run_isf, ctx, ledger, band, vctrl, -1, guess, period),
            "pump": pool.submit(_run_spectrum, ctx, ledger, pump_noise_deck(ctx, vctrl), "jitter_pump",
                                "pump.txt"),
            "replica": pool.submit(_run_spectrum, ctx, ledger, replica_noise_deck(ctx, vctrl), "jitter_replica",
                                   "replica.txt")}


def collect(runs):
    """The runs' results in place of their futures."""
    return {key: value.result() if hasattr(value, "result") else value for key, value in runs.items()}


def pooled(ctx):
    """A jitter_start for loop_parameters, and the dict that then holds the runs."""
    runs = {}

    def start_in(pool, law):
        runs.update(start(ctx, pool, law))
        return lambda: runs.update(collect(runs))

    return start_in, runs


def _run_spectrum(ctx, ledger, deck, name, file):
    ledger.run(ctx, deck, name)
    return read_spectrum(ctx.folder / name / file)


def ring_noise(ctx, ledger, isf, wave):
    """Timing spectrum of the ring's devices on GRID, per device, and the cycle's figures."""
    period = isf["period"]
    rises = isf["settled_rises"]
    voltages = stage_voltages(wave, rises[-2:], period, ctx.vdd)
    cell = cell_devices((spice.ROOT / "circuits" / "vco_cell.sp").read_text())
    gates = gate_devices(ctx.vdd)

    # One deck a cell device and one for the gates. Each .noise evaluates every device of
    # its deck, so one deck of them all would cost the square of their count.
    groups = {}
    for name, device in cell.items():
        groups[f"jitter_devices_{name.lower()}"] = (
            {f"{name}_{index}": (device, {port: values[index] for port, values in voltages.items()})
             for index in range(NOISE_PHASES)}, {})
    groups["jitter_devices_gates"] = ({}, gates)
    devices = {label: value for members, _ in groups.values() for label, value in members.items()}

    def run(run_name):
        members, logic = groups[run_name]
        found = ledger.run(ctx, device_deck(ctx, members, logic), run_name)
        return {label: ctx.folder / run_name for label in {**members, **logic}}, found

    with ThreadPoolExecutor(ctx.workers) as pool:
        results = list(pool.map(run, groups))
    folders = {label: folder for where, _ in results for label, folder in where.items()}
    found = {key.lower(): value for _, printed_values in results for key, value in printed_values.items()}

    labels = list(devices) + list(gates)
    currents = printed(found, "current", labels)
    pairs = [label for label in devices if label.startswith("Npair")]
    sources = printed(found, "source", pairs)
    spectra = {label: read_spectrum(folders[label] / f"noise_{label}.txt") for label in labels}
    frequency = spectra[labels[0]][0]

    # ISF of stage 0's nodes on the noise phases
    grid = isf["grid"]
    h_node = {node: noise.periodic(isf["phases"], isf["h"], grid - NODE_LAG[node])
              for node in (STAGE_NODES["outp"], STAGE_NODES["outn"])}
    alpha_p, alpha_n = noise.pair_weights(
        [sources[f"Npair_p_{index}"] for index in range(NOISE_PHASES)],
        [sources[f"Npair_n_{index}"] for index in range(NOISE_PHASES)])
    effective = noise.cell_isfs(h_node[STAGE_NODES["outp"]], h_node[STAGE_NODES["outn"]], alpha_p, alpha_n)
    role = {"Npair_p": "pair_p", "Npair_n": "pair_n", "Ntail": "tail", "Ndiode_p": "load_p",
            "Ncontrol_p": "load_p", "Ndiode_n": "load_n", "Ncontrol_n": "load_n"}

    per_device = {}
    for device in cell:
        white, flicker = [], []
        for index in range(NOISE_PHASES):
            level, excess = split_spectrum(*spectra[f"{device}_{index}"])
            white.append(level)
            flicker.append(excess)
        timing = noise.timing_psd(frequency, effective[role[device]], np.array(white), np.array(flicker))
        per_device[device] = STAGES * timing

    # logic gates: white level, flicker and current of each type, averaged
    gate = {}
    for label in gates:
        level, excess = split_spectrum(*spectra[label])
        gate[label] = (level, excess, abs(currents[label]))
    return {"frequency": frequency, "devices": per_device, "gates": gate,
            "alpha_p": alpha_p, "alpha_n": alpha_n, "effective": effective}


def detector_delay(ctx, run="model_detector_reset"):
    """ref edge to up rising in the loop parameters' detector run, edges together."""
    columns = read_columns(ctx.folder / run / "detector.txt", ["up_v", "down_v"])
    reference, _, windows = detector_times()
    start, stop = windows[0]
    inside = (columns["time"] >= start) & (columns["time"] <= stop)
    rises = edges(columns["time"][inside], columns["up_v"][inside], ctx.vdd / 2)
    if rises.size != 1:
        raise JitterError(f"{run}: {rises.size} up edges with the edges together, not one")
    delay = float(rises[0] - reference[1])
    if not 0 < delay < 1e-9:
        raise JitterError(f"{run}: up rises {delay * 1e12:.1f} ps after ref")
    return delay


def estimate(ctx, parameters, runs, detector_delay):
    """model.jitter_rms_ps and what it is made of, printed; the spectra go to phase_noise.json."""
    band, vctrl, ledger = runs["band"], runs["vctrl"], runs["ledger"]
    plus, minus = runs["plus"], runs["minus"]
    isf = analyse_isf(plus, minus, runs["period"])
    ring = ring_noise(ctx, ledger, isf, plus)
    frequency = ring["frequency"]
    loop = linear_view(parameters, RATIO, band)
    kelvin = float(ctx.corner["temp"]) + 273.15

    # free-running ring
    vco = sum(ring["devices"].values())
    period = isf["period"]
    window = (plus["time"] >= isf["settled_rises"][0]) & (plus["time"] <= isf["settled_rises"][-1])
    power = ctx.vdd * float(np.mean(plus["supply"][window]))
    vco_grid = noise.on_grid(frequency, vco, GRID)
    ssb = noise.ssb_dbc(vco_grid, CARRIER_HZ)
    at_1mhz = float(np.interp(6.0, np.log10(GRID), ssb))
    merit = noise.figure_of_merit(at_1mhz, 1e6, CARRIER_HZ, power)

    # every source as output timing noise on the grid
    output = {"vco": vco_grid * noise.vco_transfer(loop, GRID)}
    pump_frequency, pump_psd = runs["pump"]
    duty = parameters.reset_pulse * parameters.reference_hz
    output["pump"] = noise.pump_timing(loop, noise.on_grid(pump_frequency, pump_psd, GRID), duty) \
        * noise.reference_transfer(loop, GRID)
    replica_frequency, replica_psd = runs["replica"]
    output["replica"] = noise.on_grid(replica_frequency, replica_psd, GRID) \
        * noise.vctrl_timing(loop, GRID, CARRIER_HZ)
    output["r1"] = noise.resistor_vctrl(loop, GRID, kelvin) * noise.vctrl_timing(loop, GRID, CARRIER_HZ)

    white = np.mean([level for level, _, _ in ring["gates"].values()])
    flicker = np.mean([noise.on_grid(frequency, np.maximum(excess, 1e-40), GRID)
                       for _, excess, _ in ring["gates"].values()], axis=0)
    current = np.mean([value for _, _, value in ring["gates"].values()])
    output["reference"] = noise.edge_timing(GRID, white, flicker, current, detector_delay,
                                            REFERENCE_GATES, parameters.reference_hz) \
        * noise.reference_transfer(loop, GRID)
    logic = noise.edge_timing(GRID, white, flicker, current, parameters.divider_latency,
                              DIVIDER_GATES, parameters.reference_hz)

    # The ILFD's own noise is taken as twice the ring's in time (half the current at half the
    # frequency, the same figure of merit) and is removed by the injection below its locking
    # bandwidth; it is an estimate from the ring's, not a run of its own.
    ilfd = noise.injection_filtered(GRID, 2 * vco_grid, loop.ilfd_pole)
    output["dividers"] = (logic + ilfd) * noise.reference_transfer(loop, GRID)

    variances = {name: noise.integrate(GRID, spectrum, BAND_LOW, BAND_HIGH) for name, spectrum in output.items()}
    parts, total = noise.shares(variances)
    return {"band": band, "vctrl": vctrl, "isf": isf, "ring": ring, "loop": loop, "power": power,
            "ssb_1mhz": at_1mhz, "merit": merit, "output": output, "vco_free": vco_grid,
            "parts": parts, "total": total, "period": period, "ledger": ledger}


NAMES = {"vco": "ring (devices of its cells)", "replica": "replica bias, referred to vctrl",
         "r1": "filter R1", "pump": "charge pump, both halves on", "reference": "reference path to up",
         "dividers": "ILFD, its buffer and the retiming flop"}


def report(ctx, result):
    """Print the estimate and its sources; returns the figure in ps."""
    isf, loop = result["isf"], result["loop"]
    print(f"jitter {ctx.name}: random jitter estimate at {CARRIER_HZ / 1e9:.1f} GHz, N = {RATIO}, "
          f"band {result['band']}, vctrl {result['vctrl']:.3f} V, integrated "
          f"{BAND_LOW / 1e3:.0f} kHz to {BAND_HIGH / 1e6:.0f} MHz")
    print("  ngspice has no periodic noise analysis and its devices are silent in a transient, so "
          "this is an estimate from .noise at bias points and the ISF")
    print(f"  ISF of ph0 from {ISF_KICKS} kicks of +-{KICK_CHARGE * 1e15:g} fC: Gamma rms {isf['gamma_rms']:.3f}, "
          f"dc {isf['gamma_dc']:+.4f} (q_max {isf['capacitance'] * 1e15:.0f} fF x {isf['amplitude']:.3f} V); "
          f"kicks on {', '.join(CHECK_NODES)} within {100 * isf['check_error']:.0f} % of its peak")
    print(f"  ring free-running: L(1 MHz) {result['ssb_1mhz']:.1f} dBc/Hz, ring and replica bias "
          f"{result['power'] * 1e3:.2f} mW, figure of merit {result['merit']:.1f} dBc/Hz")
    print(f"  loop: bandwidth {loop.bandwidth() / 1e6:.2f} MHz, margin {loop.phase_margin():.1f} deg, "
          f"Kvco {loop.kvco / 1e9:.2f} GHz/V")
    print("    source                                    rms ps   share %")
    for name, (rms, share) in sorted(result["parts"].items(), key=lambda item: -item[1][1]):
        print(f"    {NAMES[name]:40s} {rms * 1e12:8.3f}  {share:8.2f}")
    print(f"    {'rms sum (random jitter estimate)':40s} {result['total'] * 1e12:8.3f}")
    ledger = result["ledger"]
    print(f"jitter {ctx.name}: its own runs simulated {ledger.simulated_ns:.0f} ns, "
          f"cpu {ledger.cpu_seconds:.0f} s")
    return result["total"] * 1e12


PLOT_POINTS = 61


def plot_data(ctx, result, command):
    """What doc/plots.py draws: each source's output L(f) and the free-running ring's, in dBc/Hz."""
    grid = np.logspace(math.log10(BAND_LOW) - 1, math.log10(GRID[-1]), PLOT_POINTS)
    curves = {name: noise.ssb_dbc(noise.on_grid(GRID, np.maximum(values, 1e-60), grid), CARRIER_HZ)
              for name, values in result["output"].items()}
    total = noise.ssb_dbc(noise.on_grid(GRID, sum(result["output"].values()), grid), CARRIER_HZ)
    free = noise.ssb_dbc(noise.on_grid(GRID, result["vco_free"], grid), CARRIER_HZ)
    return {"generated": f"written by benches/jitter.py ({command}); "
                         "an estimate from .noise and the ISF, not a periodic noise analysis",
            "corner": ctx.name, "carrier_hz": CARRIER_HZ, "band_hz": [BAND_LOW, BAND_HIGH],
            "frequency_hz": [float(f"{value:.5g}") for value in grid],
            "ssb_dbc": {name: [round(float(value), 2) for value in values] for name, values in curves.items()},
            "total_dbc": [round(float(value), 2) for value in total],
            "ring_free_dbc": [round(float(value), 2) for value in free],
            "jitter_ps": {name: round(rms * 1e12, 4) for name, (rms, _) in result["parts"].items()},
            "total_ps": round(result["total"] * 1e12, 4)}


def jitter_rms(ctx, parameters, runs, plot_command):
    """Random jitter estimate at 7.0 GHz (ps), printed with its sources; its spectra go to
    phase_noise.json for the plot."""
    result = estimate(ctx, parameters, runs, detector_delay(ctx))
    data = plot_data(ctx, result, plot_command)
    (ctx.folder / "phase_noise.json").write_text(json.dumps(data, indent=1) + "\n")
    return report(ctx, result)
