"""Model bench: every parameter of the loop model measured at the bench's corner, and the model's rows."""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import ilfd
import jitter
import osc
import pump
import spice

sys.path.insert(0, str(spice.ROOT / "tb"))
import lock_time as logic_lock_time  # noqa: E402
from model.measure import edges
from model.pll import (Filter, Ilfd, Parameters, Pump, channel_ratio, linear_view,
                       select_band)
from model.tuning import fit_tuning

TOP = spice.ROOT / "circuits" / "hurtleclk.sp"
ICP = 2
TARGET_HZ = 7.0e9

# Tuning
# The law is fitted over the bands that a corner's channels use (about 20 of the 32),
# so each corner first finds them from three probes at vmid and fits four bands across
# them, cubic in v and quadratic in the band.
PROBE_BANDS = (0, 16, 31)
FITTED_BANDS = 4
SPAN_MARGIN = 2
CONTROL_POINTS = 5
TUNING_DEGREE = 3
LOWEST_HZ, HIGHEST_HZ = 4.0e9, 7.0e9

# ILFD
# The ratio comes from the ILFD bench's own deck at the 7 GHz band. The locking range
# waits for the divider bench.
LOCK_RANGE = 0.10
TRIMS = (-4, 4)

# The trim decks hold the divider alone on the replica bias. With inj_en low the
# oscillator only loads the injection pin, so a DC level at the ring's common mode
# stands in for it; from the operating point the divider's period settles to 0.01 ps
# within 1.5 ns at every corner.
TRIM_SETTLE = 1.5e-9
TRIM_WINDOW = 1.5e-9
TRIM_STEP = 1e-12
TRIM_AGREEMENT = 5e-4
TRIM_LEAST_CYCLES = 4

# Detector
# Edges 20 ps wide through 200 ohm, 1.5 ns cycles. The first edges come while the
# detector is held off, and the enable is released while both inputs are high.
DETECTOR_PERIOD = 1.5e-9
DETECTOR_EDGE = 20e-12
DETECTOR_SOURCE_OHMS = 200
DETECTOR_LATE = 50e-12
DETECTOR_FIRST = 0.4e-9
DETECTOR_RELEASE = 0.75e-9

# Divider latency
# The supply ramps and the run skips the operating point, since the TSPC nodes have no
# DC solution at ff_cold. The buffer's coupling capacitors then start away from their
# bias and settle with 100 kohm and 10 fF, so div_rst is released only after LATENCY_RELEASE
# and the first fdiv edge after it is timed. By then the buffer's delay moves by less than
# 0.4 ps a nanosecond at every corner.
LATENCY_RELEASE = 3e-9
LATENCY_PERIODS_AFTER = 6
LATENCY_P_CODE = 6
LATENCY_SETTLED = 1e-12

# Small-signal sweeps
FILTER_START, FILTER_STOP = 1e4, 1e9
FILTER_FIT_ERROR = 0.02
REPLICA_START, REPLICA_STOP = 1e5, 1e11
POINTS_PER_DECADE = 20

# Divide ratios of the rows
RATIOS = tuple(channel_ratio(channel) for channel in range(7))


class ModelBenchError(RuntimeError):
    pass


def _number(value):
    return f"{value:.6g}"


def _wires(nets):
    return [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]


def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def control_points(vdd, count=CONTROL_POINTS):
    """Evenly spaced control voltages over the pump's range."""
    low, high = osc.CONTROL_MARGIN, vdd - osc.CONTROL_MARGIN
    if not (count >= 2 and high > low):
        raise ValueError(f"no control range at {vdd!r} V with {count!r} points")
    return [low + index * (high - low) / (count - 1) for index in range(count)]


