"""Charge pump measurements: currents over the control range, leakage, up/down mismatch, ripple."""

import math
import re
import statistics

import mismatch as mismatch_draw

# Bench ends of the control range, in volts from each rail
RANGE_MARGIN = 0.15
REFERENCE_HZ = 250e6

# Load of the replica bias's reference input, standing in for that block
REPLICA_BIAS_LOAD = "Nreplica_load iamp_rep iamp_rep 0 0 nmos_lvt nfin=2 l=84n"

STATES = {"up": (1, 0), "down": (0, 1), "off": (0, 0), "both": (1, 1)}


def control_points(vdd):
    """vctrl at the bottom, middle and top of the pump's range."""
    if not (math.isfinite(vdd) and vdd > 2 * RANGE_MARGIN):
        raise ValueError(f"supply {vdd!r} leaves no control range")
    return (RANGE_MARGIN, vdd / 2, vdd - RANGE_MARGIN)


def code_levels(icp, vdd):
    """Levels of icp0 and icp1 for a code 0 to 3."""
    if isinstance(icp, bool) or icp not in (0, 1, 2, 3):
        raise ValueError(f"icp code {icp!r} is not 0, 1, 2 or 3")
    return (vdd * (icp & 1), vdd * (icp >> 1))


def _bench(ctx, title, icp, pump="cp", loop_filter=False, hold_dummy=False):
    """Bias and pump with vctrl forced by a source, switches set by alter.

    loop_filter adds the filter with preset low. hold_dummy holds the dummy node at
    vctrl, as the buffer and its capacitor do through a short pulse; without it a
    switch held on drains the dummy node to a rail.
    """
    vdd = ctx.vdd
    icp0, icp1 = code_levels(icp, vdd)
    filter_lines = "Vpreset preset 0 0\nXlf vctrl vbuf preset vdd 0 lf\n" if loop_filter else ""
    if hold_dummy:
        filter_lines += "Ehold vbuf 0 vctrl 0 1\n"
    return f"""{ctx.preamble(title)}
Vdd vdd 0 {vdd}
Xbias vdd icp_ref iamp iamp_rep vdd 0 bias
{REPLICA_BIAS_LOAD}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vctrl vctrl 0 {vdd / 2}
Xcp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd 0 {pump}
{filter_lines}
* The shunt and the tighter reltol help the operating points converge at -40 C
.option rshunt=1e12 reltol=1e-4
"""


def _set_state(state, vdd):
    up, down = STATES[state]
    return (f"alter vup dc = {up * vdd}\nalter vupb dc = {(1 - up) * vdd}\n"
            f"alter vdn dc = {down * vdd}\nalter vdnb dc = {(1 - down) * vdd}\n")


