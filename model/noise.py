"""Random jitter estimate: the ring's ISF and device noise, loop shaping and integration.

Times are in seconds, charges in coulombs and spectra single-sided. The ISF is kept as
a timing sensitivity h(theta) in s/C, the lasting shift of the oscillator's edges per
coulomb put into a node at phase theta (cycles, 0 at a rising crossing of ph0 - ph3).
A noise current i into a node then moves the edges by dtau/dt = h(theta(t)) i(t), so

    S_tau(f) = [mean(h^2 S_white) + mean(h sqrt(S_flicker(f)))^2] / (2 pi f)^2

where the first term counts white noise folded from every harmonic of h and the second
the flicker near DC that the mean of h carries up. An SSB phase noise L(f) follows as
(2 pi f0)^2 S_tau(f) / 2.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


def _array(name, values, positive=False):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be finite and not empty")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} must be positive")
    return values


# ISF from kicks

def lasting_shifts(times, shifts, kicks, period, settle=5.0, guard=0.1):
    """Lasting edge shift of each kick, from the shift of the crossings after it.

    times and shifts are crossing times and the edge shift there (s), kicks the kick
    times in rising order. A kick's shift is the mean over the crossings from settle
    periods after it to guard periods before the next kick, less the same mean of the
    kick before; the run's crossings after the last kick close its window.
    """
    times = _array("times", times)
    shifts = _array("shifts", shifts)
    kicks = _array("kicks", kicks)
    if times.shape != shifts.shape:
        raise NoiseError("times and shifts differ in length")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must rise")
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period {period!r} is not positive")
    ends = np.append(kicks[1:] - guard * period, times[-1] + period)
    before = times < kicks[0] - guard * period
    if np.count_nonzero(before) < 2:
        raise NoiseError("fewer than two crossings before the first kick")
    level = float(np.mean(shifts[before][-2:]))
    lasting = []
    for index, (kick, end) in enumerate(zip(kicks, ends)):
        window = (times >= kick + settle * period) & (times < end)
        if np.count_nonzero(window) < 2:
            raise NoiseError(f"kick {index} has fewer than two settled crossings")
        value = float(np.mean(shifts[window]))
        lasting.append(value - level)
        level = value
    return np.array(lasting)


def kick_phases(kicks, rises, period):
    """Phase (cycles) of each kick after the latest rising crossing before it."""
    kicks = _array("kicks", kicks)
    rises = np.sort(_array("rises", rises))
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first rising crossing")
    return ((kicks - rises[index]) / period) % 1.0


def periodic(phases, values, grid):
    """Values at phases (cycles) interpolated linearly, wrapping at one cycle, onto grid."""
    phases = _array("phases", phases) % 1.0
    values = _array("values", values)
    if phases.shape != values.shape or phases.size < 4:
        raise NoiseError("need at least four (phase, value) points of one length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    if np.any(gaps <= 0):
        raise NoiseError("two kicks share a phase")
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phases, values, period=1.0)


def largest_gap(phases):
    """Largest phase gap (cycles) between neighbouring samples around the cycle."""
    phases = np.sort(_array("phases", phases) % 1.0)
    return float(np.max(np.diff(np.concatenate([phases, [phases[0] + 1]]))))


def isf_summary(h, period, swing_charge):
    """rms and dc of the ISF, in Hajimiri's units: Gamma = 2 pi h q_max / period."""
    h = _array("h", h)
    gamma = 2 * math.pi * h * swing_charge / period
    return {"rms": float(np.sqrt(np.mean(gamma ** 2))), "dc": float(np.mean(gamma))}


# Cell devices

