"""Divider latency: from an ILFD crossing through its buffer and the TSPC divider to the fdiv edge."""

import sys

import numpy as np

import spice
from decks import BlockError, code_bits, number, read_columns, wire_loads

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges  # noqa: E402

# The supply ramps and the run skips the operating point, since the TSPC nodes have no
# DC solution at ff_cold. The buffer's coupling capacitors then start away from their
# bias and settle with 100 kohm and 10 fF, so div_rst is released only after LATENCY_RELEASE
# and the first fdiv edge after it is timed. By then the buffer's delay moves by less than
# 0.4 ps a nanosecond at every corner. That edge came 3.8 to 4.1 periods of the drive
# after the release at tt, ss_hot and ff_cold, so the run ends five periods after it.
LATENCY_RELEASE = 3e-9
LATENCY_PERIODS_AFTER = 5
LATENCY_P_CODE = 6
LATENCY_SETTLED = 1e-12

# Steps of up to 2 ps, about 140 a drive period, on a written grid of 1 ps. At tt the
# latency read 49.82 ps against 49.71 ps at 1 ps steps, for 40 % less CPU.
LATENCY_STEP = 1e-12
LATENCY_LONGEST_STEP = 2e-12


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
    bits = code_bits(LATENCY_P_CODE, 3)
    levels = {0: "0", 1: "{vdd}"}
    lines = [ctx.preamble("model divider latency, ILFD edge to fdiv edge").rstrip("\n"),
             "Vdd vdd 0 pwl(0 0 50p {vdd})",
             f"Vilfd_p ilfd_p 0 sin({{vdd-{number(amplitude)}}} {number(amplitude)} "
             f"{number(frequency)} 100p)",
             f"Vilfd_n ilfd_n 0 sin({{vdd-{number(amplitude)}}} {number(-amplitude)} "
             f"{number(frequency)} 100p)",
             "Xilfd_buffer ilfd_p ilfd_n ilfd_clk vdd 0 cml2cmos scale=1",
             "Xpdiv ilfd_clk p0 p1 p2 div_rst fdiv cnt_tap vdd 0 pdiv"]
    lines += [f"Vp{bit} p{bit} 0 {levels[level]}" for bit, level in enumerate(bits)]
    lines += [f"Vreset div_rst 0 pwl(0 0 50p {{vdd}} {release - 10e-12:.6e} {{vdd}} "
              f"{release + 10e-12:.6e} 0)",
              "* fdiv's load, the detector's first input inverter",
              "Nfdiv_load_n fdiv_load fdiv 0 0 nmos_lvt nfin=2 l=21n",
              "Nfdiv_load_p fdiv_load fdiv vdd vdd pmos_lvt nfin=1 l=21n"]
    lines += wire_loads(["ilfd_p", "ilfd_n", "ilfd_clk", "fdiv", "cnt_tap", "fdiv_load", "p0", "p1",
                     "p2", "div_rst"])
    lines += ["", ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {number(LATENCY_STEP)} {stop:.6e} 0 {number(LATENCY_LONGEST_STEP)} uic",
              "let drive = v(ilfd_p) - v(ilfd_n)", "let clock = v(ilfd_clk)",
              "let divided = v(fdiv)",
              "linearize drive clock divided",
              "wrdata latency.txt drive clock divided", ".endc", ".end", ""]
    return "\n".join(lines)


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
        raise BlockError("no fdiv edge after the release")
    edge = fdiv_rises[0]
    launching = clock_rises[clock_rises < edge]
    if launching.size < 4:
        raise BlockError("fewer than four clock edges before the fdiv edge")
    buffer = edge_delays(drive_rises, launching[-4:])
    if np.ptp(buffer) > settled:
        raise BlockError(f"buffer delay not settled: {buffer * 1e12} ps")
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
