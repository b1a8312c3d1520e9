"""Band search: the channel's band from tuning runs at vdd/2, and the bands the tuning law is fitted over."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from decks import CONTROL_MARGIN, BlockError
from ring import BANDS, FASTEST_GAIN, tuning

# The law is fitted over the bands that a corner's channels use (about 20 of the 32),
# so each corner first finds them from three probes at vmid and fits four bands across
# them, cubic in v and quadratic in the band.
PROBE_BANDS = (0, 16, 31)
FITTED_BANDS = 4
SPAN_MARGIN = 2
CONTROL_POINTS = 5
TUNING_DEGREE = 3
LOWEST_HZ, HIGHEST_HZ = 4.0e9, 7.0e9


# The 7.0 GHz channel's band lies between 20 and 30 at the corners. After the anchors
# each band's first point is sized from the anchors' quadratic period with 15 % to spare,
# and a span that still falls short runs again blind.
SEARCH_ANCHORS = (16, 24, 31)
SEARCH_SPARE = 1.15

# The anchors run above 4.2 GHz at vdd/2 at the three corners (band 16 at ss_hot 4.28 GHz,
# the slowest), so their first span is sized for a ring at 2.5 GHz instead of the blind
# 1 GHz; one whose crossings still fall beyond it runs again blind.
ANCHOR_SLOWEST = 1 / 2.5e9


def select_band(ctx, channel_ghz=7.0):
    """The band nearest the channel at vmid, and {band: f in GHz} of the bands measured.

    The anchor bands run together, then the two bands around the channel that a period
    quadratic in the band code predicts, then single steps until two neighbouring bands
    bracket the channel. The nearer of the two is taken, as the logic's search would.
    """
    middle = ctx.vdd / 2
    cache = {}

    def measure_bands(bands, anchors=None):
        bands = [band for band in dict.fromkeys(bands) if band not in cache]
        if not bands:
            return

        def one(band):
            slowest = ANCHOR_SLOWEST
            if anchors:
                slowest = SEARCH_SPARE * slowest_period(anchors, band, middle, middle)
            return tuning(ctx, band, [middle], slowest)[0][1]

        with ThreadPoolExecutor(len(bands)) as pool:
            cache.update(zip(bands, pool.map(one, bands)))

    measure_bands(SEARCH_ANCHORS)
    anchors = {band: 1e-9 / cache[band] for band in SEARCH_ANCHORS}
    low = predicted_band(cache, channel_ghz, BANDS)
    while True:
        measure_bands([low, low + 1], anchors)
        if cache[low] > channel_ghz and low > 0:
            low -= 1
        elif cache[low + 1] <= channel_ghz and low + 2 < BANDS:
            low += 1
        else:
            break
    best = min((low, low + 1), key=lambda band: abs(cache[band] - channel_ghz))
    return best, cache


def predicted_band(measured, channel_ghz, bands):
    """The band just below the channel by a period quadratic in the band code through the
    measured {band: f in GHz}, kept between 0 and bands - 2."""
    codes = np.array(sorted(measured), dtype=float)
    periods = np.array([1 / measured[band] for band in sorted(measured)])
    if codes.size < 3 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BlockError(f"the band search needs three measured bands with positive f, not {measured}")
    law = np.polyfit(codes, periods, 2)
    grid = np.linspace(0, bands - 1, 64 * (bands - 1) + 1)
    crossing = grid[int(np.argmin(np.abs(np.polyval(law, grid) - 1 / channel_ghz)))]
    return int(min(max(math.floor(crossing), 0), bands - 2))


def tuning_controls(vdd, count=CONTROL_POINTS):
    """Evenly spaced control voltages over the pump's range."""
    low, high = CONTROL_MARGIN, vdd - CONTROL_MARGIN
    if not (count >= 2 and high > low):
        raise ValueError(f"no control range at {vdd!r} V with {count!r} points")
    return [low + index * (high - low) / (count - 1) for index in range(count)]


