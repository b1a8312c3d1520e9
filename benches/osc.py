"""Oscillator bench: ring, replica bias and loads over every band and the control range."""

import math

from decks import control_points
from ring import (ANCHOR_BANDS, BANDS, BLIND_STOP, KVCO_STEP, STOP_PERIODS, first_span, interpolated_periods,
                  operating_guess, operating_points, period_points, ring_deck, run_decks, run_sized)


# Band figures

def band_figures(table):
    """Range and band figures of a table {band: [f at vlo, f at vmid, f at vhi]}.

    Any frequency unit. Bands must run 0, 1, ... without gaps, each with three
    positive finite values that rise with the control voltage. Adjacent bands are
    compared slower against faster by their value at vmid, so a swapped pair still
    gives its overlap.
    """
    if not table:
        raise ValueError("empty band table")
    bands = sorted(table)
    if bands != list(range(len(bands))):
        raise ValueError(f"bands must run 0 to {len(bands) - 1} without gaps, got {bands}")
    for band in bands:
        points = table[band]
        if len(points) != 3:
            raise ValueError(f"band {band} has {len(points)} points, not 3")
        for value in points:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"band {band} has a bad frequency {value!r}")
        if not points[0] < points[1] < points[2]:
            raise ValueError(f"band {band} does not rise with the control voltage: {points}")

    lowest = min(table[band][0] for band in bands)
    highest = max(table[band][2] for band in bands)
    tuning = min(100 * (table[band][2] / table[band][0] - 1) for band in bands)

    overlap = None
    step = None
    for band in bands[:-1]:
        slower, faster = table[band], table[band + 1]
        if faster[1] < slower[1]:
            slower, faster = faster, slower
        band_overlap = 100 * (slower[2] / faster[0] - 1)
        band_step = 100 * (faster[1] / slower[1] - 1)
        overlap = band_overlap if overlap is None else min(overlap, band_overlap)
        step = band_step if step is None else max(step, band_step)

    return {"fmin": lowest, "fmax": highest, "band_overlap_pct": overlap,
            "largest_step_pct": step, "least_tuning_pct": tuning}


# Oscillator bench

def anchor(ctx, band, points, operating, first_period=None):
    """Measured points of an anchor band, its first span sized from first_period if given.

    The fastest band at vlo has run faster than the slowest at vhi at every corner (by
    1.2 % at ff_cold), so that period sizes its first span. A run whose crossings fall
    beyond it runs again blind.
    """
    name = f"osc_band_{band}"
    guess = operating_guess(operating, band)

    def request(period):
        simulated = (first_span(None, period) + BLIND_STOP * (len(points) - 1)) * 1e9
        return (name, lambda attempt: ring_deck(ctx, band, points, None, attempt, guess,
                                                first_period=period), simulated)

    return period_points(run_sized(ctx, request, first_period), band, len(points))


def measure(ctx):
    """Every band at vlo, vmid - step, vmid, vmid + step and vhi.

    Returns the range and band figures, table {band: [f at vlo, vmid, vhi] in GHz},
    kvco_per_v {band: Kvco/f at vmid}, supply_ma {band: [ring and replica bias
    current at vlo, vmid, vhi]} and clkout_swing_v {band: [clkout peak to peak at the
    same points]}.
    """
    low, middle, high = control_points(ctx.vdd)
    points = [low, middle - KVCO_STEP, middle, middle + KVCO_STEP, high]
    operating = operating_points(ctx, ANCHOR_BANDS, "osc")

    # anchor bands, then the rest sized from them
    slowest, fastest = ANCHOR_BANDS
    measured = {slowest: anchor(ctx, slowest, points, operating)}
    measured[fastest] = anchor(ctx, fastest, points, operating, measured[slowest][-1][0])

    others = [band for band in range(BANDS) if band not in measured]
    requests = []
    for band in others:
        periods = interpolated_periods(measured, band)
        requests.append((f"osc_band_{band}",
                         lambda attempt, band=band, periods=periods:
                         ring_deck(ctx, band, points, periods, attempt, operating_guess(operating, band)),
                         sum(periods) * STOP_PERIODS * 1e9))
    for band, found in zip(others, run_decks(ctx, requests)):
        measured[band] = period_points(found, band, len(points))

    table, kvco, supply, clock = {}, {}, {}, {}
    for band in range(BANDS):
        frequency = [1e-9 / point[0] for point in measured[band]]
        table[band] = [frequency[0], frequency[2], frequency[4]]
        kvco[band] = (frequency[3] - frequency[1]) / (2 * KVCO_STEP) / frequency[2]
        supply[band] = [1e3 * measured[band][index][1] for index in (0, 2, 4)]
        clock[band] = [measured[band][index][2] for index in (0, 2, 4)]

    figures = band_figures(table)
    return {"fmin_ghz": figures["fmin"], "fmax_ghz": figures["fmax"],
            "band_overlap_pct": figures["band_overlap_pct"],
            "largest_step_pct": figures["largest_step_pct"],
            "least_tuning_pct": figures["least_tuning_pct"],
            "table": table, "kvco_per_v": kvco, "supply_ma": supply, "clkout_swing_v": clock}
