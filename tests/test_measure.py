import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError


def square(frequency, stop, delay=0.0, step=1e-12, vdd=0.7):
    time = np.arange(0.0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, vdd, 0.0)


def sine(frequency, stop, delay=0.0, points=200000):
    time = np.linspace(0.0, stop, points)
    return time, 0.35 + 0.3 * np.sin(2 * np.pi * frequency * (time - delay))


# edges and period

def test_rising_edges_of_a_sine():
    time, value = sine(7e9, 2e-9, delay=0.25 / 7e9)
    rising = measure.edges(time, value, 0.35)
    assert rising[0] == pytest.approx(0.25 / 7e9, abs=0.2e-12)
    assert measure.frequency(rising) == pytest.approx(7e9, rel=1e-4)


def test_falling_edges_sit_half_a_period_later():
    time, value = sine(7e9, 2e-9, delay=0.25 / 7e9)
    rising = measure.edges(time, value, 0.35)
    falling = measure.edges(time, value, 0.35, rising=False)
    assert falling[0] == pytest.approx(0.75 / 7e9, abs=0.2e-12)
    assert falling[0] - rising[0] == pytest.approx(0.5 / 7e9, abs=0.2e-12)


def test_period_of_250_mhz():
    time, value = square(250e6, 40e-9, step=5e-12)
    assert measure.period(measure.edges(time, value, 0.35)) == pytest.approx(4e-9, rel=1e-6)


def test_steps_spanning_each_edge_in_any_order():
    time = np.array([0.0, 1e-12, 3e-12, 7e-12, 8e-12])
    assert measure.steps_spanning(time, [0.5e-12, 5e-12, 7.5e-12]) == pytest.approx([1e-12, 4e-12, 1e-12])
    assert measure.steps_spanning(time, [5e-12, 2e-12]) == pytest.approx([4e-12, 2e-12])


@pytest.mark.parametrize("time", [[0.0], [0.0, 2e-12, 1e-12], [[0.0, 1e-12], [2e-12, 3e-12]]])
def test_steps_spanning_needs_a_rising_time_scale(time):
    with pytest.raises(MeasurementError):
        measure.steps_spanning(time, [0.5e-12])


