import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.linear import Loop, fit_second_order, second_order_error, size_filter  # noqa: E402


def first_cut(scale=1.0):
    # The first-cut filter at 7 GHz, with only the sampling delay and the replica pole
    return Loop(100e-6, 5e9, 28, 3e3 * scale, 35e-12 * scale, 1.2e-12 * scale,
                sampling_delay=2e-9, divider_latency=0.0, replica_pole=170e6, ilfd_pole=None)


# first-cut figures

def test_first_cut_crossover():
    assert first_cut().crossover() == pytest.approx(8.2e6, rel=0.03)


def test_first_cut_phase_margin():
    assert first_cut().phase_margin() == pytest.approx(60.6, rel=0.03)


def test_first_cut_bandwidth():
    assert first_cut().bandwidth() == pytest.approx(14.2e6, rel=0.03)


def test_first_cut_bandwidth_with_passives_high():
    assert first_cut(1.15).bandwidth() == pytest.approx(16.9e6, rel=0.03)


def test_delay_costs_phase():
    bare = Loop(100e-6, 5e9, 28, 3e3, 35e-12, 1.2e-12, sampling_delay=0.0, divider_latency=0.0,
                replica_pole=None, ilfd_pole=None)
    assert bare.phase_margin() - first_cut().phase_margin() == pytest.approx(8.7, abs=0.3)


# filter sizing

@pytest.mark.parametrize("kvco, r1, c1, c2", [(5e9, 2.4e3, 55e-12, 1.85e-12),
                                              (23e9, 0.52e3, 250e-12, 8.5e-12)])
def test_size_filter(kvco, r1, c1, c2):
    sized = size_filter(kvco, 100e-6, 28)
    assert sized == pytest.approx((r1, c1, c2), rel=0.03)


def test_size_filter_places_crossover_at_phase_peak():
    r1, c1, c2 = size_filter(21e9, 100e-6, 28)
    bare = Loop(100e-6, 21e9, 28, r1, c1, c2, sampling_delay=0.0, divider_latency=0.0,
                replica_pole=None, ilfd_pole=None)
    assert bare.crossover() == pytest.approx(6.6e6, rel=1e-6)
    assert bare.phase_margin() == pytest.approx(math.degrees(math.atan(math.sqrt(31)) - math.atan(1 / math.sqrt(31))), abs=1e-6)
    assert c1 / c2 == pytest.approx(30)


def test_sized_loop_with_every_delay():
    r1, c1, c2 = size_filter(21e9, 100e-6, 28)
    loop = Loop(100e-6, 21e9, 28, r1, c1, c2)
    assert loop.phase_margin() == pytest.approx(59.6, abs=0.3)
    assert 8e6 < loop.bandwidth() < 16e6


def test_doubled_gain_raises_crossover():
    r1, c1, c2 = size_filter(5e9, 100e-6, 28)
    single = Loop(100e-6, 5e9, 28, r1, c1, c2)
    double = Loop(100e-6, 10e9, 28, r1, c1, c2)
    assert double.crossover() > 1.3 * single.crossover()
    assert double.bandwidth() > single.bandwidth()


# garbled input

@pytest.mark.parametrize("field, value", [("c1", -35e-12), ("c2", 0.0), ("n", 0), ("r1", float("nan")),
                                          ("kvco", -5e9), ("icp", "100u")])
def test_garbled_loop_raises(field, value):
    values = dict(icp=100e-6, kvco=5e9, n=28, r1=3e3, c1=35e-12, c2=1.2e-12)
    values[field] = value
    with pytest.raises(ValueError):
        Loop(**values)


@pytest.mark.parametrize("arguments", [(5e9, 100e-6, 0), (-5e9, 100e-6, 28), (5e9, 0.0, 28)])
def test_garbled_sizing_raises(arguments):
    with pytest.raises(ValueError):
        size_filter(*arguments)


def test_negative_delay_raises():
    with pytest.raises(ValueError):
        Loop(100e-6, 5e9, 28, 3e3, 35e-12, 1.2e-12, sampling_delay=-1e-9)


# time response

def test_error_response_matches_second_order():
    # With C2 negligible and no delay the loop is the textbook second-order one
    loop = Loop(100e-6, 21e9, 28, 571.0, 235e-12, 235e-16, sampling_delay=0.0, divider_latency=0.0,
                replica_pole=None, ilfd_pole=None)
    natural, damping = loop.natural()
    times = np.arange(0, 1e-6, 4e-9)
    exact = second_order_error(times, natural, damping, 100e-12, -0.01)
    response = loop.error_response(times, 100e-12, -0.01)
    assert np.max(np.abs(response - exact)) < 0.5e-12
    assert response[0] == pytest.approx(100e-12)
    assert np.max(response) > 150e-12


def test_error_response_sign_and_settling():
    r1, c1, c2 = size_filter(21e9, 100e-6, 28)
    loop = Loop(100e-6, 21e9, 28, r1, c1, c2)
    times = np.arange(0, 3e-6, 4e-9)
    late_and_slow = loop.error_response(times, 100e-12, -0.01)
    early_and_fast = loop.error_response(times, -100e-12, 0.01)
    np.testing.assert_allclose(late_and_slow, -early_and_fast, atol=1e-15)
    assert late_and_slow.max() > 150e-12
    assert abs(late_and_slow[-1]) < 1e-12


@pytest.mark.parametrize("natural, damping", [(3e6, 0.5), (1e6, 2.0), (2.8e6, 1.18)])
def test_fit_recovers_second_order(natural, damping):
    times = np.arange(0, 2e-6, 4e-9)
    errors = second_order_error(times, natural, damping, 100e-12, -0.01)
    fitted = fit_second_order(times, errors)
    assert fitted == pytest.approx((natural, damping), rel=1e-3)


def test_fit_rejects_flat_and_short_input():
    times = np.arange(0, 2e-6, 4e-9)
    with pytest.raises(ValueError):
        fit_second_order(times, np.zeros_like(times))
    with pytest.raises(ValueError):
        fit_second_order(times[:5], np.arange(5.0))
    with pytest.raises(ValueError):
        fit_second_order(times, np.ones(times.size + 1))
