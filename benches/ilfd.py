"""ILFD: the divider's free-running ratio beside the ring on the same band, and its latency."""

import math
import sys

import spice
from decks import DIVIDER_CLOCK, code_bits, number
from latency import measure_latency
from ring import kick, replica_reference

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges  # noqa: E402

# Both rings start from the balanced operating point with a kick each, as the ring's
# decks do, and settle for ILFD_SETTLE. A start from .ic leaves the idle bank plates
# charged by up to 0.15 V, which their keepers bleed over tens of nanoseconds, so the
# frequencies were still drifting 14 ns after such a start. After the kicks the plates
# start near their level, and after 2 ns only the pulling below moves the ratio.
ILFD_SETTLE = 2.5e-9

# Both frequencies are then averaged over ILFD_WINDOW_CYCLES divider cycles at half the
# oscillator's frequency, with ILFD_STEPS_PER_PERIOD steps an oscillator period, as the
# jitter bench's ring runs take them. The band's frequency at vdd/2 from the tuning law
# sizes both. At tt, band 26, 70 steps against 100 read the oscillator 0.04 % slower and
# the divider 0.015 % slower, the trapezoidal step's own error, so the ratio rose by
# 0.025 %, a tenth of what the pulling below moves it, for 40 % less CPU.
# With inj_en = 0 the rings still pull each other a little: at band 31, tt, the ratio
# moved by up to 0.2 % over 20 ns, up or down with the relative phase the kicks set.
ILFD_WINDOW_CYCLES = 12
ILFD_STEPS_PER_PERIOD = 70

# Checks of a measured case
ILFD_LEAST_CYCLES = 6
ILFD_LEAST_SWING = 0.1
ILFD_SETTLED = 0.003
ILFD_DRIFT = 0.02

ILFD_WAVE = "ilfd_wave.txt"


class IlfdError(RuntimeError):
    pass


def ilfd_fixture(ctx, band, trim=0, inj_en=False):
    """Oscillator, replica bias, divider and both buffers as at the top level."""
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} is not a 5-bit code")
    if not -8 <= trim <= 7:
        raise ValueError(f"trim {trim} is not a 4-bit two's complement code")
    netlist = ctx.netlist.read_text()

    # The divider and its buffer have their own supply, so its current is their power.
    lines = ["Vdd vdd 0 {vdd}", "Vilfd vdd_ilfd 0 {vdd}", "Vload vdd_load 0 {vdd}",
             "Venable en 0 {vdd}", "Vctrl vctrl 0 {vdd/2}"]
    lines += replica_reference(netlist)
    lines += ["Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias",
              "Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco",
              "Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4", "Cclkout clkout 0 20f"]

    lines += ["Xilfd ph1 vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en "
              "outp outn vdd_ilfd 0 ilfd",
              "Xbuffer outp outn clock vdd_ilfd 0 cml2cmos scale=1",
              f"Cclock clock 0 {DIVIDER_CLOCK}"]

    levels = {0: "0", 1: "{vdd}"}
    lines += [f"Vband{bit} band{bit} 0 {levels[level]}" for bit, level in enumerate(code_bits(band, 5))]
    lines += [f"Vtrim{bit} trim{bit} 0 {levels[level]}" for bit, level in enumerate(code_bits(trim & 15, 4))]
    lines.append(f"Vinj_en inj_en 0 {levels[1 if inj_en else 0]}")
    return lines


def ilfd_timing(vco_ghz):
    """(step, window) in s for an oscillator at vco_ghz."""
    if isinstance(vco_ghz, bool) or not isinstance(vco_ghz, (int, float)) \
            or not math.isfinite(vco_ghz) or vco_ghz <= 0:
        raise ValueError(f"bad oscillator frequency {vco_ghz!r} GHz")
    period = 1e-9 / vco_ghz
    return period / ILFD_STEPS_PER_PERIOD, 2 * ILFD_WINDOW_CYCLES * period