# Readers

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays.

    The header must name the scale and then exactly `names`; every row must hold one
    finite number a column.
    """
    path = Path(path)
    if not path.exists():
        raise ModelBenchError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelBenchError(f"{path}: no data")
    header = lines[0].split()
    if header[1:] != list(names) or header[0] not in ("time", "frequency"):
        raise ModelBenchError(f"{path}: columns {header}, expected a scale and {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        if len(cells) != len(header):
            raise ModelBenchError(f"{path}:{number}: {len(cells)} columns, expected {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError as error:
            raise ModelBenchError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelBenchError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelBenchError(f"{path}: the scale does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def top_filter(text):
    """r1, c1 and c2 of the filter's instance in the top, in ohms and farads."""
    match = re.search(r"^\s*Xlf\s+([^$\n]*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError("no Xlf instance in the top")
    values = dict(re.findall(r"\b(r1|c1|c2)\s*=\s*(\S+)", match.group(1), re.IGNORECASE))
    values = {key.lower(): value for key, value in values.items()}
    missing = [key for key in ("r1", "c1", "c2") if key not in values]
    if missing:
        raise ValueError(f"Xlf lacks {', '.join(missing)}")
    return {key: spice.spice_number(values[key]) for key in ("r1", "c1", "c2")}


# Fits and waveform figures

def filter_impedance(frequency, r1, c1, c2):
    """R1 in series with C1, C2 shunt."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def fit_filter(frequency, impedance):
    """R1, C1 and C2 of the R1-C1 || C2 network nearest a measured impedance.

    Z s (C1 + C2) (1 + s tp) = 1 + s tz is linear in C1 + C2, (C1 + C2) tp and tz, which
    gives the start; Gauss-Newton on the relative error of Z then refines it.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 6:
        raise ValueError("need at least six (frequency, impedance) points of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))
            and np.all(frequency > 0)):
        raise ValueError("frequencies must be positive and values finite")
    s = 2j * np.pi * frequency

    # linear start, each row scaled to order one
    weight = 1 / np.abs(impedance * s)
    matrix = np.column_stack([impedance * s, impedance * s * s, -s]) * weight[:, None]
    target = weight.astype(complex)
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    total, product, zero_time = solution
    if not (total > 0 and product > 0 and zero_time > 0):
        raise ValueError("impedance does not look like R1-C1 || C2")
    c2 = total * (product / total) / zero_time
    c1 = total - c2
    if not (c1 > 0 and c2 > 0):
        raise ValueError("impedance does not look like R1-C1 || C2")
    guess = np.log([zero_time / c1, c1, c2])

    def residual(logs):
        model = filter_impedance(frequency, *np.exp(logs))
        error = model / impedance - 1
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        base = residual(guess)
        jacobian = np.empty((base.size, 3))
        for index in range(3):
            shifted = guess.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        guess = guess + step
        if np.max(np.abs(step)) < 1e-10:
            break
    r1, c1, c2 = np.exp(guess)
    error = np.max(np.abs(filter_impedance(frequency, r1, c1, c2) / impedance - 1))
    return {"r1": float(r1), "c1": float(c1), "c2": float(c2), "largest_error": float(error)}


def corner_frequency(frequency, response):
    """Where |response| first falls 3 dB below its value at the lowest frequency.

    Interpolated in log frequency and dB. The sweep must start well below the corner.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise ValueError("need at least three (frequency, response) points of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))
            and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequencies must rise and values be finite")
    if magnitude[0] <= 0:
        raise ValueError("no response at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    if level[1] < -0.1:
        raise ValueError("the sweep starts too close to the corner")
    below = np.nonzero(level <= -20 * math.log10(math.sqrt(2)))[0]
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB within the sweep")
    index = below[0]
    target = -20 * math.log10(math.sqrt(2))
    left, right = math.log10(frequency[index - 1]), math.log10(frequency[index])
    fraction = (target - level[index - 1]) / (level[index] - level[index - 1])
    return 10 ** (left + fraction * (right - left))


def overlap_width(time, up, down, threshold, start, stop):
    """Width of the one span inside [start, stop] where both up and down are above threshold."""
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise ValueError("the window must end after it starts")
    both = np.minimum(np.asarray(up, dtype=float), np.asarray(down, dtype=float))
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ValueError("no samples in the window")
    window_time, window_both = time[inside], both[inside]
    if window_both[0] > threshold or window_both[-1] > threshold:
        raise ValueError("both outputs are on at an end of the window")
    rises = edges(window_time, window_both, threshold, rising=True)
    falls = edges(window_time, window_both, threshold, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"{rises.size} overlaps start and {falls.size} end in the window, not one")
    if not falls[0] > rises[0]:
        raise ValueError("the overlap ends before it starts")
    return float(falls[0] - rises[0])


def edge_delays(causes, effects):
    """For each effect edge, its delay from the latest cause edge before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise ValueError("need edges on both sides")
    index = np.searchsorted(causes, effects) - 1
    if np.any(index < 0):
        raise ValueError("an effect edge comes before every cause edge")
    return effects - causes[index]


def trim_step(frequencies):
    """Fractional step a trim count from free-running frequencies {trim: f}.

    Least squares of f = f0 (1 + step * trim) over at least two trims.
    """
    if len(frequencies) < 2:
        raise ValueError("need at least two trims")
    trims = np.array(sorted(frequencies), dtype=float)
    values = np.array([frequencies[int(trim)] for trim in trims], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"bad frequencies {frequencies!r}")
    slope, intercept = np.polyfit(trims, values, 1)
    return float(slope / intercept)


def tuning_residuals(law, points):
    """100 (f_law / f - 1) of each (band, vctrl, f) point."""
    return [100 * (law.frequency(vctrl, band) / frequency - 1) for band, vctrl, frequency in points]


def nearest_band(law, vctrl, frequency, bands=range(32)):
    """The band whose law gives frequency nearest at vctrl."""
    return min(bands, key=lambda band: abs(law.frequency(vctrl, band) - frequency))


# Decks

def _bias_lines():
    """Bias block as at the top level, its two other outputs into their loads."""
    return ["Xbias en icp_ref iamp_cp iamp_rep vdd_load 0 bias",
            "Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n",
            "Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n"]


def filter_deck(ctx, values):
    """Filter as instanced in the top, preset low, with the pump off and the replica bias
    on vctrl; a 1 A AC current into vctrl reads its impedance."""
    icp0, icp1 = pump.code_levels(ICP, ctx.vdd)
    lines = [ctx.preamble("model filter impedance at vctrl").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Venable en 0 {vdd}",
             "Xbias en icp_ref iamp_cp iamp_rep vdd 0 bias",
             "Xreplica vctrl vbn vbp iamp_rep en preset vdd 0 replica_bias",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f"Vicp0 icp0 0 {_number(icp0)}", f"Vicp1 icp1 0 {_number(icp1)}",
             "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd 0 cp",
             "Vpreset preset 0 0",
             f"Xlf vctrl vbuf preset vdd 0 lf r1={_number(values['r1'])} "
             f"c1={_number(values['c1'])} c2={_number(values['c2'])}"]
    lines += _wires(["icp_ref", "iamp_cp", "iamp_rep", "vctrl", "vbn", "vbp", "up", "upb",
                     "dn", "dnb", "vbuf"])
    lines += ["",
              "* Only leakage sets vctrl's DC level, so 1 MH holds it at vdd/2; at 10 kHz that",
              "* is 6e10 ohm, six decades above the filter.",
              "Vhold hold 0 {vdd/2}", "Lhold hold vctrl 1e6",
              "Iprobe 0 vctrl dc 0 ac 1",
              ".option rshunt=1e12 reltol=1e-4",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"ac dec {POINTS_PER_DECADE} {_number(FILTER_START)} {_number(FILTER_STOP)}",
              "let resistance = real(v(vctrl))", "let reactance = imag(v(vctrl))",
              "wrdata filter.txt resistance reactance",
              ".endc", ".end", ""]
    return "\n".join(lines)


def replica_deck(ctx):
    """Replica bias with the ring and the divider on vbn and vbp as in the top, AC on vctrl."""
    lines = [ctx.preamble("model replica bias response, vctrl to vbn and vbp").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", "Venable en 0 {vdd}",
             "Vctrl vctrl 0 dc {vdd/2} ac 1"]
    lines += _bias_lines()
    lines += ["Xreplica vctrl vbn vbp iamp_rep en 0 vdd 0 replica_bias",
              "Xvco vbn vbp 0 0 0 0 vdd ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco",
              "Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4", "Cclkout clkout 0 20f",
              "Xilfd ph1 vbn vbp 0 0 0 0 vdd 0 0 0 0 vdd ilfd_p ilfd_n vdd_load 0 ilfd",
              "Xilfd_buffer ilfd_p ilfd_n ilfd_clk vdd_load 0 cml2cmos scale=1",
              f"Cilfd_clk ilfd_clk 0 {ilfd.DIVIDER_CLOCK}"]
    lines += _wires(["icp_ref", "iamp_cp", "iamp_rep", "vctrl", "vbn", "vbp", "ph0", "ph1",
                     "ph2", "ph3", "ph4", "ph5", "clkout", "ilfd_p", "ilfd_n", "ilfd_clk"])
    lines += ["", ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"ac dec {POINTS_PER_DECADE} {_number(REPLICA_START)} {_number(REPLICA_STOP)}",
              "let vbn_real = real(v(vbn))", "let vbn_imag = imag(v(vbn))",
              "let vbp_real = real(v(vbp))", "let vbp_imag = imag(v(vbp))",
              "wrdata replica.txt vbn_real vbn_imag vbp_real vbp_imag",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _clock_pwl(rises, period, edge):
    points = ["0 0"]
    for time in rises:
        start = time - edge / 2
        fall = start + period / 2
        points.append(f"{start:.6e} 0 {start + edge:.6e} {{vdd}} {fall:.6e} {{vdd}} "
                      f"{fall + edge:.6e} 0")
    return " ".join(points)


def detector_times():
    """Rising edges of ref and fdiv, the enable's release and the two measured windows."""
    first, period = DETECTOR_FIRST, DETECTOR_PERIOD
    ref = [first, first + period, first + 2 * period]
    fdiv = [first, first + period, first + 2 * period + DETECTOR_LATE]
    windows = [(ref[1] - period / 4, ref[1] + period / 4),
               (ref[2] - period / 4, ref[2] + period / 4)]
    return ref, fdiv, windows


def detector_deck(ctx):
    """Detector driving the pump at icp 2, edges together and then fdiv 50 ps late."""
    ref, fdiv, windows = detector_times()
    icp0, icp1 = pump.code_levels(ICP, ctx.vdd)
    release = DETECTOR_RELEASE
    stop = windows[-1][1]
    ohms = DETECTOR_SOURCE_OHMS
    lines = [ctx.preamble("model detector reset pulse").rstrip("\n"),
             "Vdd vdd 0 {vdd}",
             f"Vref ref_source 0 pwl({_clock_pwl(ref, DETECTOR_PERIOD, DETECTOR_EDGE)})",
             f"Rref ref_source ref {ohms}",
             f"Vfdiv fdiv_source 0 pwl({_clock_pwl(fdiv, DETECTOR_PERIOD, DETECTOR_EDGE)})",
             f"Rfdiv fdiv_source fdiv {ohms}",
             f"Ven en_source 0 pwl(0 0 {release - 10e-12:.6e} 0 {release + 10e-12:.6e} {{vdd}})",
             f"Ren en_source pfd_en {ohms}",
             "Xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd",
             "Xbias vdd icp_ref iamp_cp iamp_rep vdd 0 bias",
             pump.REPLICA_BIAS_LOAD,
             f"Vicp0 icp0 0 {_number(icp0)}", f"Vicp1 icp1 0 {_number(icp1)}",
             "Vctrl vctrl 0 {vdd/2}",
             "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd 0 cp"]
    lines += _wires(["ref", "fdiv", "up", "upb", "dn", "dnb", "icp_ref", "iamp_cp", "iamp_rep",
                     "vbuf"])
    lines += ["",
              "* The detector's latches give more than one operating point with both inputs",
              "* low; at -40 C Newton wanders between them unless every node has a 1 Tohm shunt",
              ".option method=trap rshunt=1e12",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 1p",
              "let up_v = v(up)", "let down_v = v(dn)",
              "linearize up_v down_v",
              "wrdata detector.txt up_v down_v",
              ".endc", ".end", ""]
    return "\n".join(lines)


def trim_deck(ctx, band, trim):
    """The divider free-running alone on the replica bias at vdd/2."""
    if not -8 <= trim <= 7:
        raise ValueError(f"trim {trim} is not a 4-bit two's complement code")
    levels = {0: "0", 1: "{vdd}"}
    lines = [ctx.preamble(f"model ilfd free-running alone, band {band}, trim {trim}").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vilfd vdd_ilfd 0 {vdd}", "Vload vdd_load 0 {vdd}",
             "Venable en 0 {vdd}", "Vctrl vctrl 0 {vdd/2}"]
    lines += _bias_lines()
    lines += ["Xreplica vctrl vbn vbp iamp_rep en 0 vdd 0 replica_bias",
              "* the oscillator node, at its common mode",
              "Vinj inj 0 {vdd-0.13}",
              "Xilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en "
              "outp outn vdd_ilfd 0 ilfd",
              "Xbuffer outp outn clock vdd_ilfd 0 cml2cmos scale=1",
              f"Cclock clock 0 {ilfd.DIVIDER_CLOCK}",
              "Vinj_en inj_en 0 0"]
    lines += [f"Vband{bit} band{bit} 0 {levels[level]}" for bit, level in enumerate(_bits(band, 5))]
    lines += [f"Vtrim{bit} trim{bit} 0 {levels[level]}"
              for bit, level in enumerate(_bits(trim & 15, 4))]
    lines += _wires(["icp_ref", "iamp_cp", "iamp_rep", "vctrl", "vbn", "vbp", "outp", "outn",
                     "clock"])
    stop = TRIM_SETTLE + TRIM_WINDOW
    lines += ["", ".ic v(xilfd.ring1p)=0.45 v(xilfd.ring1n)=0.6", ".option method=trap",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {_number(TRIM_STEP)} {_number(stop)} 0 {_number(TRIM_STEP)}",
              "let divider = v(outp) - v(outn)", "linearize divider",
              "wrdata trim.txt divider", ".endc", ".end", ""]
    return "\n".join(lines)


def latency_times(frequency):
    period = 1 / frequency
    release = LATENCY_RELEASE
    stop = release + (LATENCY_PERIODS_AFTER) * period
    return period, release, stop


def latency_deck(ctx, frequency, swing):
    """ILFD outputs as a differential sine into its buffer and the divider at P = 14,
    fdiv loaded by the detector's input."""
    period, release, stop = latency_times(frequency)
    amplitude = swing / 2
    bits = _bits(LATENCY_P_CODE, 3)
    levels = {0: "0", 1: "{vdd}"}
    lines = [ctx.preamble("model divider latency, ILFD edge to fdiv edge").rstrip("\n"),
             "Vdd vdd 0 pwl(0 0 50p {vdd})",
             f"Vilfd_p ilfd_p 0 sin({{vdd-{_number(amplitude)}}} {_number(amplitude)} "
             f"{_number(frequency)} 100p)",
             f"Vilfd_n ilfd_n 0 sin({{vdd-{_number(amplitude)}}} {_number(-amplitude)} "
             f"{_number(frequency)} 100p)",
             "Xilfd_buffer ilfd_p ilfd_n ilfd_clk vdd 0 cml2cmos scale=1",
             "Xpdiv ilfd_clk p0 p1 p2 div_rst fdiv cnt_tap vdd 0 pdiv"]
    lines += [f"Vp{bit} p{bit} 0 {levels[level]}" for bit, level in enumerate(bits)]
    lines += [f"Vreset div_rst 0 pwl(0 0 50p {{vdd}} {release - 10e-12:.6e} {{vdd}} "
              f"{release + 10e-12:.6e} 0)",
              "* fdiv's load, the detector's first input inverter",
              "Nfdiv_load_n fdiv_load fdiv 0 0 nmos_lvt nfin=2 l=21n",
              "Nfdiv_load_p fdiv_load fdiv vdd vdd pmos_lvt nfin=1 l=21n"]
    lines += _wires(["ilfd_p", "ilfd_n", "ilfd_clk", "fdiv", "cnt_tap", "fdiv_load", "p0", "p1",
                     "p2", "div_rst"])
    lines += ["", ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 1p uic",
              "let drive = v(ilfd_p) - v(ilfd_n)", "let clock = v(ilfd_clk)",
              "let divided = v(fdiv)",
              "linearize drive clock divided",
              "wrdata latency.txt drive clock divided", ".endc", ".end", ""]
    return "\n".join(lines)


# Band choice

def band_span(periods, low_hz=LOWEST_HZ, high_hz=HIGHEST_HZ, margin=SPAN_MARGIN, bands=32):
    """Lowest and highest band the channels use at vmid, from three probes {band: period in s}.

    The period is taken as quadratic in the band code through the probes and must fall
    as the code rises; the span is widened by margin and held to the codes there are.
    """
    codes = sorted(periods)
    if len(codes) != 3:
        raise ValueError(f"need three probe bands, got {codes}")
    values = [periods[code] for code in codes]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"bad probe periods {periods!r}")
    coefficients = np.polyfit(codes, values, 2)
    grid = np.linspace(0, bands - 1, 10 * (bands - 1) + 1)
    curve = np.polyval(coefficients, grid)
    if np.any(np.diff(curve) >= 0):
        raise ValueError("the probe periods do not fall with the band code")

    def band_for(frequency):
        return float(grid[np.argmin(np.abs(curve - 1 / frequency))])

    ends = sorted((band_for(low_hz), band_for(high_hz)))
    low = max(0, math.floor(ends[0]) - margin)
    high = min(bands - 1, math.ceil(ends[1]) + margin)
    return low, high


def fitted_bands(low, high, count=FITTED_BANDS, avoid=PROBE_BANDS):
    """count bands spread evenly over [low, high], none of them in avoid.

    The probes' runs bear the same names as the fitted bands' runs, so a band that
    would repeat a probe moves one code inwards.
    """
    if not (0 <= low and high - low >= 2 * count):
        raise ValueError(f"span {low} to {high} is too narrow for {count} bands")
    chosen = []
    for index in range(count):
        band = round(low + index * (high - low) / (count - 1))
        inward = 1 if index < count / 2 else -1
        while band in avoid or band in chosen:
            band += inward
        chosen.append(band)
    return tuple(chosen)


def check_band(bands, avoid=PROBE_BANDS):
    """A band midway between the two middle fitted bands, itself neither fitted nor a probe."""
    ordered = sorted(bands)
    middle = len(ordered) // 2
    band = (ordered[middle - 1] + ordered[middle]) // 2
    while band in avoid or band in ordered:
        band += 1
    if band >= ordered[middle]:
        raise ValueError(f"no free band between {ordered[middle - 1]} and {ordered[middle]}")
    return band


# Runs

def measure_filter(ctx):
    values = top_filter(TOP.read_text())
    name = "model_filter"
    ctx.run(filter_deck(ctx, values), name)
    columns = read_columns(ctx.folder / name / "filter.txt", ["resistance", "reactance"])
    fit = fit_filter(columns["frequency"], columns["resistance"] + 1j * columns["reactance"])
    if fit["largest_error"] > FILTER_FIT_ERROR:
        raise ModelBenchError(f"{name}: R1-C1 || C2 misses the impedance by up to "
                              f"{100 * fit['largest_error']:.1f} %")
    return {"drawn": values, "fit": fit, "run": name}


def measure_replica(ctx):
    name = "model_replica_pole"
    ctx.run(replica_deck(ctx), name)
    columns = read_columns(ctx.folder / name / "replica.txt",
                           ["vbn_real", "vbn_imag", "vbp_real", "vbp_imag"])
    frequency = columns["frequency"]
    result = {"run": name}
    for node in ("vbn", "vbp"):
        response = columns[f"{node}_real"] + 1j * columns[f"{node}_imag"]
        result[f"{node}_gain"] = float(np.abs(response[0]))
        result[f"{node}_corner"] = corner_frequency(frequency, response)
    return result


def measure_detector(ctx):
    name = "model_detector_reset"
    _, _, windows = detector_times()
    stop = windows[-1][1]
    ctx.run(detector_deck(ctx), name, simulated_ns=stop * 1e9)
    columns = read_columns(ctx.folder / name / "detector.txt", ["up_v", "down_v"])
    time, up, down = columns["time"], columns["up_v"], columns["down_v"]
    threshold = ctx.vdd / 2
    widths = [overlap_width(time, up, down, threshold, *window) for window in windows]

    # fdiv late: up must rise first, by about the lateness
    start, stop = windows[1]
    inside = (time >= start) & (time <= stop)
    up_rise = edges(time[inside], up[inside], threshold)
    down_rise = edges(time[inside], down[inside], threshold)
    if up_rise.size != 1 or down_rise.size != 1:
        raise ModelBenchError(f"{name}: {up_rise.size} up and {down_rise.size} down pulses "
                              f"with fdiv late, not one each")
    lead = float(down_rise[0] - up_rise[0])
    if not 0.5 * DETECTOR_LATE < lead < 1.5 * DETECTOR_LATE:
        raise ModelBenchError(f"{name}: up leads down by {lead * 1e12:.1f} ps with fdiv "
                              f"{DETECTOR_LATE * 1e12:.0f} ps late")
    return {"together": widths[0], "late": widths[1], "lead": lead, "run": name}


def free_frequency(time, divider, start, stop, agreement=TRIM_AGREEMENT):
    """Mean frequency of rising zero crossings in [start, stop]; both halves must agree."""
    found = ilfd.rising_crossings(list(time), list(divider))
    frequency, cycles = ilfd.window_frequency(found, start, stop)
    if cycles < TRIM_LEAST_CYCLES:
        raise ModelBenchError(f"{cycles} divider cycles in the window, fewer than {TRIM_LEAST_CYCLES}")
    middle = (start + stop) / 2
    first, _ = ilfd.window_frequency(found, start, middle)
    second, _ = ilfd.window_frequency(found, middle, stop)
    if abs(first / second - 1) > agreement:
        raise ModelBenchError(f"divider not settled: {first:.6g} Hz then {second:.6g} Hz")
    return frequency


def measure_ratio(ctx, band, vco_ghz):
    """The ILFD bench's free-running deck at one band, sized from the law's f at vdd/2."""
    name = f"model_ilfd_free_{band}"
    stop = ilfd.SETTLE + ilfd.timing(vco_ghz)[1]
    ctx.run(ilfd.deck(ctx, band, vco_ghz), name, simulated_ns=stop * 1e9)
    result = ilfd.analyse(ilfd.read_wave(ctx.folder / name / ilfd.WAVE), ilfd.SETTLE, stop)
    result["run"] = name
    return result


def trim_name(trim):
    return f"model_ilfd_trim_{'m' if trim < 0 else 'p'}{abs(trim)}"


def measure_trim(ctx, band, trim):
    name = trim_name(trim)
    stop = TRIM_SETTLE + TRIM_WINDOW
    ctx.run(trim_deck(ctx, band, trim), name, simulated_ns=stop * 1e9)
    columns = read_columns(ctx.folder / name / "trim.txt", ["divider"])
    return free_frequency(columns["time"], columns["divider"], TRIM_SETTLE, stop)


def divider_latency(time, drive, clock, divided, threshold, release, settled=LATENCY_SETTLED):
    """ILFD crossing to fdiv edge for the first fdiv edge after release.

    Returns the latency, the buffer's share and the flop's. The buffer's delays over the
    four clock edges before that fdiv edge must agree within settled.
    """
    drive_rises = edges(time, drive, 0.0)
    clock_rises = edges(time, clock, threshold)
    fdiv_rises = edges(time, divided, threshold)
    fdiv_rises = fdiv_rises[fdiv_rises > release]
    if fdiv_rises.size == 0:
        raise ModelBenchError("no fdiv edge after the release")
    edge = fdiv_rises[0]
    launching = clock_rises[clock_rises < edge]
    if launching.size < 4:
        raise ModelBenchError("fewer than four clock edges before the fdiv edge")
    buffer = edge_delays(drive_rises, launching[-4:])
    if np.ptp(buffer) > settled:
        raise ModelBenchError(f"buffer delay not settled: {buffer * 1e12} ps")
    flop = float(edge - launching[-1])
    return {"latency": float(buffer[-1]) + flop, "buffer": float(buffer[-1]), "flop": flop}


def measure_latency(ctx, frequency, swing):
    name = "model_divider_latency"
    _, release, stop = latency_times(frequency)
    ctx.run(latency_deck(ctx, frequency, swing), name, simulated_ns=stop * 1e9)
    columns = read_columns(ctx.folder / name / "latency.txt", ["drive", "clock", "divided"])
    result = divider_latency(columns["time"], columns["drive"], columns["clock"],
                             columns["divided"], ctx.vdd / 2, release)
    result["run"] = name
    return result


# Whole measurement

def measure(ctx, jitter_runs=None):
    """Every parameter of the loop model at ctx's corner, schematic.

    With a dict for jitter_runs, the jitter runs of the 7 GHz band go in the same pool and
    their results into that dict.
    """
    vdd = ctx.vdd
    middle = vdd / 2
    controls = control_points(vdd)
    pool = ThreadPoolExecutor(ctx.workers)
    try:
        # band probes first, the blocks meanwhile
        probes = {band: pool.submit(osc.tuning, ctx, band, [middle]) for band in PROBE_BANDS}
        pump_job = pool.submit(pump.currents, ctx, ICP)
        filter_job = pool.submit(measure_filter, ctx)
        replica_job = pool.submit(measure_replica, ctx)
        detector_job = pool.submit(measure_detector, ctx)

        periods = {band: 1e-9 / job.result()[0][1] for band, job in probes.items()}
        low, high = band_span(periods)
        bands = fitted_bands(low, high)
        check = check_band(bands)
        tuning_jobs = {band: pool.submit(osc.tuning, ctx, band, controls) for band in bands}
        check_controls = [controls[0], middle, controls[-1]]
        check_job = pool.submit(osc.tuning, ctx, check, check_controls)

        points = [(band, vctrl, 1e9 * frequency)
                  for band, job in tuning_jobs.items() for vctrl, frequency in job.result()]
        law = fit_tuning(points, degree=TUNING_DEGREE, centre=middle, low=controls[0], band_degree=2,
                         high=controls[-1])
        if jitter_runs is not None:
            jitter_runs.update(jitter.start(ctx, pool, law))

        # divider at the 7 GHz band
        band = nearest_band(law, middle, TARGET_HZ)
        ratio_job = pool.submit(measure_ratio, ctx, band, law.frequency(middle, band) / 1e9)
        trim_jobs = {trim: pool.submit(measure_trim, ctx, band, trim) for trim in TRIMS}
        free = ratio_job.result()
        latency_job = pool.submit(measure_latency, ctx, free["f_divider"], free["swing_divider"])

        check_points = [(check, vctrl, 1e9 * frequency) for vctrl, frequency in check_job.result()]
        currents = pump_job.result()
        filtered = filter_job.result()
        replica = replica_job.result()
        detector = detector_job.result()
        trims = {trim: job.result() for trim, job in trim_jobs.items()}
        latency = latency_job.result()
        if jitter_runs is not None:
            jitter_runs.update(jitter.collect(jitter_runs))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    fit = filtered["fit"]
    pole_node = min(("vbn", "vbp"), key=lambda node: replica[f"{node}_corner"])
    parameters = Parameters(
        corner=ctx.name, vdd=vdd, tuning=law,
        ilfd=Ilfd(ratio=free["ratio"], trim_step=trim_step(trims), lock_range=LOCK_RANGE),
        pump=Pump(up=currents["up_ua"][1] * 1e-6, down=currents["down_ua"][1] * 1e-6,
                  leakage=currents["leak_na"][1] * 1e-9),
        filter=Filter(r1=fit["r1"], c1=fit["c1"], c2=fit["c2"]),
        reset_pulse=(detector["together"] + detector["late"]) / 2,
        replica_pole=replica[f"{pole_node}_corner"],
        divider_latency=latency["latency"],
        sources={
            "corner": f"{ctx.name}, schematic, cwire {ctx.cwire}",
            "tuning": ", ".join(f"osc_tuning_{band}" for band in bands)
                      + f" ({len(controls)} control voltages each, degree {TUNING_DEGREE} in v, 2 in the band)",
            "tuning_check": f"osc_tuning_{check} (not fitted)",
            "tuning_bands": ", ".join(f"osc_tuning_{band}" for band in PROBE_BANDS)
                            + " at vdd/2, span of the channels' bands",
            "ilfd.ratio": f"{free['run']} (band {band}, inj_en 0, vdd/2)",
            "ilfd.trim_step": ", ".join(trim_name(trim) for trim in TRIMS)
                              + " (divider alone on the replica bias)",
            "ilfd.lock_range": "plan figure, not measured",
            "pump": "pump_currents_icp2 (up, down), pump_leakage_icp2 (leakage), at vdd/2",
            "filter": filtered["run"],
            "reset_pulse": f"{detector['run']} (mean of edges together and fdiv 50 ps late)",
            "replica_pole": f"{replica['run']} (-3 dB of vctrl to {pole_node}, the lower)",
            "divider_latency": f"{latency['run']} (ILFD buffer and pdiv retiming)",
        })

    # what the fits and checks gave
    residuals = tuning_residuals(law, points)
    check_residuals = tuning_residuals(law, check_points)
    print(f"model {ctx.name}: tuning law on bands {', '.join(map(str, bands))} "
          f"(span {low} to {high} from probes at vdd/2)")
    print(f"  largest residual of the fit {max(map(abs, residuals)):.2f} %")
    print(f"  band {check}, not fitted: " + ", ".join(
        f"{vctrl:.3f} V {frequency / 1e9:.3f} GHz ({residual:+.2f} %)"
        for (_, vctrl, frequency), residual in zip(check_points, check_residuals)))
    print(f"  band {band} at vdd/2: law {law.frequency(middle, band) / 1e9:.3f} GHz, "
          f"ilfd run's oscillator {free['f_vco'] / 1e9:.3f} GHz")
    print(f"  ilfd: ratio {free['ratio']:.4f}, trim step {100 * parameters.ilfd.trim_step:.3f} % "
          f"(f at trim " + ", ".join(f"{trim:+d} {value / 1e9:.4f}" for trim, value in sorted(trims.items()))
          + f" GHz), lock range {LOCK_RANGE} (plan figure, not measured)")
    print(f"  pump at vdd/2: up {currents['up_ua'][1]:.2f} uA, down {currents['down_ua'][1]:.2f} uA, "
          f"leakage {currents['leak_na'][1]:+.3f} nA")
    drawn = filtered["drawn"]
    print(f"  filter: R1 {fit['r1']:.1f} ohm, C1 {fit['c1'] * 1e12:.2f} pF, C2 {fit['c2'] * 1e12:.3f} pF "
          f"(drawn {drawn['r1']:.0f} ohm, {drawn['c1'] * 1e12:.0f} pF, {drawn['c2'] * 1e12:.1f} pF "
          f"before scaling); largest error of the fit {100 * fit['largest_error']:.2f} %")
    print(f"  detector overlap: {detector['together'] * 1e12:.1f} ps with edges together, "
          f"{detector['late'] * 1e12:.1f} ps with fdiv 50 ps late (up leading by "
          f"{detector['lead'] * 1e12:.1f} ps)")
    print(f"  replica bias -3 dB: vbn {replica['vbn_corner'] / 1e6:.0f} MHz (gain {replica['vbn_gain']:.3f}), "
          f"vbp {replica['vbp_corner'] / 1e6:.0f} MHz (gain {replica['vbp_gain']:.3f})")
    print(f"  divider latency {latency['latency'] * 1e12:.1f} ps: buffer {latency['buffer'] * 1e12:.1f} ps, "
          f"retiming flop {latency['flop'] * 1e12:.1f} ps")
    return parameters


# Rows

def worst(table):
    """Least and largest bandwidth and least margin of rows (ratio, band, vctrl, kvco,
    bandwidth, margin), each with its ratio."""
    if not table:
        raise ValueError("no rows")
    narrow = min(table, key=lambda row: row[4])
    wide = max(table, key=lambda row: row[4])
    least = min(table, key=lambda row: row[5])
    return {"bw_min": (narrow[4], narrow[0]), "bw_max": (wide[4], wide[0]),
            "pm_min": (least[5], least[0])}


def rows(ctx, parameters):
    """Bandwidth and phase margin over the divide ratios, each on the band the logic picks."""
    table = []
    for ratio in RATIOS:
        band = select_band(parameters, ratio)
        vctrl = parameters.tuning.control_for(ratio * parameters.reference_hz, band)
        if vctrl is None:
            raise ModelBenchError(f"N = {ratio}: band {band} does not reach "
                                  f"{ratio * parameters.reference_hz / 1e9:.2f} GHz")
        kvco = parameters.tuning.gain(vctrl, band)
        view = linear_view(parameters, ratio, band)
        table.append((ratio, band, vctrl, kvco, view.bandwidth(), view.phase_margin()))

    print(f"model {ctx.name}: linear view on the band that the search picks")
    print("    N  band  vctrl V  Kvco GHz/V  bandwidth MHz  margin deg")
    for ratio, band, vctrl, kvco, bandwidth, margin in table:
        print(f"  {ratio:3d}  {band:4d}  {vctrl:7.3f}  {kvco / 1e9:10.2f}  {bandwidth / 1e6:13.2f}  "
              f"{margin:10.1f}")
    found = worst(table)
    print(f"  least bandwidth at N = {found['bw_min'][1]}, largest at N = {found['bw_max'][1]}, "
          f"least margin at N = {found['pm_min'][1]}")
    return {"bw_min_mhz": found["bw_min"][0] / 1e6, "bw_max_mhz": found["bw_max"][0] / 1e6,
            "pm_min_deg": found["pm_min"][0]}


def jitter_rms(ctx, parameters, runs, plot_command):
    """Random jitter estimate at 7.0 GHz (ps), printed with its sources; its spectra go to
    phase_noise.json for the plot."""
    result = jitter.estimate(ctx, parameters, runs, jitter.detector_delay(ctx))
    data = jitter.plot_data(ctx, result, plot_command)
    (ctx.folder / "phase_noise.json").write_text(json.dumps(data, indent=1) + "\n")
    return jitter.report(ctx, result)


def lock_time(ctx, parameters_path):
    """Reset release to lock through the logic around the model, longest over the channels (us).

    A channel that is not locked when its run ends has no lock time, and the row then
    takes the run's length, which is over the limit, so the row fails on it.
    """
    # cocotb and Icarus run as children, so their CPU is the children's, counted across the call
    before = os.times()
    times = logic_lock_time.lock_time(parameters_path, ctx.folder / "model_lock_time")
    after = os.times()
    ctx.count("model_lock_time", 0.0, sum(getattr(after, key) - getattr(before, key)
                                           for key in ("children_user", "children_system", "user", "system")))
    channels = [channel for channel in times if channel != "worst"]
    print(f"model {ctx.name}: lock time from reset release through the logic, "
          f"every channel (model with this corner's parameters)")
    for channel in channels:
        value = times[channel]
        shown = f"{value:.3f} us" if math.isfinite(value) else f"not locked in {logic_lock_time.RUN_US} us"
        print(f"  channel {channel} (N = {16 + 2 * channel}): {shown}")
    worst = times["worst"]
    return worst if math.isfinite(worst) else logic_lock_time.RUN_US