def currents(ctx, icp=2):
    """Up and down currents at vctrl = 0.15 V, vdd/2 and vdd - 0.15 V, switches held on,
    and the leakage into vctrl with both off, with the bias feeding the pump at the corner.

    Currents are positive out of the pump: the up current flows into vctrl and the
    down current out of it. Leakage is signed, positive into vctrl, and includes the
    filter's preset switches.
    """
    points = control_points(ctx.vdd)
    found = {}
    for loop_filter, states in ((False, ("up", "down")), (True, ("off",))):
        lines = [".control"]
        for index, vctrl in enumerate(points):
            lines.append(f"alter vctrl dc = {vctrl}")
            for state in states:
                lines.append(_set_state(state, ctx.vdd).rstrip())
                lines.append("op")
                lines.append(f"let pump_{state}_{index} = i(vctrl)")
                lines.append(f"print pump_{state}_{index}")
        lines += [".endc", ".end"]
        name = f"pump_{'leakage' if loop_filter else 'currents'}_icp{icp}"
        deck = (_bench(ctx, f"pump {name}", icp, loop_filter=loop_filter,
                       hold_dummy=not loop_filter) + "\n".join(lines) + "\n")
        found.update(ctx.run(deck, name))

    def value(state, index):
        key = f"pump_{state}_{index}"
        if key not in found:
            raise RuntimeError(f"pump currents: {key} missing from the log")
        return found[key]

    up = [value("up", index) * 1e6 for index in range(3)]
    down = [-value("down", index) * 1e6 for index in range(3)]
    leak = [value("off", index) * 1e9 for index in range(3)]
    for current in up + down:
        if current <= 0:
            raise RuntimeError(f"pump currents: a held-on switch gave {current:.3g} uA")
    return {
        "corner": ctx.name,
        "icp": icp,
        "vctrl_v": points,
        "up_ua": up,
        "down_ua": down,
        "mismatch_pct": [100 * (a - b) / ((a + b) / 2) for a, b in zip(up, down)],
        "leak_na": leak,
        "leak_worst_na": worst(leak),
    }


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def mismatch(ctx, icp=2, seeds=range(1, 21)):
    """Net current with both switches on, as a share of the nominal up current, at
    vdd/2 over mismatch seeds of the pump's devices; returns the list, mean and sigma."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise ValueError("need at least two seeds for a sigma")
    with open(ctx.netlist) as handle:
        pump = mismatch_draw.subcircuit_text(handle.read(), "cp")

    jobs = []
    for seed in seeds + [None]:
        name = "cp_nominal" if seed is None else f"cp_seed{seed}"
        text = (mismatch_draw.with_mismatch(pump, seed, name) if seed is not None else
                re.sub(r"^\.subckt\s+cp\b", f".subckt {name}", pump, flags=re.IGNORECASE))
        text = re.sub(r"^\.ends\b.*$", ".ends", text, flags=re.IGNORECASE | re.MULTILINE)
        state = "up" if seed is None else "both"
        deck = (_bench(ctx, f"pump mismatch, {name}", icp, pump=name, hold_dummy=True)
                + text + "\n.control\n"
                + _set_state(state, ctx.vdd) + "op\nlet pump_net = i(vctrl)\nprint pump_net\n.endc\n.end\n")
        jobs.append((deck, f"pump_mismatch_{name}", 0.0))
    results = ctx.run_many(jobs)
    for result, (_, name, _) in zip(results, jobs):
        if "pump_net" not in result:
            raise RuntimeError(f"pump mismatch: no current from {name}")
    nominal_up = results[-1]["pump_net"]
    if nominal_up <= 0:
        raise RuntimeError(f"pump mismatch: nominal up current {nominal_up:.3g} A")
    shares = [100 * result["pump_net"] / nominal_up for result in results[:-1]]
    return {
        "corner": ctx.name,
        "icp": icp,
        "seeds": seeds,
        "mismatch_pct": shares,
        "mean_pct": statistics.fmean(shares),
        "sigma_pct": statistics.stdev(shares),
    }


def spur_dbc(ripple_v, kvco_hz_per_v, reference_hz=REFERENCE_HZ):
    """Reference sideband, narrowband FM: 20 log10(Kvco * A / (2 * fref)) for a ripple
    of amplitude A at fref."""
    if not (ripple_v > 0 and kvco_hz_per_v > 0 and reference_hz > 0):
        raise ValueError(f"ripple {ripple_v!r} V, Kvco {kvco_hz_per_v!r} Hz/V, "
                         f"reference {reference_hz!r} Hz must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


def _clock_pwl(rises, edge, period):
    points = ["0 0"]
    for time in rises:
        start = time - edge / 2
        points.append(f"{start:.6e} 0 {start + edge:.6e} {{vdd}} "
                      f"{start + period / 2:.6e} {{vdd}} {start + period / 2 + edge:.6e} 0")
    return " ".join(points)


def ripple(ctx, lead_ps=0.0, icp=2, r1=2.4e3, c1=55e-12, c2=1.85e-12, cycles=8, settle=3):
    """Control ripple of detector, pump and filter with ref leading fdiv by lead_ps.

    vctrl starts at vdd/2 and runs free on the filter. The fref component is taken
    over the last cycles - settle - 1 whole cycles, with the straight-line drift of
    C1's node removed. Returns its amplitude, the peak-to-peak ripple and the drift
    a cycle, all in microvolts.

    The window opens a quarter period before an fdiv edge, where a straight line
    projects onto the cosine term only, by 2 * slope / omega.
    """
    if not (isinstance(cycles, int) and isinstance(settle, int) and cycles - settle >= 2
            and settle >= 1):
        raise ValueError(f"need at least one settling cycle and two measured cycles, "
                         f"got {cycles} and {settle}")
    if not (math.isfinite(lead_ps) and abs(lead_ps) < 1000):
        raise ValueError(f"lead {lead_ps!r} ps is not a small phase offset")
    period = 1 / REFERENCE_HZ
    fdiv = [period / 2 + period * k for k in range(cycles)]
    ref = [time - lead_ps * 1e-12 for time in fdiv]
    start = fdiv[settle] - period / 4
    stop = start + (cycles - settle - 1) * period
    vdd = ctx.vdd
    icp0, icp1 = code_levels(icp, vdd)
    deck = f"""{ctx.preamble(f"pump ripple, lead {lead_ps} ps, icp {icp}")}
