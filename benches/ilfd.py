"""ILFD bench: the divider free-running beside the oscillator that drives it."""

import math
import re

import osc

# Both rings start from the balanced operating point with a kick each, as in the
# oscillator bench, and settle for SETTLE. A start from .ic leaves the idle bank plates
# charged by up to 0.15 V, which their keepers bleed over tens of nanoseconds, so the
# frequencies were still drifting 14 ns after such a start. After the kicks the plates
# start near their level, and after 2 ns only the pulling below moves the ratio.
SETTLE = 2.5e-9

# Both frequencies are then averaged over WINDOW_CYCLES divider cycles at half the
# oscillator's frequency, with STEPS_PER_PERIOD steps an oscillator period, at least as
# fine as the earlier fixed 1 ps at the fastest band (92 steps at ff_cold, band 31). The
# oscillator bench's tuning of the band at vdd/2 sizes both.
# With inj_en = 0 the rings still pull each other a little: at band 31, tt, the ratio
# moved by up to 0.2 % over 20 ns, up or down with the relative phase the kicks set.
WINDOW_CYCLES = 12
STEPS_PER_PERIOD = 100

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
    lines += ["Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias",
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


def timing(vco_ghz):
    """(step, window) in s for an oscillator at vco_ghz."""
    if isinstance(vco_ghz, bool) or not isinstance(vco_ghz, (int, float)) \
            or not math.isfinite(vco_ghz) or vco_ghz <= 0:
        raise ValueError(f"bad oscillator frequency {vco_ghz!r} GHz")
    period = 1e-9 / vco_ghz
    return period / STEPS_PER_PERIOD, 2 * WINDOW_CYCLES * period


def deck(ctx, band, vco_ghz, trim=0, inj_en=False):
    """One transient that writes both rings' differential outputs and the divider's current."""
    step, window = timing(vco_ghz)
    stop = SETTLE + window
    lines = [ctx.preamble(f"ilfd band {band} trim {trim} inj_en {int(inj_en)}").rstrip("\n")]
    lines += fixture(ctx, band, trim, inj_en)

    # a divider node carries the load of an oscillator node, so both take the same kick
    lines += [osc.kick(ctx, band, "Ikick", "ph3", "ph0"),
              osc.kick(ctx, band, "Ikick_ilfd", "xilfd.ring1n", "xilfd.ring1p"),
              ".option method=trap", "", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {_number(step)} {_number(stop)} 0 {_number(step)}",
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
