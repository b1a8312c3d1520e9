"""Loop filter: the top's drawn values and R1, C1 and C2 fitted to the impedance at vctrl."""

import re

import numpy as np

import spice
from decks import ICP, POINTS_PER_DECADE, BlockError, code_levels, number, read_columns, wire_loads

TOP = spice.ROOT / "circuits" / "hurtleclk.sp"

# Small-signal sweeps
FILTER_START, FILTER_STOP = 1e4, 1e9
FILTER_FIT_ERROR = 0.02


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


def filter_values():
    """R1, C1, C2 of the top level's filter instance, in ohms and farads."""
    values = top_filter(TOP.read_text())
    return values["r1"], values["c1"], values["c2"]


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


def filter_deck(ctx, values):
    """Filter as instanced in the top, preset low, with the pump off and the replica bias
    on vctrl; a 1 A AC current into vctrl reads its impedance."""
    icp0, icp1 = code_levels(ICP, ctx.vdd)
    lines = [ctx.preamble("model filter impedance at vctrl").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Venable en 0 {vdd}",
             "Xbias en icp_ref iamp_cp iamp_rep vdd 0 bias",
             "Xreplica vctrl vbn vbp iamp_rep en preset vdd 0 replica_bias",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f"Vicp0 icp0 0 {number(icp0)}", f"Vicp1 icp1 0 {number(icp1)}",
             "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd 0 cp",
             "Vpreset preset 0 0",
             f"Xlf vctrl vbuf preset vdd 0 lf r1={number(values['r1'])} "
             f"c1={number(values['c1'])} c2={number(values['c2'])}"]
    lines += wire_loads(["icp_ref", "iamp_cp", "iamp_rep", "vctrl", "vbn", "vbp", "up", "upb",
                     "dn", "dnb", "vbuf"])
    lines += ["",
              "* Only leakage sets vctrl's DC level, so 1 MH holds it at vdd/2; at 10 kHz that",
              "* is 6e10 ohm, six decades above the filter.",
              "Vhold hold 0 {vdd/2}", "Lhold hold vctrl 1e6",
              "Iprobe 0 vctrl dc 0 ac 1",
              ".option rshunt=1e12 reltol=1e-4",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"ac dec {POINTS_PER_DECADE} {number(FILTER_START)} {number(FILTER_STOP)}",
              "let resistance = real(v(vctrl))", "let reactance = imag(v(vctrl))",
              "wrdata filter.txt resistance reactance",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_filter(ctx):
    values = top_filter(TOP.read_text())
    name = "model_filter"
    ctx.run(filter_deck(ctx, values), name)
    columns = read_columns(ctx.folder / name / "filter.txt", ["resistance", "reactance"])
    fit = fit_filter(columns["frequency"], columns["resistance"] + 1j * columns["reactance"])
    if fit["largest_error"] > FILTER_FIT_ERROR:
        raise BlockError(f"{name}: R1-C1 || C2 misses the impedance by up to "
                         f"{100 * fit['largest_error']:.1f} %")
    return {"drawn": values, "fit": fit, "run": name}
