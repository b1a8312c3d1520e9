import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pump  # noqa: E402
from test_pump_currents import LogContext  # noqa: E402

PERIOD = 1 / pump.REFERENCE_HZ
OMEGA = 2 * math.pi / PERIOD
C1_SHARE = 215 / (215 + 7.1)


def uneven_time(stop, seed=7):
    """A time scale with steps between 1 and 50 ps, as a simulator's would be."""
    draw = np.random.default_rng(seed)
    steps = draw.uniform(1e-12, 50e-12, int(stop / 20e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def synthetic(amplitude, drift, third=0.0, phase=0.4, stop=30e-9, level=0.35):
    """vctrl with a known ripple and drift a cycle, and C1's node with the drift alone."""
    time = uneven_time(stop)
    ramp = level + drift * time / PERIOD
    ripple = amplitude * np.cos(OMEGA * time + phase) + third * np.cos(3 * OMEGA * time - 1.0)
    return time, ramp + ripple, ramp


# Ripple and drift

@pytest.mark.parametrize("amplitude, drift", [(5e-6, 0.4e-6), (10e-6, -0.4e-6), (2e-6, 0.0)])
def test_known_ripple_and_drift_come_back(amplitude, drift):
    time, vctrl, vc1 = synthetic(amplitude, drift, third=3e-6)
    start = 5e-9
    drifts = pump.cycle_drifts(time, vctrl, vc1, start, 4, C1_SHARE)
    assert drifts == pytest.approx(np.full(4, drift), abs=1e-3 * 0.4e-6)
    found = pump.harmonics(time, vctrl, start, 4, float(np.mean(drifts)))
    assert abs(found[0]) == pytest.approx(amplitude, rel=0.01)
    assert abs(found[2]) == pytest.approx(3e-6, rel=0.01)
    assert abs(found[1]) < 0.01 * amplitude
    # c_k is referred to the window's start
    assert cmath.phase(found[0]) == pytest.approx(0.4 + OMEGA * start - 2 * math.pi * round(start / PERIOD),
                                                  abs=0.01)


def test_drift_sign_and_size_are_kept():
    time, vctrl, vc1 = synthetic(5e-6, 0.4e-6)
    rising = pump.cycle_drifts(time, vctrl, vc1, 5e-9, 3, C1_SHARE)
    time, vctrl, vc1 = synthetic(5e-6, -0.8e-6)
    falling = pump.cycle_drifts(time, vctrl, vc1, 5e-9, 3, C1_SHARE)
    assert np.all(rising > 0) and np.all(falling < 0)
    assert np.mean(falling) / np.mean(rising) == pytest.approx(-2, rel=0.01)


def test_drift_counts_charge_moving_between_the_capacitors():
    # C2 discharges into C1 through R1: vctrl falls while C1 rises, with no net charge
    time = uneven_time(30e-9)
    moving = 50e-6 * np.exp(-time / 4.5e-9)
    vctrl = 0.35 + moving
    vc1 = 0.35 - moving * (1 - C1_SHARE) / C1_SHARE
    drifts = pump.cycle_drifts(time, vctrl, vc1, 1e-9, 5, C1_SHARE)
    assert np.all(np.abs(drifts) < 1e-9)
    assert abs(vc1[-1] - vc1[0]) > 1e-6


def test_drift_needs_a_sensible_share():
    time, vctrl, vc1 = synthetic(5e-6, 0.4e-6)
    for share in (0.0, 1.0, 1.5):
        with pytest.raises(ValueError):
            pump.cycle_drifts(time, vctrl, vc1, 5e-9, 3, share)


@pytest.mark.parametrize("start, cycles", [(-1e-9, 2), (5e-9, 7), (5e-9, 0)])
def test_cycles_outside_the_run_fail(start, cycles):
    time, vctrl, vc1 = synthetic(5e-6, 0.4e-6)
    with pytest.raises(pump.PumpError):
        pump.cycle_drifts(time, vctrl, vc1, start, cycles, C1_SHARE)
    with pytest.raises(pump.PumpError):
        pump.harmonics(time, vctrl, start, cycles, 0.0)


def test_narrow_pulses_give_their_fourier_series():
    # triangles 100 ps wide at the base, 200 uV high, once a cycle
    time = np.sort(np.concatenate([uneven_time(20e-9), PERIOD * np.arange(6) + 2e-9]))
    time = np.unique(np.concatenate([time, PERIOD * np.arange(6) + 2e-9 + 50e-12,
                                     PERIOD * np.arange(6) + 2e-9 - 50e-12]))
    phase = np.mod(time - 2e-9 + PERIOD / 2, PERIOD) - PERIOD / 2
    value = 0.35 + 200e-6 * np.clip(1 - np.abs(phase) / 50e-12, 0, None)
    found = pump.harmonics(time, value, 1e-9, 4, 0.0, count=5)
    for order, amplitude in enumerate(np.abs(found), 1):
        half = order * math.pi * 50e-12 / PERIOD
        expected = 2 * 200e-6 * 50e-12 / PERIOD * (math.sin(half) / half) ** 2
        assert amplitude == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("values", [[3.40e-6, 3.39e-6, 3.38e-6], [3.38e-6, 3.39e-6, 3.40e-6]])
def test_steady_fundamental_passes(values):
    pump.check_steady(values, "run")


@pytest.mark.parametrize("values", [[3.6e-6, 3.4e-6, 3.3e-6], [3.3e-6, 3.4e-6, 3.6e-6], [0.0, 0.0, 0.0]])
def test_settling_fundamental_fails(values):
    with pytest.raises(pump.PumpError):
        pump.check_steady(values, "run")


# Sidebands

def bessel(order, value):
    angle = np.linspace(0, math.pi, 20001)
    return float(np.trapezoid(np.cos(order * angle - value * np.sin(angle)), angle) / math.pi)


def test_small_ripple_gives_the_narrowband_sideband():
    found = pump.sidebands([5e-6], 20e9)
    expected = pump.spur_dbc(5e-6, 20e9)
    assert expected == pytest.approx(20 * math.log10(20e9 * 5e-6 / 5e8))
    assert found[1] == pytest.approx(expected, abs=0.01)
    assert found[-1] == pytest.approx(expected, abs=0.01)


def test_twice_the_ripple_is_six_db_more():
    assert pump.sidebands([10e-6], 20e9)[1] - pump.sidebands([5e-6], 20e9)[1] == pytest.approx(6.02, abs=0.01)
    assert pump.sidebands([5e-6], 40e9)[1] - pump.sidebands([5e-6], 20e9)[1] == pytest.approx(6.02, abs=0.01)


def test_large_ripple_follows_the_bessel_lines():
    beta = 0.8
    ripple = beta * pump.REFERENCE_HZ / 20e9
    found = pump.sidebands([ripple], 20e9, lines=2)
    assert found[1] == pytest.approx(20 * math.log10(bessel(1, beta) / bessel(0, beta)), abs=0.01)
    assert found[2] == pytest.approx(20 * math.log10(bessel(2, beta) / bessel(0, beta)), abs=0.01)


def brute_force_lines(amplitudes, kvco):
    angle = np.linspace(0, 2 * math.pi, 200001)
    phase = sum(np.real(kvco * value / (1j * order * pump.REFERENCE_HZ) * np.exp(1j * order * angle))
                for order, value in enumerate(amplitudes, 1))
    carrier = np.exp(1j * phase)
    line = {m: abs(np.trapezoid(carrier * np.exp(-1j * m * angle), angle)) for m in (-1, 0, 1)}
    return {m: 20 * math.log10(line[m] / line[0]) for m in (-1, 1)}


def test_harmonics_combine_and_split_the_two_sides():
    amplitudes = [2e-3, 3e-3 * cmath.exp(0.7j)]
    found = pump.sidebands(amplitudes, 20e9)
    expected = brute_force_lines(amplitudes, 20e9)
    assert found[1] == pytest.approx(expected[1], abs=0.02)
    assert found[-1] == pytest.approx(expected[-1], abs=0.02)
    assert abs(found[1] - found[-1]) > 0.5


def test_worse_sideband_in_both_orders():
    assert pump.worse_sideband({-1: -40.0, 1: -50.0}) == (-40.0, "lower")
    assert pump.worse_sideband({-1: -50.0, 1: -40.0}) == (-40.0, "upper")
    assert pump.worse_sideband({1: -40.0, -1: -50.0}) == (-40.0, "upper")
    with pytest.raises(ValueError):
        pump.worse_sideband({1: -40.0})


@pytest.mark.parametrize("amplitudes, kvco", [([], 20e9), ([float("nan")], 20e9), ([1e-6], 0.0),
                                              ([1e-6], -1e9)])
def test_sidebands_refuse_bad_input(amplitudes, kvco):
    with pytest.raises(ValueError):
        pump.sidebands(amplitudes, kvco)


# Zero-charge lead

@pytest.mark.parametrize("points", [[(-8e-12, -0.5e-6), (8e-12, 0.3e-6)],
                                    [(8e-12, 0.3e-6), (-8e-12, -0.5e-6)]])
def test_zero_crossing_in_both_orders(points):
    assert pump.zero_crossing(points) == pytest.approx(2e-12, abs=1e-16)


def test_zero_crossing_of_a_falling_drift_and_an_exact_zero():
    assert pump.zero_crossing([(0.0, 0.2e-6), (10e-12, -0.6e-6)]) == pytest.approx(2.5e-12, abs=1e-16)
    assert pump.zero_crossing([(0.0, 0.2e-6), (4e-12, 0.0), (9e-12, -0.6e-6)]) == pytest.approx(4e-12)


def test_zero_crossing_takes_the_one_near_the_least_drift():
    points = [(-20e-12, 1e-6), (-10e-12, -0.5e-6), (0.0, -0.1e-6), (10e-12, 0.3e-6)]
    assert pump.zero_crossing(points) == pytest.approx(2.5e-12, abs=1e-16)
    assert pump.zero_crossing(points[::-1]) == pytest.approx(2.5e-12, abs=1e-16)


@pytest.mark.parametrize("points", [[(-8e-12, 0.1e-6), (8e-12, 0.9e-6)], [(0.0, 0.1e-6)],
                                    [(1e-12, -0.1e-6), (1e-12, 0.1e-6)]])
def test_zero_crossing_fails_without_a_crossing(points):
    with pytest.raises(ValueError):
        pump.zero_crossing(points)


def test_secant_lead_extends_and_is_bounded():
    assert pump.secant_lead([(-8e-12, 0.1e-6), (8e-12, 0.5e-6)]) == pytest.approx(-12e-12)
    assert pump.secant_lead([(8e-12, 0.5e-6), (-8e-12, 0.1e-6)]) == pytest.approx(-12e-12)
    assert pump.secant_lead([(-8e-12, 10e-6), (8e-12, 10.1e-6)]) == pytest.approx(-258e-12)
    with pytest.raises(ValueError):
        pump.secant_lead([(-8e-12, 0.1e-6), (8e-12, 0.1e-6)])


class FakeContext:
    name = "tt"
    vdd = 0.7
    corner = {"params": {"cscale": 1.0}}


def fake_pump(monkeypatch, drift_at):
    """locked_run replaced by a pump whose drift a cycle at a lead is drift_at(lead)."""
    leads = []

    def locked_run(ctx, lead, vctrl, icp, cycles, filter_values, model, name):
        leads.append(lead)
        return {"drifts": np.full(cycles - 1, drift_at(lead))}

    monkeypatch.setattr(pump, "locked_run", locked_run)
    return leads


FILTER = (630.0, 215e-12, 7.1e-12)
UP = 100e-6
SLOPE = UP / (FILTER[1] + FILTER[2])


@pytest.mark.parametrize("zero", [-3e-12, 2.5e-12, 30e-12, -150e-12, 800e-12])
def test_zero_charge_lead_found_inside_and_beyond_the_first_pair(monkeypatch, zero):
    leads = fake_pump(monkeypatch, lambda lead: SLOPE * (lead - zero))
    lead, points = pump.zero_charge_lead(FakeContext(), 0.35, 2, UP, FILTER, None)
    assert lead == pytest.approx(zero, abs=1e-15)
    assert len(points) == len(leads) <= pump.SEARCH_RUNS


def test_zero_charge_lead_refines_a_bent_drift(monkeypatch):
    # up and down sides of the detector with slopes 10 % apart, zero at -0.8 ps
    def bent(lead):
        return SLOPE * (lead + 0.8e-12) * (1.05 if lead > 0 else 0.95)

    leads = fake_pump(monkeypatch, bent)
    lead, points = pump.zero_charge_lead(FakeContext(), 0.35, 2, UP, FILTER, None)
    assert len(leads) > 2
    assert lead == pytest.approx(-0.8e-12, abs=0.01e-12)


def test_zero_charge_lead_stops_near_zero_without_a_bracket(monkeypatch):
    # beyond 20 ps the drift is 0.1 ps worth lower, so the secant lands just short of zero
    def shifted(lead):
        return SLOPE * (lead - 30e-12 - (0.1e-12 if lead > 20e-12 else 0.0))

    leads = fake_pump(monkeypatch, shifted)
    lead, points = pump.zero_charge_lead(FakeContext(), 0.35, 2, UP, FILTER, None)
    assert len(leads) == 3
    assert lead == pytest.approx(30.1e-12, abs=0.01e-12)


@pytest.mark.parametrize("slope", [-SLOPE, 2 * SLOPE, SLOPE / 2, 0.0])
def test_zero_charge_lead_refuses_a_wrong_slope(monkeypatch, slope):
    fake_pump(monkeypatch, lambda lead: slope * (lead - 1e-12))
    with pytest.raises(pump.PumpError):
        pump.zero_charge_lead(FakeContext(), 0.35, 2, UP, FILTER, None)


@pytest.mark.parametrize("zero", [850e-12, -2e-9])
def test_zero_charge_lead_gives_up_beyond_its_range(monkeypatch, zero):
    # a drift that stops following the lead beyond 20 ps never reaches zero
    fake_pump(monkeypatch, lambda lead: SLOPE * (max(-20e-12, min(20e-12, lead)) - zero))
    with pytest.raises(pump.PumpError):
        pump.zero_charge_lead(FakeContext(), 0.35, 2, UP, FILTER, None)


# Oscillator point and static phase error

@pytest.mark.parametrize("points", [[(0.33, 6.9e9), (0.38, 7.9e9)], [(0.38, 7.9e9), (0.33, 6.9e9)]])
def test_channel_point_in_both_orders(points):
    vctrl, kvco = pump.channel_point(points)
    assert kvco == pytest.approx(20e9)
    assert vctrl == pytest.approx(0.335)


@pytest.mark.parametrize("points", [[(0.33, 7.9e9), (0.38, 6.9e9)], [(0.33, 6.9e9)],
                                    [(0.33, 6.9e9), (0.33, 7.9e9)], [(0.33, -1.0), (0.38, 7e9)]])
def test_channel_point_refuses_bad_points(points):
    with pytest.raises(ValueError):
        pump.channel_point(points)


def test_static_phase_error_sign_and_size():
    # 1 % more up than down, both on for 70 ps: fdiv must lead by 0.7 ps
    assert pump.static_phase_error(1.0, 70e-12, 0.0, 100e-6) == pytest.approx(-0.7e-12)
    assert pump.static_phase_error(-2.0, 70e-12, 0.0, 100e-6) == pytest.approx(1.4e-12)
    # 150 nA leaking out of vctrl at 100 uA: ref leads by 6 ps
    assert pump.static_phase_error(0.0, 70e-12, -150e-9, 100e-6) == pytest.approx(6e-12)
    with pytest.raises(ValueError):
        pump.static_phase_error(1.0, 70e-12, 0.0, 0.0)


# Run folders and logs

def test_locked_times_place_the_edges():
    times = pump.locked_times(5e-12, 3)
    assert times["fdiv"] == pytest.approx([2e-9, 6e-9, 10e-9])
    assert times["ref"] == pytest.approx([2e-9 - 5e-12, 6e-9 - 5e-12, 10e-9 - 5e-12])
    assert times["enable"] == pytest.approx(1e-9 - 5e-12)
    assert times["stop"] > 10e-9 + 3 * PERIOD / 4
    assert pump.locked_times(-5e-12, 3)["enable"] == pytest.approx(1e-9)
    assert pump.locked_times(850e-12, 3)["enable"] == pytest.approx(0.15e-9)
    for lead, cycles in ((950e-12, 3), (-950e-12, 3), (float("nan"), 3), (0.0, 1)):
        with pytest.raises(ValueError):
            pump.locked_times(lead, cycles)


def write_locked(path, rows):
    path.write_text("".join(" ".join(f"{time:.8e} {value}" for value in row) + "\n"
                            for time, row in rows))
    return path


def test_read_locked_known_file(tmp_path):
    rows = [(k * 1e-12, ["0.35", "0.35", "0.0", "0.7"]) for k in range(4)]
    data = pump.read_locked(write_locked(tmp_path / "locked.txt", rows))
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12, 3e-12])
    assert data["down"] == pytest.approx([0.7] * 4)