def pair_weights(source_p, source_n):
    """Shares of a tail-node current that the two sides of the pair carry, from their
    source conductances: (alpha_p, alpha_n), each between 0 and 1 and summing to 1."""
    source_p = _array("source_p", source_p)
    source_n = _array("source_n", source_n)
    if source_p.shape != source_n.shape:
        raise NoiseError("source conductances differ in length")
    if np.any(source_p < 0) or np.any(source_n < 0) or np.any(source_p + source_n <= 0):
        raise NoiseError("source conductances must not be negative and must not both vanish")
    total = source_p + source_n
    return source_p / total, source_n / total


def cell_isfs(h_outp, h_outn, alpha_p, alpha_n):
    """Effective ISF of each device of a differential cell, per unit of its own drain current noise.

    A load injects straight into its node. A pair device's noise current leaves its drain
    and enters the tail node, where the pair splits it by source conductance, so only the
    other side's share reaches the outputs, as a current from the device's own drain to
    the other. The tail's noise divides between the two drains the same way.
    """
    h_outp, h_outn = np.asarray(h_outp, dtype=float), np.asarray(h_outn, dtype=float)
    return {"load_p": h_outp, "load_n": h_outn,
            "pair_p": alpha_n * (h_outp - h_outn),
            "pair_n": alpha_p * (h_outn - h_outp),
            "tail": -(alpha_p * h_outn + alpha_n * h_outp)}


def timing_psd(frequency, h, white, flicker=None):
    """S_tau(f) in s^2/Hz from one cyclostationary current source.

    h (s/C), white (A^2/Hz) are given at evenly spaced phases over one cycle; flicker,
    when given, is an array of shape (phases, frequencies) holding the excess over white.
    """
    frequency = _array("frequency", frequency, positive=True)
    h = _array("h", h)
    white = _array("white", white)
    if h.shape != white.shape:
        raise NoiseError("h and the white noise differ in length")
    if np.any(white < 0):
        raise NoiseError("white noise must not be negative")
    level = np.full(frequency.shape, np.mean(h ** 2 * white))
    if flicker is not None:
        flicker = _array("flicker", flicker)
        if flicker.shape != (h.size, frequency.size):
            raise NoiseError(f"flicker has shape {flicker.shape}, expected {(h.size, frequency.size)}")
        if np.any(flicker < 0):
            raise NoiseError("flicker must not be negative")
        level = level + np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return level / (2 * math.pi * frequency) ** 2


def ssb_dbc(timing, carrier):
    """L(f) in dBc/Hz from S_tau(f) at a carrier of `carrier` Hz."""
    timing = _array("timing", timing, positive=True)
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * timing / 2)


def figure_of_merit(ssb, offset, carrier, power):
    """L(offset) - 20 log(f0 / offset) + 10 log(P / 1 mW), dBc/Hz."""
    for name, value in (("offset", offset), ("carrier", carrier), ("power", power)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} {value!r} is not positive")
    return ssb - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


# Loop shaping

def vco_transfer(loop, frequency):
    """|1 / (1 + G)|^2: the oscillator's own timing noise at the output."""
    return np.abs(1 / (1 + loop.gain(frequency))) ** 2


def reference_transfer(loop, frequency):
    """|G / (1 + G)|^2: timing noise at the detector's inputs (reference path, fdiv) at the output."""
    return np.abs(loop.closed_loop(frequency)) ** 2


def vctrl_timing(loop, frequency, carrier):
    """|tau_out / v|^2 (s^2/V^2) of a voltage in series with vctrl, replica pole included."""
    frequency = _array("frequency", frequency, positive=True)
    s = 2j * math.pi * frequency
    forward = loop.kvco / carrier / s
    if loop.replica_pole is not None:
        forward = forward / (1 + s / (2 * math.pi * loop.replica_pole))
    return np.abs(forward / (1 + loop.gain(frequency))) ** 2


def pump_timing(loop, current_psd, duty):
    """Detector-referred timing noise (s^2/Hz) of the pump's current noise (A^2/Hz).

    The pump's noise reaches vctrl only while both halves are on, a fraction duty of
    the cycle, and a timing error t gives icp t f_ref of mean current.
    """
    if not (math.isfinite(duty) and 0 < duty <= 1):
        raise NoiseError(f"duty {duty!r} is not within (0, 1]")
    return _array("current_psd", current_psd) * duty / (loop.icp * loop.reference_hz) ** 2


