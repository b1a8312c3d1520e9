import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.tuning import Tuning, fit_tuning  # noqa: E402

# 200 ps at band 0 and mid-rail, 3 ps less a band code, shorter as v rises
LAW = Tuning(offset=(200e-12, -120e-12, 40e-12), slope=(-3e-12, 1.5e-12, -0.3e-12),
             centre=0.35, low=0.1, high=0.6)


def law_points(tuning, bands=(0, 7, 19, 31), voltages=np.linspace(0.1, 0.6, 6)):
    return [(band, v, tuning.frequency(v, band)) for band in bands for v in voltages]


# law

def test_period_known_answer():
    # band 10 at v = 0.45: (170 - 105 * 0.1 + 37 * 0.01) ps
    assert LAW.period(0.45, 10) == pytest.approx(159.87e-12, rel=1e-12)
    assert LAW.frequency(0.35, 0) == pytest.approx(5e9, rel=1e-12)


def test_frequency_rises_with_band_and_voltage():
    assert LAW.frequency(0.35, 1) > LAW.frequency(0.35, 0)
    assert LAW.frequency(0.5, 3) > LAW.frequency(0.2, 3)


def test_voltage_clamped_to_range():
    assert LAW.frequency(0.9, 5) == LAW.frequency(0.6, 5)
    assert LAW.frequency(-0.2, 5) == LAW.frequency(0.1, 5)


def test_arrays_follow_scalars():
    voltages = np.array([0.0, 0.2, 0.35, 0.61])
    assert LAW.frequency(voltages, 4) == pytest.approx([LAW.frequency(v, 4) for v in voltages], rel=1e-14)
    assert LAW.gain(voltages, 4) == pytest.approx([LAW.gain(v, 4) for v in voltages], rel=1e-14)


def test_gain_known_answer():
    # At the centre df/dv = -T1 / T0^2 = 120 ps / (200 ps)^2 = 3 GHz/V
    assert LAW.gain(0.35, 0) == pytest.approx(3e9, rel=1e-12)


@pytest.mark.parametrize("v, band", [(0.15, 0), (0.3, 12), (0.55, 31)])
def test_gain_matches_difference(v, band):
    step = 1e-6
    slope = (LAW.frequency(v + step, band) - LAW.frequency(v - step, band)) / (2 * step)
    assert LAW.gain(v, band) == pytest.approx(slope, rel=1e-6)


def test_gain_flat_outside_range():
    assert LAW.gain(0.7, 3) == 0.0
    assert LAW.gain(0.05, 3) == 0.0


def test_control_for_round_trip():
    target = LAW.frequency(0.4321, 17)
    assert LAW.control_for(target, 17) == pytest.approx(0.4321, abs=1e-12)


def test_control_for_out_of_reach():
    assert LAW.control_for(LAW.frequency(0.6, 9) * 1.001, 9) is None
    assert LAW.control_for(LAW.frequency(0.1, 9) * 0.999, 9) is None


@pytest.mark.parametrize("value", [0.0, -5e9, float("nan"), float("inf")])
def test_control_for_garbled_frequency(value):
    with pytest.raises(ValueError):
        LAW.control_for(value, 3)


def test_garbled_law_raises():
    with pytest.raises(ValueError):
        Tuning(offset=(1e-10, 1e-11), slope=(1e-12,), centre=0.35, low=0.1, high=0.6)
    with pytest.raises(ValueError):
        Tuning(offset=(1e-10,), slope=(1e-12,), centre=0.35, low=0.6, high=0.1)


# fit

def test_fit_recovers_coefficients():
    fitted = fit_tuning(law_points(LAW), degree=2, centre=0.35)
    assert fitted.offset == pytest.approx(LAW.offset, rel=1e-9)
    assert fitted.slope == pytest.approx(LAW.slope, rel=1e-9, abs=1e-24)
    assert (fitted.low, fitted.high) == (pytest.approx(0.1), pytest.approx(0.6))


def test_fit_defaults_centre_to_middle():
    fitted = fit_tuning(law_points(LAW), degree=2)
    assert fitted.centre == pytest.approx(0.35)
    assert fitted.frequency(0.27, 25) == pytest.approx(LAW.frequency(0.27, 25), rel=1e-10)


def test_fit_in_either_point_order():
    points = law_points(LAW)
    forward = fit_tuning(points, degree=2, centre=0.35)
    backward = fit_tuning(points[::-1], degree=2, centre=0.35)
    assert forward.offset == pytest.approx(backward.offset, rel=1e-9)


def test_fit_of_lower_degree_is_least_squares():
    fitted = fit_tuning(law_points(LAW), degree=1, centre=0.35)
    assert len(fitted.offset) == 2
    error = max(abs(fitted.frequency(v, b) / f - 1) for b, v, f in law_points(LAW))
    assert 1e-4 < error < 0.1


def test_fit_uses_given_range():
    fitted = fit_tuning(law_points(LAW), degree=2, low=0.0, high=0.7)
    assert (fitted.low, fitted.high, fitted.centre) == (0.0, 0.7, pytest.approx(0.35))


@pytest.mark.parametrize("points", [
    [(3, v, 5e9 + v * 1e9) for v in np.linspace(0.1, 0.6, 10)],                 # one band
    [(0, 0.1, 4e9), (0, 0.3, 5e9), (5, 0.1, 3.6e9), (5, 0.3, 4.5e9), (5, 0.5, 5e9)],  # too few
    [(0, 0.1, 4e9), (0, 0.1, 4e9), (0, 0.1, 4e9), (5, 0.1, 3.6e9), (5, 0.1, 3.6e9), (5, 0.1, 3.6e9)],
    [(0, 0.1, 4e9)] * 3 + [(5, 0.1, float("nan"))] * 3,
    [(0, 0.1, 4e9)] * 3 + [(5, 0.1, -3.6e9)] * 3,
    [(0, 0.1, 4e9)] * 3 + [(5, 0.1, 0.0)] * 3,
    [(0, 0.1, 4e9)] * 3 + [(2.5, 0.1, 3.6e9)] * 3,
    [(0, 0.1, "4G")] * 3 + [(5, 0.1, 3.6e9)] * 3,
    [(0, 0.1)] * 6,
    [],
])
def test_fit_rejects_garbled_points(points):
    with pytest.raises(ValueError):
        fit_tuning(points, degree=2)


def test_fit_rejects_bad_degree():
    with pytest.raises(ValueError):
        fit_tuning(law_points(LAW), degree=0)
