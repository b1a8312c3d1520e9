"""Edge, period, phase, lock and power measurements on simulated waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: a dict name -> (time, value).

    wrdata writes a time column before every vector; each line must hold
    exactly two numbers a name.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    return {name: _series(data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def edges(time, value, threshold, rising=True):
    """Times where value crosses threshold, linearly interpolated."""
    time, value = _series(time, value)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def steps_spanning(time, edges):
    """The time step that spans each edge."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("a time scale needs at least two strictly rising points")
    index = np.clip(np.searchsorted(time, edges), 1, len(time) - 1)
    return time[index] - time[index - 1]


def period(edge_times):
    """Mean period of an edge train, from its first and last edge."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasurementError("a period needs at least two edges")
    if np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("edges must rise strictly")
    return (edge_times[-1] - edge_times[0]) / (edge_times.size - 1)


def frequency(edge_times):
    return 1.0 / period(edge_times)


def period_drift(edge_times, start, stop):
    """Change of the mean period from the first to the second half of [start, stop],
    as a fraction of the mean period over the span. Positive when the period grows."""
    edge_times = np.asarray(edge_times, dtype=float)
    if not stop > start:
        raise MeasurementError("the span must end after it starts")
    middle = (start + stop) / 2
    halves = [edge_times[(edge_times >= low) & (edge_times <= high)]
              for low, high in ((start, middle), (middle, stop))]
    if any(half.size < 3 for half in halves):
        raise MeasurementError("period drift needs at least three edges in each half of the span")
    early, late = (period(half) for half in halves)
    inside = edge_times[(edge_times >= start) & (edge_times <= stop)]
    return (late - early) / period(inside)


def phase_offsets(reference, feedback):
    """Feedback edge minus reference edge, pairing each reference edge with the
    nearest feedback edge. Positive when feedback lags."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("phase offset needs edges on both inputs")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def edges_per_interval(reference, other):
    """How many edges of other fall in each interval between reference edges."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size < 2:
        raise MeasurementError("intervals need at least two reference edges")
    return np.diff(np.searchsorted(other, reference))


def edges_per_reference(reference, other):
    """How many edges of other fall within half a cycle of each reference edge.

    The windows meet at the midpoints between reference edges, so a feedback
    edge that moves from lagging to leading is still counted once.
    """
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size < 2:
        raise MeasurementError("windows need at least two reference edges")
    middles = (reference[1:] + reference[:-1]) / 2
    bounds = np.concatenate(([2 * reference[0] - middles[0]], middles,
                             [2 * reference[-1] - middles[-1]]))
    return np.diff(np.searchsorted(other, bounds))


def lock_state(reference, feedback, last=20, drift_limit=2e-12):
    """Lock over the edge trains of a settling run.

    Locked needs one feedback edge within half a cycle of every reference edge
    over the whole run and offsets that move less than drift_limit (peak to peak)
    over the last `last` reference cycles. Returns (locked, offset of the
    last cycle, peak-to-peak drift of the last cycles).
    """
    reference = np.asarray(reference, dtype=float)
    if reference.size < last + 1:
        raise MeasurementError(f"lock needs at least {last + 1} reference edges")
    counts = edges_per_reference(reference, feedback)
    offsets = phase_offsets(reference[-last:], feedback)
    drift = float(offsets.max() - offsets.min())
    locked = bool(np.all(counts == 1)) and drift < drift_limit
    return locked, float(offsets[-1]), drift


def worst_magnitude(values):
    """The entry of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("worst of an empty or non-finite set")
    return max(values, key=abs)


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the ngspice branch current of the supply source, negative
    while the source delivers power, so the power is -vdd times its mean.
    """
    time, current = _series(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    sampled = np.interp(grid, time, current)
    mean = np.trapezoid(sampled, grid) / (stop - start)
    return -vdd * mean


def response_difference(measured, modelled, step):
    """Largest |measured - modelled| over the cycles both cover, as a percentage of step.

    measured and modelled are per-cycle phase offsets (s) from the same start, cycle 0
    first. The shorter sets the span, which must hold at least ten cycles.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if not (math.isfinite(step) and step > 0):
        raise MeasurementError(f"step {step!r} is not positive")
    span = min(measured.size, modelled.size)
    if span < 10:
        raise MeasurementError(f"a response comparison needs ten cycles, got {span}")
    measured, modelled = measured[:span], modelled[:span]
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("responses must be finite")
    return 100 * float(np.max(np.abs(measured - modelled))) / step