def resistor_vctrl(loop, frequency, temperature):
    """R1's thermal noise as a voltage in series with vctrl (V^2/Hz)."""
    frequency = _array("frequency", frequency, positive=True)
    s = 2j * math.pi * frequency
    branch = loop.r1 + 1 / (s * loop.c1)
    return 4 * BOLTZMANN * temperature * loop.r1 * np.abs(loop.impedance(frequency) / branch) ** 2


def edge_timing(frequency, white, flicker, current, path_delay, gates, reference_hz):
    """Timing noise (s^2/Hz) of a chain of logic gates sampled once a reference cycle.

    Each gate's switching current I integrates its noise over the gate's delay, so a
    white current noise S gives a variance S t / (2 I^2) an edge for the path's delay t,
    flat up to f_ref / 2, and flicker, slow against a gate delay, moves each edge by
    i t_gate / I.
    """
    frequency = _array("frequency", frequency, positive=True)
    flicker = _array("flicker", flicker)
    for name, value in (("white", white), ("current", current), ("path_delay", path_delay),
                        ("gates", gates), ("reference_hz", reference_hz)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} {value!r} is not positive")
    if flicker.shape != frequency.shape or np.any(flicker < 0):
        raise NoiseError("flicker must be one non-negative value a frequency")
    variance = white * path_delay / (2 * current ** 2)
    return 2 * variance / reference_hz + flicker * (path_delay / gates / current) ** 2 * gates


def injection_filtered(frequency, timing, lock_hz):
    """A locked divider's own timing noise, which the injection removes below lock_hz."""
    frequency = _array("frequency", frequency, positive=True)
    if not (math.isfinite(lock_hz) and lock_hz > 0):
        raise NoiseError(f"lock bandwidth {lock_hz!r} is not positive")
    return _array("timing", timing) * frequency ** 2 / (frequency ** 2 + lock_hz ** 2)


# Integration

def on_grid(frequency, values, grid):
    """A spectrum interpolated linearly in log f and log value onto grid."""
    frequency = _array("frequency", frequency, positive=True)
    values = _array("values", values, positive=True)
    if frequency.shape != values.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise, one value each")
    grid = _array("grid", grid, positive=True)
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError("the grid reaches outside the spectrum")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def integrate(frequency, psd, low, high):
    """Integral of a spectrum from low to high, each segment taken as a power law between
    its ends (exact for 1/f^n parts), or as a straight line where an end is zero."""
    frequency = _array("frequency", frequency, positive=True)
    psd = _array("psd", psd)
    if frequency.shape != psd.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise, one value each")
    if np.any(psd < 0):
        raise NoiseError("a spectrum must not be negative")
    if not (0 < low < high) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    if np.all(psd > 0):
        values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    else:
        values = np.interp(np.log(grid), np.log(frequency), psd)
    total = 0.0
    for left, right, start, end in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if start > 0 and end > 0:
            exponent = math.log(end / start) / math.log(right / left)
            if abs(exponent + 1) < 1e-9:
                total += start * left * math.log(right / left)
            else:
                total += start * left / (exponent + 1) * ((right / left) ** (exponent + 1) - 1)
        else:
            total += (start + end) / 2 * (right - left)
    return float(total)


def shares(variances):
    """{source: (rms s, % of the total power)} and the rms sum, from {source: variance s^2}."""
    if not variances:
        raise NoiseError("no sources")
    for name, value in variances.items():
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"source {name} has a bad variance {value!r}")
    total = sum(variances.values())
    if total <= 0:
        raise NoiseError("every source is silent")
    return ({name: (math.sqrt(value), 100 * value / total) for name, value in variances.items()},
            math.sqrt(total))