def ilfd_deck(ctx, band, vco_ghz, trim=0, inj_en=False):
    """One transient that writes both rings' differential outputs and the divider's current."""
    step, window = ilfd_timing(vco_ghz)
    stop = ILFD_SETTLE + window
    lines = [ctx.preamble(f"ilfd band {band} trim {trim} inj_en {int(inj_en)}").rstrip("\n")]
    lines += ilfd_fixture(ctx, band, trim, inj_en)

    # a divider node carries the load of an oscillator node, so both take the same kick
    lines += [kick(ctx, band, "Ikick", "ph3", "ph0"),
              kick(ctx, band, "Ikick_ilfd", "xilfd.ring1n", "xilfd.ring1p"),
              ".option method=trap", "", ".control",
              "set wr_singlescale", "set wr_vecnames",
              f"tran {number(step)} {number(stop)} 0 {number(step)}",
              "let vco = v(ph0) - v(ph3)",
              "let divider = v(outp) - v(outn)",
              "let current = -i(vilfd)",
              "linearize vco divider current",
              f"wrdata {ILFD_WAVE} vco divider current",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ilfd_read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    text = path.read_text().split("\n")
    names = text[0].split()
    rows = [[float(cell) for cell in line.split()] for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise IlfdError(f"{path}: malformed wave file")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def window_frequency(crossings, start, stop):
    """Mean frequency and cycle count over the crossings inside [start, stop]."""
    inside = [time for time in crossings if start <= time <= stop]
    if len(inside) < 2:
        raise IlfdError(f"{len(inside)} crossings between {start:.3g} s and {stop:.3g} s")
    return float((len(inside) - 1) / (inside[-1] - inside[0])), len(inside) - 1


def ilfd_analyse(wave, start, stop):
    """Frequencies, ratio, swing and current of one case.

    Raises unless both rings oscillate over the window and the ratio of its two halves
    agrees within ILFD_SETTLED. The rings themselves may still drift together by up to
    ILFD_DRIFT while the replica bias settles.
    """
    times = wave["time"]
    middle = (start + stop) / 2
    result = {}
    halves = {}
    for name in ("vco", "divider"):
        values = wave[name]
        selected = [value for time, value in zip(times, values) if start <= time <= stop]
        swing = (max(selected) - min(selected)) / 2 if selected else 0.0
        if swing < ILFD_LEAST_SWING:
            raise IlfdError(f"{name} does not oscillate (swing {swing:.3f} V)")
        crossings = edges(times, values, 0.0)
        mean, cycles = window_frequency(crossings, start, stop)
        if cycles < ILFD_LEAST_CYCLES:
            raise IlfdError(f"{name}: {cycles} cycles in the window, fewer than {ILFD_LEAST_CYCLES}")
        first, _ = window_frequency(crossings, start, middle)
        second, _ = window_frequency(crossings, middle, stop)
        if abs(first / second - 1) > ILFD_DRIFT:
            raise IlfdError(f"{name} not settled: {first:.6g} Hz then {second:.6g} Hz")
        halves[name] = (first, second)
        result[f"f_{name}"] = mean
        result[f"swing_{name}"] = swing
    early = 2 * halves["divider"][0] / halves["vco"][0]
    late = 2 * halves["divider"][1] / halves["vco"][1]
    if abs(early / late - 1) > ILFD_SETTLED:
        raise IlfdError(f"ratio not settled: {early:.5f} then {late:.5f}")
    current = [value for time, value in zip(times, wave["current"]) if start <= time <= stop]
    result["current"] = sum(current) / len(current)
    result["ratio"] = 2 * result["f_divider"] / result["f_vco"]
    if not math.isfinite(result["ratio"]):
        raise IlfdError("ratio is not finite")
    return result


# The locking range comes from the divider's staircase (ilfd_range). LOCK_RANGE is the
# planned range, used only where a behavioural divider stands in for the ILFD.
LOCK_RANGE = 0.10


def measure_ratio(ctx, band, vco_ghz):
    """The ILFD's free-running deck at one band, sized from the law's f at vdd/2."""
    name = f"model_ilfd_free_{band}"
    stop = ILFD_SETTLE + ilfd_timing(vco_ghz)[1]
    ctx.run(ilfd_deck(ctx, band, vco_ghz), name, simulated_ns=stop * 1e9)
    result = ilfd_analyse(ilfd_read_wave(ctx.folder / name / ILFD_WAVE), ILFD_SETTLE, stop)
    result["run"] = name
    return result


def measure_divider(ctx, band, vco_ghz):
    """The ILFD's free-running run, then the divider latency at its frequency and swing."""
    free = measure_ratio(ctx, band, vco_ghz)
    return free, measure_latency(ctx, free["f_divider"], free["swing_divider"])
