"""Behavioural oscillator and dividers for the loop's settling run."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from model.linear import Loop, fit_second_order, size_filter  # noqa: E402

EDGE_TIME = 20e-12
OUTPUT_OHMS = 50.0
LINE_OHMS = 50.0


def _number(value):
    return f"{value:.12g}"


def _check_fit(fit, vdd):
    points = [(float(vctrl), float(frequency)) for vctrl, frequency in fit]
    if len(points) < 2:
        raise ValueError("the fit needs at least two (vctrl, f) points")
    for vctrl, frequency in points:
        if not (math.isfinite(vctrl) and math.isfinite(frequency)):
            raise ValueError(f"fit point ({vctrl}, {frequency}) is not finite")
        if frequency <= 0:
            raise ValueError(f"fit frequency {frequency} at {vctrl} V is not positive")
        if not 0 <= vctrl <= vdd:
            raise ValueError(f"fit control voltage {vctrl} V lies outside 0 to {vdd} V")
    for (left, _), (right, _) in zip(points, points[1:]):
        if right <= left:
            raise ValueError("fit control voltages must rise strictly")
    return points


def vco_divider_text(name, fit, n, vdd, latency=0.5e-9, phase0=0.0, delay_phase=False):
    """ngspice subcircuit NAME (vctrl fdiv vdd vss): VCO phase from f(vctrl), divided by n.

    fit is a list of (vctrl in V, f in Hz), interpolated piecewise-linearly and held
    flat beyond its ends. The instance parameters latency (s) and phase0 (cycles of
    fdiv at time 0) default to the arguments. fdiv rises where the divided phase
    crosses an integer, latency later.

    With delay_phase the line delays the phase, node delayed, and the edges are formed
    after it, so a run may step coarsely away from fdiv's own edges.
    """
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError(f"divide ratio {n!r} is not a positive integer")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not positive")
    if not (math.isfinite(latency) and latency > 0):
        raise ValueError("latency must be positive (the delay line cannot be zero)")
    if not math.isfinite(phase0):
        raise ValueError("phase0 is not finite")
    points = _check_fit(fit, vdd)

    # Flat ends, so a railed control holds the end frequency
    table = [(points[0][0] - 1.0, points[0][1])] + points + [(points[-1][0] + 1.0, points[-1][1])]
    pairs = ", ".join(f"{_number(vctrl)}, {_number(frequency / 1e9)}" for vctrl, frequency in table)

    # Edge steepness for a 10-90 % rise of EDGE_TIME at the middle of the fit
    middle = 0.5 * (points[0][1] + points[-1][1]) / n
    steepness = 2 * math.atanh(0.8) / (2 * math.pi * middle * EDGE_TIME)

    edges = f"v(vdd,vss)*0.5*(1 + tanh({_number(steepness)}*sin(6.283185307179586*v(SOURCE))))"
    if delay_phase:
        latency_lines = f"""\
* divider latency, on the phase
* A matched line driven from an ideal source delays the phase exactly, and the edges
* are formed after it. The line starts settled, so no edge comes in the first latency.
Bcopy copy vss V = v(phase,vss)
Tlatency copy vss delayed vss Z0={_number(LINE_OHMS)} TD={{latency}}
Rterminate delayed vss {_number(LINE_OHMS)}

* output
Bout drive vss V = {edges.replace("SOURCE", "delayed,vss")}
"""
    else:
        latency_lines = f"""\
* edge train
Bedge edge vss V = {edges.replace("SOURCE", "phase")}

* divider latency
* A matched line driven from an ideal source delays the edges exactly. Edges due in
* the first latency after time 0 are not produced, since the line starts settled.
Tlatency edge vss delayed vss Z0={_number(LINE_OHMS)} TD={{latency}}
Rterminate delayed vss {_number(LINE_OHMS)}

* output
Bout drive vss V = v(delayed,vss)
"""

    return f"""\
.subckt {name} vctrl fdiv vdd vss latency={_number(latency)} phase0={_number(phase0)}
* oscillator frequency in GHz
Bfrequency frequency vss V = pwl(v(vctrl,vss), {pairs})

* divided phase in cycles
* The phase stays unwrapped: the integrator is linear, so trap integrates it exactly
* for a piecewise-linear input, and a thousand cycles in double precision keep 1e-13
* of a cycle. At the operating point a conductance holds it at phase0 instead.
Cphase phase vss 1n
Bphase vss phase I = time > 0 ? v(frequency)/{n} : 1e-6*(phase0 - v(phase))

{latency_lines}Rout drive fdiv {_number(OUTPUT_OHMS)}
.ends {name}
"""


# Loop run and its comparison with the linear view

LOOP_DECK = Path(__file__).resolve().parent / "loop_behavioural.sp"
CYCLE = re.compile(r"^cycle\s+(\d+)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_deck(deck, folder, name, timeout=3600):
    """Run a deck with no device models; return (log text, figures, cpu seconds)."""
    found, cpu = spice.run(deck, folder, name, timeout, devices=False)
    return (Path(folder) / f"{name}.log").read_text(errors="replace"), found, cpu


def cycle_errors(text):
    """Per-cycle phase errors (s) printed by the loop deck, in cycle order."""
    pairs = [(int(index), float(value)) for index, value in CYCLE.findall(text)]
    if not pairs:
        raise ValueError("no cycle lines in the log")
    indices = [index for index, _ in pairs]
    if indices != list(range(len(pairs))):
        raise ValueError("cycle lines are missing or out of order")
    return np.array([value for _, value in pairs]) * 1e-12


def compare(errors, loop, frequency_offset, period=4e-9):
    """Figures comparing a settling run's per-cycle errors with the linear view.

    Cycle 0 is the first comparison after release and sets the initial error.
    """
    errors = np.asarray(errors, dtype=float)
    times = np.arange(errors.size) * period
    predicted = loop.error_response(times, errors[0], frequency_offset)
    natural, damping = fit_second_order(times, errors)
    linear_natural, linear_damping = fit_second_order(times, predicted)
    textbook_natural, textbook_damping = loop.natural()
    return {
        "natural_mhz": natural / 1e6,
        "damping": damping,
        "linear_natural_mhz": linear_natural / 1e6,
        "linear_damping": linear_damping,
        "textbook_natural_mhz": textbook_natural / 1e6,
        "textbook_damping": textbook_damping,
        "peak_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "linear_peak_error_ps": float(np.max(np.abs(predicted))) * 1e12,
        "largest_difference_pct": 100 * float(np.max(np.abs(errors - predicted)) / np.max(np.abs(errors))),
    }


def main():
    root = Path(__file__).resolve().parent.parent
    text, found, cpu = run_deck(LOOP_DECK.read_text(), root / "build" / "behavioural" / "loop", "loop")
    for key, value in found.items():
        if key.startswith("behavioural."):
            print(f"{key} = {value:.6g}")

    # Same loop in the linear view: the behavioural oscillator has no replica or ILFD pole
    r1, c1, c2 = size_filter(21e9, 100e-6, 28)
    loop = Loop(100e-6, 21e9, 28, r1, c1, c2, replica_pole=None, ilfd_pole=None)
    for key, value in compare(cycle_errors(text), loop, -0.01).items():
        if f"behavioural.{key}" not in found:
            print(f"behavioural.{key} = {value:.6g}")
    print(f"behavioural.cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