def test_garbled_waveforms_fail():
    with pytest.raises(MeasurementError):
        measure.edges([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.edges([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(MeasurementError):
        measure.edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.period([1e-9])


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0.1 0 0.5\n 1e-9 0.2 1e-9 0.6\n")
    data = measure.read_wrdata(good, ["a", "b"])
    assert data["b"][1][1] == pytest.approx(0.6)
    short = tmp_path / "short.txt"
    short.write_text(" 0 0.1 0\n 1e-9 0.2 1e-9 0.6\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(short, ["a", "b"])
    text = tmp_path / "text.txt"
    text.write_text(" 0 0.1 0 x\n 1e-9 0.2 1e-9 0.6\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(text, ["a", "b"])
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])


# phase and lock

def test_feedback_lagging_gives_a_positive_offset():
    reference = np.arange(30) * 4e-9
    offsets = measure.phase_offsets(reference, reference + 12e-12)
    assert offsets == pytest.approx(np.full(30, 12e-12))
    offsets = measure.phase_offsets(reference, reference - 12e-12)
    assert offsets == pytest.approx(np.full(30, -12e-12))


def test_lock_of_a_settled_train():
    reference = np.arange(1, 60) * 4e-9
    feedback = reference + 5e-12 + 1e-12 * np.exp(-np.arange(59) / 5.0)
    locked, offset, drift = measure.lock_state(reference, feedback)
    assert locked
    assert offset == pytest.approx(5e-12, abs=0.1e-12)
    assert drift < 0.1e-12


def test_an_offset_that_changes_sign_is_still_locked():
    reference = np.arange(1, 60) * 4e-9
    offsets = 100e-12 * np.exp(-np.arange(59) / 3.0) * np.cos(np.arange(59) / 2.0)
    offsets[-25:] = -0.2e-12
    feedback = reference + offsets
    locked, offset, _ = measure.lock_state(reference, feedback)
    assert locked
    assert offset == pytest.approx(-0.2e-12)


def test_windows_centred_on_reference_edges():
    reference = np.array([4e-9, 8e-9, 12e-9])
    feedback = np.array([4.1e-9, 7.9e-9, 12.0e-9, 14.1e-9])
    assert list(measure.edges_per_reference(reference, feedback)) == [1, 1, 1]
    assert list(measure.edges_per_interval(reference, feedback)) == [2, 0]
    feedback = np.array([4.1e-9, 7.9e-9, 8.1e-9, 12.0e-9])
    assert list(measure.edges_per_reference(reference, feedback)) == [1, 2, 1]


def test_a_drifting_train_is_not_locked():
    reference = np.arange(1, 60) * 4e-9
    feedback = reference + 0.2e-12 * np.arange(59)
    locked, _, drift = measure.lock_state(reference, feedback)
    assert not locked
    assert drift == pytest.approx(19 * 0.2e-12)


def test_a_missing_feedback_edge_is_not_locked():
    reference = np.arange(1, 60) * 4e-9
    feedback = np.delete(reference + 5e-12, 10)
    assert not measure.lock_state(reference, feedback)[0]


def test_a_cycle_slip_is_not_locked():
    reference = np.arange(1, 60) * 4e-9
    feedback = np.sort(np.append(reference + 5e-12, 30.5 * 4e-9))
    assert not measure.lock_state(reference, feedback)[0]


def test_lock_needs_edges():
    with pytest.raises(MeasurementError):
        measure.lock_state(np.arange(5) * 4e-9, np.arange(5) * 4e-9)
    with pytest.raises(MeasurementError):
        measure.phase_offsets([], [1e-9])


def test_cycles_per_reference_cycle():
    reference = np.arange(11) * 4e-9
    vco = np.arange(1, 281) * 4e-9 / 28 - 1e-13
    assert list(measure.edges_per_interval(reference, vco)) == [28] * 10


# worst and power

def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([3e-12, -7e-12]) == -7e-12
    assert measure.worst_magnitude([-7e-12, 3e-12]) == -7e-12
    assert measure.worst_magnitude([9e-12, -2e-12]) == 9e-12
    assert measure.worst_magnitude([-2e-12, 9e-12]) == 9e-12
    with pytest.raises(MeasurementError):
        measure.worst_magnitude([])


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -10e-3, -20e-3)
    assert measure.supply_power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(14e-3, rel=1e-3)
    assert measure.supply_power(time, current, 0.7, 0.0, 5e-9) == pytest.approx(7e-3, rel=2e-3)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, current, 0.7, 5e-9, 20e-9)


def test_period_drift_of_a_steady_and_a_slowing_ring():
    steady = np.arange(40) * 143e-12
    assert measure.period_drift(steady, 0.1e-9, 5.5e-9) == pytest.approx(0.0, abs=1e-12)

    # 100 ps for 20 cycles, then 100.1 ps: 0.1 % slower in the second half
    slowing = np.concatenate((np.arange(21) * 100e-12, 2e-9 + np.arange(1, 21) * 100.1e-12))
    drift = measure.period_drift(slowing, 0.0, 4.002e-9)
    assert drift == pytest.approx(1e-3, rel=0.02)

    # a ring that speeds up reads negative
    assert measure.period_drift(4.002e-9 - slowing[::-1], 0.0, 4.002e-9) == pytest.approx(-1e-3, rel=0.02)


def test_period_drift_needs_edges_in_both_halves():
    edges = np.arange(10) * 100e-12
    with pytest.raises(measure.MeasurementError):
        measure.period_drift(edges, 0.0, 2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.period_drift(edges, 1e-9, 0.5e-9)


def test_response_difference_of_a_known_pair():
    cycles = np.arange(40)
    measured = 100e-12 * np.exp(-cycles / 10)
    modelled = measured.copy()
    modelled[7] += 12e-12
    assert measure.response_difference(measured, modelled, 100e-12) == pytest.approx(12.0)
    assert measure.response_difference(modelled, measured, 100e-12) == pytest.approx(12.0)
    assert measure.response_difference(measured, -measured, 100e-12) == pytest.approx(200.0)


def test_response_difference_uses_the_shorter_span():
    measured = np.zeros(30)
    modelled = np.concatenate((np.zeros(20), np.full(20, 50e-12)))
    assert measure.response_difference(measured, modelled, 100e-12) == pytest.approx(50.0)
    assert measure.response_difference(measured[:20], modelled, 100e-12) == pytest.approx(0.0)


def test_response_difference_refuses_bad_input():
    good = np.zeros(20)
    with pytest.raises(measure.MeasurementError):
        measure.response_difference(good[:5], good, 100e-12)
    with pytest.raises(measure.MeasurementError):
        measure.response_difference(good, np.full(20, np.nan), 100e-12)
    with pytest.raises(measure.MeasurementError):
        measure.response_difference(good, good, 0.0)
