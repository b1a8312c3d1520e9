"""Detector: the reset pulse of the phase-frequency detector driving its pump."""

import sys

import numpy as np

import spice
from decks import ICP, BlockError, code_levels, number, read_columns, wire_loads
from pump_currents import REPLICA_BIAS_LOAD

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges  # noqa: E402

# Edges 20 ps wide through 200 ohm, 1.5 ns cycles. The first edges come while the
# detector is held off, and the enable is released while both inputs are high. Every
# node rests at its operating point until those first edges, so they come early. A
# shorter cycle would move the overlap with edges together (72.78 ps at 1.5 ns against
# 72.75 ps at 1.0 ns, tt).
DETECTOR_PERIOD = 1.5e-9
DETECTOR_EDGE = 20e-12
DETECTOR_SOURCE_OHMS = 200
DETECTOR_LATE = 50e-12
DETECTOR_FIRST = 0.1e-9
DETECTOR_RELEASE = 0.45e-9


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


DETECTOR_LINE = "Xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd"


def detector_lines(ctx, title, ref, fdiv, period, release):
    """Deck lines of the detector on its pump at icp 2 and vdd/2, driven by rising edges at
    ref and fdiv (s) and released at release."""
    icp0, icp1 = code_levels(ICP, ctx.vdd)
    ohms = DETECTOR_SOURCE_OHMS
    return [ctx.preamble(title).rstrip("\n"),
            "Vdd vdd 0 {vdd}",
            f"Vref ref_source 0 pwl({_clock_pwl(ref, period, DETECTOR_EDGE)})",
            f"Rref ref_source ref {ohms}",
            f"Vfdiv fdiv_source 0 pwl({_clock_pwl(fdiv, period, DETECTOR_EDGE)})",
            f"Rfdiv fdiv_source fdiv {ohms}",
            f"Ven en_source 0 pwl(0 0 {release - 10e-12:.6e} 0 {release + 10e-12:.6e} {{vdd}})",
            f"Ren en_source pfd_en {ohms}",
            DETECTOR_LINE,
            "Xbias vdd icp_ref iamp_cp iamp_rep vdd 0 bias",
            REPLICA_BIAS_LOAD,
            f"Vicp0 icp0 0 {number(icp0)}", f"Vicp1 icp1 0 {number(icp1)}",
            "Vctrl vctrl 0 {vdd/2}",
            "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd 0 cp"]


def detector_deck(ctx):
    """Detector driving the pump at icp 2, edges together and then fdiv 50 ps late."""
    ref, fdiv, windows = detector_times()
    release = DETECTOR_RELEASE
    stop = windows[-1][1]
    lines = detector_lines(ctx, "model detector reset pulse", ref, fdiv, DETECTOR_PERIOD, release)
    lines += wire_loads(["ref", "fdiv", "up", "upb", "dn", "dnb", "icp_ref", "iamp_cp", "iamp_rep",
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
        raise BlockError(f"{name}: {up_rise.size} up and {down_rise.size} down pulses "
                         f"with fdiv late, not one each")
    lead = float(down_rise[0] - up_rise[0])
    if not 0.5 * DETECTOR_LATE < lead < 1.5 * DETECTOR_LATE:
        raise BlockError(f"{name}: up leads down by {lead * 1e12:.1f} ps with fdiv "
                         f"{DETECTOR_LATE * 1e12:.0f} ps late")
    return {"together": widths[0], "late": widths[1], "lead": lead, "run": name}