@pytest.mark.parametrize("rows", [
    [(k * 1e-12, ["0.35", "0.35", "x", "0.7"]) for k in range(4)],
    [(k * 1e-12, ["0.35", "0.35", "0.0"]) for k in range(4)],
    [(k * 1e-12, ["0.35", "0.35", "nan", "0.7"]) for k in range(4)],
    [(1e-12, ["0.35", "0.35", "0.0", "0.7"])],
    [],
])
def test_read_locked_garbled_fails(tmp_path, rows):
    with pytest.raises(pump.PumpError):
        pump.read_locked(write_locked(tmp_path / "locked.txt", rows))


def test_read_locked_missing_fails(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.read_locked(tmp_path / "locked.txt")


    def run_many(self, jobs):
        return [dict(self.found) for _ in jobs]


def test_mismatch_reads_each_case_and_fails_on_a_missing_figure():
    found = pump.mismatch(LogContext({"pump_up": 100e-6, "pump_net": 1e-6}), 2, ["mc1", "mc2"])
    assert found["nominal_pct"] == pytest.approx(1.0)
    assert found["mismatch_pct"] == pytest.approx([1.0, 1.0])
    with pytest.raises(RuntimeError):
        pump.mismatch(LogContext({"pump_up": 100e-6}), 2, ["mc1", "mc2"])
    with pytest.raises(RuntimeError):
        pump.mismatch(LogContext({"pump_up": -1e-6, "pump_net": 1e-6}), 2, ["mc1"])


class DeckContext(LogContext):
    def __init__(self, found):
        super().__init__(found)
        self.decks = []

    def run_many(self, jobs):
        self.decks += [deck for deck, _, _ in jobs]
        return super().run_many(jobs)


def test_mismatch_releases_the_dummy_hold_for_both_on_only():
    ctx = DeckContext({"pump_up": 100e-6, "pump_net": 1e-6})
    pump.mismatch(ctx, 2, ["mc1"])
    assert len(ctx.decks) == 2
    for deck in ctx.decks:
        assert "Rhold hold vbuf" in deck and deck.count(pump.RELEASE_DUMMY) == 1
        control = deck.partition(".control")[2]
        up_op, _, rest = control.partition("let pump_up")
        both_op = rest.partition("let pump_net")[0]
        assert pump.RELEASE_DUMMY not in up_op and pump.RELEASE_DUMMY in both_op
