"""ILFD bench: the divider free-running beside the oscillator that drives it."""

import math
import re

# Both rings and the replica bias settle for SETTLE; both frequencies are then averaged
# over the same window, long enough for six divider cycles at 0.7 GHz.
SETTLE = 5e-9
WINDOW = 9e-9
STEP = 1e-12

# Checks of a measured case
LEAST_CYCLES = 6
LEAST_SWING = 0.1
SETTLED = 0.003
DRIFT = 0.02

# The divider's clock input, as the cml2cmos deck measures it at tt
DIVIDER_CLOCK = "3.6f"

WAVE = "ilfd_wave.txt"


class IlfdError(RuntimeError):
    pass


def _number(value):
    return f"{value:.6g}"


def _has_subckt(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text, re.IGNORECASE | re.MULTILINE) is not None


def _bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def fixture(ctx, band, trim=0, inj_en=False):
    """Oscillator, replica bias, divider and both buffers as at the top level."""
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} is not a 5-bit code")
    if not -8 <= trim <= 7:
        raise ValueError(f"trim {trim} is not a 4-bit two's complement code")
    netlist = ctx.netlist.read_text()

    # The divider and its buffer have their own supply, so its current is their power.
    lines = ["Vdd vdd 0 {vdd}", "Vilfd vdd_ilfd 0 {vdd}", "Vload vdd_load 0 {vdd}",
             "Venable en 0 {vdd}", "Vctrl vctrl 0 {vdd/2}"]
    if _has_subckt(netlist, "bias"):
        lines += ["Xbias en icp_ref iamp_cp ibias vdd_load 0 bias",
                  "Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n",
                  "Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n"]
    else:
        lines.append("Ibias vdd_load ibias 10u")
    lines += ["Xreplica vctrl vbn vbp ibias en vdd 0 replica_bias",
              "Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco",
              "Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4", "Cclkout clkout 0 20f"]

    lines += ["Xilfd ph1 vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en "
              "outp outn vdd_ilfd 0 ilfd",
              "Xbuffer outp outn clock vdd_ilfd 0 cml2cmos scale=1",
              f"Cclock clock 0 {DIVIDER_CLOCK}"]

    levels = {0: "0", 1: "{vdd}"}
    lines += [f"Vband{bit} band{bit} 0 {levels[level]}" for bit, level in enumerate(_bits(band, 5))]
    lines += [f"Vtrim{bit} trim{bit} 0 {levels[level]}" for bit, level in enumerate(_bits(trim & 15, 4))]
    lines.append(f"Vinj_en inj_en 0 {levels[1 if inj_en else 0]}")
    return lines


def deck(ctx, band, trim=0, inj_en=False):
    """One transient that writes both rings' differential outputs and the divider's current."""
    stop = SETTLE + WINDOW
    lines = [ctx.preamble(f"ilfd band {band} trim {trim} inj_en {int(inj_en)}").rstrip("\n")]
    lines += fixture(ctx, band, trim, inj_en)
    # Starting points off the rails; a node held at vdd stalls the operating point.
    lines += [".ic v(ph0)=0.45 v(ph3)=0.6 v(xilfd.ring1p)=0.45 v(xilfd.ring1n)=0.6",
              ".option method=trap", "", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {_number(STEP)} {_number(stop)} 0 {_number(STEP)}",
              "let vco = v(ph0) - v(ph3)",
              "let divider = v(outp) - v(outn)",
              "let current = -i(vilfd)",
              "linearize vco divider current",
              f"wrdata {WAVE} vco divider current",
              ".endc", ".end", ""]
    return "\n".join(lines)


# Analysis

def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    text = path.read_text().split("\n")
    names = text[0].split()
    rows = [[float(cell) for cell in line.split()] for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise IlfdError(f"{path}: malformed wave file")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def rising_crossings(times, values):
    """Times where values pass upward through zero, interpolated."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            fraction = -before / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def window_frequency(crossings, start, stop):
    """Mean frequency and cycle count over the crossings inside [start, stop]."""
    inside = [time for time in crossings if start <= time <= stop]
    if len(inside) < 2:
        raise IlfdError(f"{len(inside)} crossings between {start:.3g} s and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0]), len(inside) - 1


def analyse(wave, start, stop):
    """Frequencies, ratio, swing and current of one case.

    Raises unless both rings oscillate over the window and the ratio of its two halves
    agrees within SETTLED. The rings themselves may still drift together by up to DRIFT
    while the replica bias settles.
    """
    times = wave["time"]
    middle = (start + stop) / 2
    result = {}
    halves = {}
    for name in ("vco", "divider"):
        values = wave[name]
        selected = [value for time, value in zip(times, values) if start <= time <= stop]
        swing = (max(selected) - min(selected)) / 2 if selected else 0.0
        if swing < LEAST_SWING:
            raise IlfdError(f"{name} does not oscillate (swing {swing:.3f} V)")
        crossings = rising_crossings(times, values)
        mean, cycles = window_frequency(crossings, start, stop)
        if cycles < LEAST_CYCLES:
            raise IlfdError(f"{name}: {cycles} cycles in the window, fewer than {LEAST_CYCLES}")
        first, _ = window_frequency(crossings, start, middle)
        second, _ = window_frequency(crossings, middle, stop)
        if abs(first / second - 1) > DRIFT:
            raise IlfdError(f"{name} not settled: {first:.6g} Hz then {second:.6g} Hz")
        halves[name] = (first, second)
        result[f"f_{name}"] = mean
        result[f"swing_{name}"] = swing
    early = 2 * halves["divider"][0] / halves["vco"][0]
    late = 2 * halves["divider"][1] / halves["vco"][1]
    if abs(early / late - 1) > SETTLED:
        raise IlfdError(f"ratio not settled: {early:.5f} then {late:.5f}")
    current = [value for time, value in zip(times, wave["current"]) if start <= time <= stop]
    result["current"] = sum(current) / len(current)
    result["ratio"] = 2 * result["f_divider"] / result["f_vco"]
    if not math.isfinite(result["ratio"]):
        raise IlfdError("ratio is not finite")
    return result


# Measurements

def free_running(ctx, bands=(0, 15, 31), trim=0):
    """{band: analysis} with inj_en = 0 at vctrl = vdd/2."""
    bands = list(bands)
    jobs = [(deck(ctx, band, trim, inj_en=False), f"ilfd_free_{band}", (SETTLE + WINDOW) * 1e9)
            for band in bands]
    ctx.run_many(jobs)
    return {band: analyse(read_wave(ctx.folder / name / WAVE), SETTLE, SETTLE + WINDOW)
            for band, (_, name, _) in zip(bands, jobs)}


def ratio(ctx, bands=(0, 15, 31)):
    """{band: 2 f_ilfd / f_vco} free-running (inj_en = 0) at vctrl = vdd/2."""
    return {band: result["ratio"] for band, result in free_running(ctx, bands).items()}