Vdd vdd 0 {vdd}
Vref ref_source 0 pwl({_clock_pwl(ref, 50e-12, period)})
Rref ref_source ref 500
Vfdiv fdiv_source 0 pwl({_clock_pwl(fdiv, 20e-12, period)})
Rfdiv fdiv_source fdiv 200
Xpfd ref fdiv vdd up upb dn dnb vdd 0 pfd
Xbias vdd icp_ref iamp iamp_rep vdd 0 bias
{REPLICA_BIAS_LOAD}
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Xcp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd 0 cp
Vpreset preset 0 0
Xlf vctrl vbuf preset vdd 0 lf r1={r1:.6g} c1={c1:.6g} c2={c2:.6g}

* Detector at rest, so the first edges make an ordinary locked cycle rather
* than one long pulse from an arbitrary starting state
.ic v(vctrl)={vdd / 2} v(xlf.vc1)={vdd / 2} v(xpfd.upx)={vdd} v(xpfd.dnx)={vdd}
+ v(xpfd.ulatch)={vdd} v(xpfd.ulatchb)=0 v(xpfd.dlatch)={vdd} v(xpfd.dlatchb)=0

* The detector's latches give more than one operating point with both inputs
* low; at -40 C Newton wanders between them unless every node has a 1 Tohm shunt
.option method=trap rshunt=1e12
.control
tran 1p {fdiv[-1] + period / 2:.6e}
let phase = 2*pi*{REFERENCE_HZ:.6e}*time
let in_phase = v(vctrl)*cos(phase)
let quadrature = v(vctrl)*sin(phase)
meas tran first find v(xlf.vc1) at={start:.6e}
meas tran last find v(xlf.vc1) at={stop:.6e}
meas tran a_sum integ in_phase from={start:.6e} to={stop:.6e}
meas tran b_sum integ quadrature from={start:.6e} to={stop:.6e}
meas tran highest max v(vctrl) from={start:.6e} to={stop:.6e}
meas tran lowest min v(vctrl) from={start:.6e} to={stop:.6e}
let slope = (last - first)/({stop - start:.6e})
let a1 = 2*a_sum/{stop - start:.6e} - 2*slope/(2*pi*{REFERENCE_HZ:.6e})
let b1 = 2*b_sum/{stop - start:.6e}
let ripple_fundamental = sqrt(a1*a1 + b1*b1)
let ripple_pp = highest - lowest
let ripple_drift = slope*{period:.6e}
print ripple_fundamental ripple_pp ripple_drift
.endc
.end
"""
    found = ctx.run(deck, f"pump_ripple_icp{icp}", simulated_ns=(fdiv[-1] + period / 2) * 1e9)
    for key in ("ripple_fundamental", "ripple_pp", "ripple_drift"):
        if key not in found:
            raise RuntimeError(f"pump ripple: {key} missing from the log")
    return {
        "corner": ctx.name,
        "lead_ps": lead_ps,
        "icp": icp,
        "fundamental_uv": found["ripple_fundamental"] * 1e6,
        "peak_to_peak_uv": found["ripple_pp"] * 1e6,
        "drift_uv_per_cycle": found["ripple_drift"] * 1e6,
    }
