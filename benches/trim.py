"""ILFD trim: the free-running divider at two trims on the replica bias, and the step between them."""

import sys

import numpy as np

import spice
from decks import DIVIDER_CLOCK, BlockError, bias_lines, code_bits, number, read_columns, wire_loads
from ilfd import window_frequency

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges  # noqa: E402

TRIMS = (-4, 4)

# The trim decks hold the divider alone on the replica bias. With inj_en low the
# oscillator only loads the injection pin, so a DC level at the ring's common mode
# stands in for it. From the operating point the divider's period comes within 0.025 ps
# of its value at 3 ns by 0.75 ns at every corner, and then shortens by about 0.003 ps
# a cycle, so a window's frequency moves by a few parts in 1e5 with where it sits.
TRIM_SETTLE = 0.75e-9
TRIM_WINDOW = 1.5e-9
TRIM_STEP = 1e-12
TRIM_AGREEMENT = 5e-4
TRIM_LEAST_CYCLES = 4

# The solver's steps go up to twice the written grid, about 140 a divider period. At tt
# both trims then read 0.013 % slower and the trim step 1.1627 % against 1.1630 %, for
# 40 % less CPU. The step's error is common to both trims, so it drops out of the step.
TRIM_LONGEST_STEP = 2e-12


def trim_deck(ctx, band, trim):
    """The divider free-running alone on the replica bias at vdd/2."""
    if not -8 <= trim <= 7:
        raise ValueError(f"trim {trim} is not a 4-bit two's complement code")
    levels = {0: "0", 1: "{vdd}"}
    lines = [ctx.preamble(f"model ilfd free-running alone, band {band}, trim {trim}").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vilfd vdd_ilfd 0 {vdd}", "Vload vdd_load 0 {vdd}",
             "Venable en 0 {vdd}", "Vctrl vctrl 0 {vdd/2}"]
    lines += bias_lines()
    lines += ["Xreplica vctrl vbn vbp iamp_rep en 0 vdd 0 replica_bias",
              "* the oscillator node, at its common mode",
              "Vinj inj 0 {vdd-0.13}",
              "Xilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en "
              "outp outn vdd_ilfd 0 ilfd",
              "Xbuffer outp outn clock vdd_ilfd 0 cml2cmos scale=1",
              f"Cclock clock 0 {DIVIDER_CLOCK}",
              "Vinj_en inj_en 0 0"]
    lines += [f"Vband{bit} band{bit} 0 {levels[level]}" for bit, level in enumerate(code_bits(band, 5))]
    lines += [f"Vtrim{bit} trim{bit} 0 {levels[level]}"
              for bit, level in enumerate(code_bits(trim & 15, 4))]
    lines += wire_loads(["icp_ref", "iamp_cp", "iamp_rep", "vctrl", "vbn", "vbp", "outp", "outn",
                     "clock"])
    stop = TRIM_SETTLE + TRIM_WINDOW
    lines += ["", ".ic v(xilfd.ring1p)=0.45 v(xilfd.ring1n)=0.6", ".option method=trap",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {number(TRIM_STEP)} {number(stop)} 0 {number(TRIM_LONGEST_STEP)}",
              "let divider = v(outp) - v(outn)", "linearize divider",
              "wrdata trim.txt divider", ".endc", ".end", ""]
    return "\n".join(lines)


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


def free_frequency(time, divider, start, stop, agreement=TRIM_AGREEMENT):
    """Mean frequency of rising zero crossings in [start, stop]; both halves must agree."""
    found = edges(time, divider, 0.0)
    frequency, cycles = window_frequency(found, start, stop)
    if cycles < TRIM_LEAST_CYCLES:
        raise BlockError(f"{cycles} divider cycles in the window, fewer than {TRIM_LEAST_CYCLES}")
    middle = (start + stop) / 2
    first, _ = window_frequency(found, start, middle)
    second, _ = window_frequency(found, middle, stop)
    if abs(first / second - 1) > agreement:
        raise BlockError(f"divider not settled: {first:.6g} Hz then {second:.6g} Hz")
    return frequency


def trim_name(trim):
    return f"model_ilfd_trim_{'m' if trim < 0 else 'p'}{abs(trim)}"


def measure_trim(ctx, band, trim):
    name = trim_name(trim)
    stop = TRIM_SETTLE + TRIM_WINDOW
    ctx.run(trim_deck(ctx, band, trim), name, simulated_ns=stop * 1e9)
    columns = read_columns(ctx.folder / name / "trim.txt", ["divider"])
    return free_frequency(columns["time"], columns["divider"], TRIM_SETTLE, stop)
