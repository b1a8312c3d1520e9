import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import band_search  # noqa: E402
import decks  # noqa: E402
import ring  # noqa: E402


# Band choice

def test_band_span_known_answer():
    # period 329 ps at band 0 falling to 114 ps at 31; 250 ps at 10, 143 ps at 25
    def period(band):
        return (329 - 7.9 * band + 0.0326 * band ** 2) * 1e-12
    low, high = band_search.band_span({band: period(band) for band in (0, 16, 31)})
    exact = sorted(np.roots([0.0326, -7.9, 329 - target]).min() for target in (250, 1e12 / 7e9))
    assert low == math.floor(exact[0]) - band_search.SPAN_MARGIN
    assert high == math.ceil(exact[1]) + band_search.SPAN_MARGIN


def test_band_span_held_to_the_codes():
    low, high = band_search.band_span({0: 200e-12, 16: 170e-12, 31: 145e-12})
    assert (low, high) == (0, 31)


@pytest.mark.parametrize("periods", [
    {0: 300e-12, 31: 100e-12},
    {0: 100e-12, 16: 200e-12, 31: 300e-12},
    {0: 300e-12, 16: math.nan, 31: 100e-12},
])
def test_band_span_garbled_fails(periods):
    with pytest.raises(ValueError):
        band_search.band_span(periods)


def test_slowest_period_from_the_probes_and_the_gain():
    def period(band):
        return (329 - 7.9 * band + 0.0326 * band ** 2) * 1e-12
    probes = {band: period(band) for band in (31, 0, 16)}
    assert band_search.slowest_period(probes, 8, 0.35, 0.35) == pytest.approx(period(8))
    longer = math.exp(ring.FASTEST_GAIN * 0.2)
    assert band_search.slowest_period(probes, 22, 0.15, 0.35) == pytest.approx(period(22) * longer)
    assert band_search.slowest_period(probes, 22, 0.55, 0.35) == pytest.approx(period(22) / longer)


@pytest.mark.parametrize("periods", [
    {0: 300e-12, 31: 100e-12},
    {0: 300e-12, 16: -200e-12, 31: 100e-12},
    {0: 300e-12, 16: math.nan, 31: 100e-12},
])
def test_slowest_period_garbled_fails(periods):
    with pytest.raises(ValueError):
        band_search.slowest_period(periods, 8, 0.15, 0.35)
    with pytest.raises(ValueError):
        band_search.slowest_period({0: 300e-12, 16: 200e-12, 31: 100e-12}, 8, math.nan, 0.35)


def test_fitted_bands_spread_and_off_the_probes():
    assert band_search.fitted_bands(8, 28) == (8, 15, 21, 28)
    assert band_search.fitted_bands(0, 31) == (1, 10, 21, 30)
    chosen = band_search.fitted_bands(4, 31)
    assert not set(chosen) & set(band_search.PROBE_BANDS)
    assert len(set(chosen)) == 4
    with pytest.raises(ValueError):
        band_search.fitted_bands(10, 14)


def test_check_band_between_the_middle_bands():
    assert band_search.check_band((8, 15, 21, 28)) == 18
    assert band_search.check_band((28, 8, 21, 15)) == 18
    assert band_search.check_band((2, 12, 20, 30)) == 17
    with pytest.raises(ValueError):
        band_search.check_band((4, 15, 17, 28))


def test_tuning_controls():
    assert band_search.tuning_controls(0.7) == pytest.approx([0.15, 0.25, 0.35, 0.45, 0.55])
    with pytest.raises(ValueError):
        band_search.tuning_controls(0.25)

# Band search

class SearchCorner:
    vdd = 0.7


def band_law(channel_band, step=0.04, cube=0.0):
    """f in GHz at vmid of each band: the channel 7 GHz at the fractional band
    channel_band, each band `step` faster, the period bent by `cube` per band cubed."""
    def frequency(band):
        offset = band - channel_band
        return 7.0 / (1 - step * offset + cube * offset ** 3)
    return frequency


def searched(monkeypatch, law, channel_ghz=7.0, spans=None):
    runs = []

    def tuning(ctx, band, points, slowest=None):
        assert points == [0.35]
        if band in band_search.SEARCH_ANCHORS:
            assert slowest == band_search.ANCHOR_SLOWEST
        if spans is not None:
            spans[band] = slowest
        runs.append(band)
        return [(0.35, law(band))]

    monkeypatch.setattr(band_search, "tuning", tuning)
    best, measured = band_search.select_band(SearchCorner, channel_ghz)
    assert sorted(runs) == sorted(set(runs)) == sorted(measured)
    return best, measured


def test_band_search_takes_the_nearer_of_the_bracketing_bands(monkeypatch):
    for channel_band, best in ((25.4, 25), (25.6, 26), (20.2, 20), (29.7, 30), (18.9, 19)):
        found, measured = searched(monkeypatch, band_law(channel_band))
        assert found == best
        assert measured[int(channel_band)] <= 7.0 < measured[int(channel_band) + 1]
        assert len(measured) == 5


def test_band_search_steps_past_a_poor_prediction(monkeypatch):
    for cube, predicted in ((2e-4, 17), (-2e-4, 19)):
        law = band_law(18.3, cube=cube)
        assert band_search.predicted_band({band: law(band) for band in band_search.SEARCH_ANCHORS}, 7.0, 32) == predicted
        found, measured = searched(monkeypatch, law)
        assert found == 18
        assert law(18) <= 7.0 < law(19)
        assert {18, 19} <= set(measured) and len(measured) == 6


def test_band_search_ends_at_the_range(monkeypatch):
    assert searched(monkeypatch, band_law(33.0))[0] == 31
    assert searched(monkeypatch, band_law(-3.0, step=0.01))[0] == 0


def test_predicted_band_follows_a_quadratic_period():
    measured = {band: 7.0 / (1 - 0.04 * (band - 25.5) + 0.001 * (band - 25.5) ** 2) for band in (16, 24, 31)}
    assert band_search.predicted_band(measured, 7.0, 32) == 25
    assert band_search.predicted_band(measured, 7.0 * 1.0401, 32) == 26
    assert band_search.predicted_band(measured, 100.0, 32) == 30
    assert band_search.predicted_band(measured, 0.1, 32) == 0
    with pytest.raises(decks.BlockError):
        band_search.predicted_band({16: 5.0, 24: 6.5}, 7.0, 32)
    with pytest.raises(decks.BlockError):
        band_search.predicted_band({16: 5.0, 24: 6.5, 31: float("nan")}, 7.0, 32)


def test_band_search_sizes_later_bands_with_room_to_spare(monkeypatch):
    spans = {}
    law = band_law(25.4, cube=2e-4)
    searched(monkeypatch, law, spans=spans)
    for band, slowest in spans.items():
        if band not in band_search.SEARCH_ANCHORS:
            assert 1.05 < slowest * law(band) * 1e9 < 1.3


def test_period_bound_allows_the_fastest_gain_below_vmid_only():
    middle = 0.35
    assert band_search.period_bound(5.0, middle + 0.1, middle) == pytest.approx(0.2e-9)
    below = band_search.period_bound(5.0, middle - 0.2, middle)
    assert below == pytest.approx(0.2e-9 * math.exp(ring.FASTEST_GAIN * 0.2))
    assert below > band_search.period_bound(10.0, middle - 0.2, middle) * 1.9
    for bad in (0.0, -5.0, float("nan"), 5):
        with pytest.raises(ValueError):
            band_search.period_bound(bad, middle, middle)