def band_span(periods, low_hz=LOWEST_HZ, high_hz=HIGHEST_HZ, margin=SPAN_MARGIN, bands=32):
    """Lowest and highest band the channels use at vmid, from three probes {band: period in s}.

    The period is taken as quadratic in the band code through the probes and must fall
    as the code rises; the span is widened by margin and held to the codes there are.
    """
    codes = sorted(periods)
    if len(codes) != 3:
        raise ValueError(f"need three probe bands, got {codes}")
    values = [periods[code] for code in codes]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"bad probe periods {periods!r}")
    coefficients = np.polyfit(codes, values, 2)
    grid = np.linspace(0, bands - 1, 10 * (bands - 1) + 1)
    curve = np.polyval(coefficients, grid)
    if np.any(np.diff(curve) >= 0):
        raise ValueError("the probe periods do not fall with the band code")

    def band_for(frequency):
        return float(grid[np.argmin(np.abs(curve - 1 / frequency))])

    ends = sorted((band_for(low_hz), band_for(high_hz)))
    low = max(0, math.floor(ends[0]) - margin)
    high = min(bands - 1, math.ceil(ends[1]) + margin)
    return low, high


def period_bound(frequency_ghz, vctrl, middle):
    """Longest period (s) a band can have at vctrl, from its frequency at vmid (GHz)."""
    if not (isinstance(frequency_ghz, float) and math.isfinite(frequency_ghz) and frequency_ghz > 0):
        raise ValueError(f"bad frequency {frequency_ghz!r}")
    return 1e-9 / frequency_ghz * math.exp(FASTEST_GAIN * max(0.0, middle - vctrl))


def slowest_period(periods, band, vctrl, middle):
    """Estimated period (s) of a band at vctrl, from the probes' periods at vmid {band: s}.

    The period is quadratic in the band code through the probes, as band_span takes it,
    and longer by exp(FASTEST_GAIN * (middle - vctrl)) at vctrl.
    """
    codes = sorted(periods)
    if len(codes) != 3:
        raise ValueError(f"need three probe bands, got {codes}")
    values = [periods[code] for code in codes]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"bad probe periods {periods!r}")
    if not (math.isfinite(vctrl) and math.isfinite(middle)):
        raise ValueError(f"bad control voltages {vctrl!r}, {middle!r}")
    period = float(np.polyval(np.polyfit(codes, values, 2), band))
    if not period > 0:
        raise ValueError(f"the probes give band {band} no period")
    return period * math.exp(FASTEST_GAIN * (middle - vctrl))


def fitted_bands(low, high, count=FITTED_BANDS, avoid=PROBE_BANDS):
    """count bands spread evenly over [low, high], none of them in avoid.

    The probes' runs bear the same names as the fitted bands' runs, so a band that
    would repeat a probe moves one code inwards.
    """
    if not (0 <= low and high - low >= 2 * count):
        raise ValueError(f"span {low} to {high} is too narrow for {count} bands")
    chosen = []
    for index in range(count):
        band = round(low + index * (high - low) / (count - 1))
        inward = 1 if index < count / 2 else -1
        while band in avoid or band in chosen:
            band += inward
        chosen.append(band)
    return tuple(chosen)


def check_band(bands, avoid=PROBE_BANDS):
    """A band midway between the two middle fitted bands, itself neither fitted nor a probe."""
    ordered = sorted(bands)
    middle = len(ordered) // 2
    band = (ordered[middle - 1] + ordered[middle]) // 2
    while band in avoid or band in ordered:
        band += 1
    if band >= ordered[middle]:
        raise ValueError(f"no free band between {ordered[middle - 1]} and {ordered[middle]}")
    return band


def nearest_band(law, vctrl, frequency, bands=range(32)):
    """The band whose law gives frequency nearest at vctrl."""
    return min(bands, key=lambda band: abs(law.frequency(vctrl, band) - frequency))


def tuning_residuals(law, points):
    """100 (f_law / f - 1) of each (band, vctrl, f) point."""
    return [100 * (law.frequency(vctrl, band) / frequency - 1) for band, vctrl, frequency in points]
