import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.linear import size_filter  # noqa: E402
from model.pll import (Controls, Cycle, Disturbance, Filter, Ilfd, Loop, Parameters, Pump,  # noqa: E402
                       centred_trim, count_window, ilfd_rate, linear_view, select_band, step_response,
                       window_count)
from model.tuning import Tuning  # noqa: E402

PERIOD = 4e-9


def make(kvco_per_volt=3.0, crossover=6.6e6, up=100e-6, down=100e-6, leakage=0.0, ilfd=None, **changes):
    # Period 263 ps at band 0 and 0.35 V, 4.2 ps shorter a band code
    tuning = Tuning(offset=(263e-12, -kvco_per_volt * 263e-12), slope=(-4.2e-12, kvco_per_volt * 4.2e-12),
                    centre=0.35, low=0.1, high=0.6)
    r1, c1, c2 = size_filter(kvco_per_volt * 7e9, 100e-6, 28, crossover_hz=crossover)
    figures = dict(corner="tt", vdd=0.7, tuning=tuning, ilfd=ilfd or Ilfd(1.0, 0.01, 0.1, 0.1),
                   pump=Pump(up, down, leakage), filter=Filter(r1, c1, c2), reset_pulse=30e-12,
                   replica_pole=170e6, divider_latency=0.5e-9)
    figures.update(changes)
    return Parameters(**figures)


HELD = Controls(band=29, preset=True, div_rst=False, pfd_en=False, p=6)
FREE = Controls(band=29, preset=False, div_rst=True, pfd_en=False, p=6)
RUNNING = Controls(band=29, preset=False, div_rst=False, pfd_en=True, p=6)


def steady(parameters, controls=HELD, **keywords):
    """A loop at vdd/2 with the pole settled, so f is constant while preset holds it."""
    return Loop(parameters, vctrl=parameters.preset_v, **keywords), parameters.tuning.frequency(0.35, controls.band)


def edges(cycles, name):
    return np.array([edge for cycle in cycles for edge in getattr(cycle, name)])


# filter

def test_current_into_filter_conserves_charge_and_relaxes_with_series_time_constant():
    parameters = make(leakage=20e-6)
    r1, c1, c2 = parameters.filter.r1, parameters.filter.c1, parameters.filter.c2
    tau = r1 * c1 * c2 / (c1 + c2)
    settled = 20e-6 * tau / c2
    loop = Loop(parameters, vctrl=0.2)
    for k in range(1, 6):
        loop.cycle(FREE)
        time = k * PERIOD
        assert c1 * loop.v_c1 + c2 * loop.v_ctrl == pytest.approx((c1 + c2) * 0.2 + 20e-6 * time, rel=1e-12)
        assert loop.v_ctrl - loop.v_c1 == pytest.approx(settled * (1 - math.exp(-time / tau)), rel=1e-9)


def test_series_time_constant_of_sized_filter():
    # 571 ohm with 235 pF and 7.83 pF in series
    parameters = make(leakage=20e-6)
    loop = Loop(parameters, vctrl=0.2)
    step = loop.network.tau
    assert step == pytest.approx(4.33e-9, rel=0.01)
    loop.cycle(FREE)
    assert (loop.v_ctrl - loop.v_c1) / (20e-6 * step / parameters.filter.c2) == pytest.approx(
        1 - math.exp(-PERIOD / step), rel=1e-9)


def test_replica_pole_follows_preset():
    parameters = make()
    loop = Loop(parameters, vctrl=0.2)
    omega = 2 * math.pi * 170e6
    for k in range(1, 4):
        loop.cycle(replace(HELD, div_rst=True))
        assert loop.v_ctrl == 0.35 and loop.v_c1 == 0.35
        assert loop.v_osc == pytest.approx(0.35 - 0.15 * math.exp(-omega * k * PERIOD), rel=1e-12)


def test_replica_pole_against_fine_integration():
    parameters = make(leakage=30e-6)
    r1, c1, c2 = parameters.filter.r1, parameters.filter.c1, parameters.filter.c2
    omega = 2 * math.pi * parameters.replica_pole
    loop = Loop(parameters, vctrl=0.3)
    loop.v_c1 = 0.25
    loop.cycle(FREE)

    def slope(state):
        v1, v2, v_osc = state
        through = (v2 - v1) / r1
        return np.array([through / c1, (30e-6 - through) / c2, omega * (v2 - v_osc)])

    state, step = np.array([0.25, 0.3, 0.3]), 1e-12
    for _ in range(4000):
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert (loop.v_c1, loop.v_ctrl, loop.v_osc) == pytest.approx(tuple(state), abs=1e-9)


def test_vctrl_held_at_rail():
    parameters = make(leakage=200e-6)
    loop = Loop(parameters, vctrl=0.65)
    values = [loop.cycle(FREE).vctrl for _ in range(12)]
    assert max(values) == 0.7
    assert values[-1] == 0.7 and loop.v_c1 < 0.7


# phase, divider and count tap

@pytest.mark.parametrize("p", [0, 6])
def test_constant_frequency_gives_exact_edges(p):
    parameters = make()
    loop, frequency = steady(parameters)
    cycles = loop.run(replace(HELD, p=p), 20)
    divide = 8 + p

    # Released at 0: ILFD edges every 2/f; first fdiv three edges after the first
    expected = (4 + divide * np.arange(40)) * 2 / frequency + 0.5e-9
    expected = expected[expected < 20 * PERIOD]
    assert edges(cycles, "fdiv") == pytest.approx(expected, abs=1e-16)
    taps = edges(cycles, "cnt_tap")
    assert taps == pytest.approx(4 * np.arange(1, taps.size + 1) / frequency, abs=1e-16)
    for cycle in cycles:
        assert all(cycle.start <= edge < cycle.start + PERIOD for edge in cycle.fdiv + cycle.cnt_tap)


def test_cnt_tap_runs_at_quarter_frequency():
    parameters = make()
    loop, frequency = steady(parameters)
    taps = edges(loop.run(HELD, 32), "cnt_tap")
    assert (taps.size - 1) / (taps[-1] - taps[0]) == pytest.approx(frequency / 4, rel=1e-12)
    assert taps.size == math.floor(frequency / 4 * 32 * PERIOD)


def test_changed_p_takes_effect_at_next_fdiv_cycle():
    parameters = make()
    loop, frequency = steady(parameters)
    before = loop.run(HELD, 5)
    after = loop.run(replace(HELD, p=2), 10)
    fdiv = edges(before + after, "fdiv")
    counts = np.round(np.diff(fdiv) * frequency / 2).astype(int)
    change = 5 * PERIOD
    started = [k for k in range(counts.size) if fdiv[k] - 0.5e-9 < change]
    assert set(counts[:len(started)]) == {14}
    assert set(counts[len(started):]) == {10}


def test_div_rst_holds_fdiv_and_release_synchronises():
    parameters = make()
    loop, frequency = steady(parameters)
    held = loop.run(replace(HELD, div_rst=True), 5)
    assert edges(held, "fdiv").size == 0
    assert edges(held, "cnt_tap").size == math.floor(frequency / 4 * 5 * PERIOD)

    released = loop.run(HELD, 3)
    ilfd_phase = frequency / 2 * 5 * PERIOD
    first = (math.floor(ilfd_phase) + 4) * 2 / frequency + 0.5e-9
    assert edges(released, "fdiv")[0] == pytest.approx(first, abs=1e-16)
    assert np.diff(edges(released, "fdiv")) == pytest.approx(28 / frequency, abs=1e-16)


def test_stopped_fdiv_gives_no_edges():
    parameters = make()
    loop, _ = steady(parameters)
    assert edges(loop.run(HELD, 3), "fdiv").size > 0
    loop.disturb(fdiv_stopped=True)
    cycles = loop.run(HELD, 5)
    assert edges(cycles, "fdiv").size == 0
    assert all(cycle.phase_error is None for cycle in cycles)


def test_railed_oscillator_ignores_vctrl():
    parameters = make()
    loop = Loop(parameters, disturbance=Disturbance(railed_hz=5.1e9), vctrl=0.1)
    cycle = loop.cycle(replace(FREE, div_rst=False))
    assert cycle.frequency == 5.1e9
    assert len(cycle.cnt_tap) == 5


def test_frequency_scale_moves_oscillator():
    parameters = make()
    loop, frequency = steady(parameters)
    loop.disturb(frequency_scale=0.9)
    assert loop.cycle(HELD).frequency == pytest.approx(0.9 * frequency, rel=1e-12)


def test_phase_error_below_tolerance_in_a_transient():
    # Released 1.5 ns late from far off lock, against 4096 sub-steps a period
    parameters = make()

    def phases(**keywords):
        loop = Loop(parameters, vctrl=0.2, **keywords)
        result = []
        for _ in range(12):
            loop.cycle(RUNNING)
            result.append(loop.phase)
        return np.array(result)

    default, fine = phases(), phases(substeps=4096, tolerance=1e-8)
    assert np.max(np.abs(np.diff(np.concatenate(([0.0], default - fine))))) < 1e-4


# ILFD

def tap_rate(parameters, controls):
    loop, _ = steady(parameters)
    cycles = loop.run(controls, 40)
    taps = edges(cycles, "cnt_tap")
    return (taps.size - 1) / (taps[-1] - taps[0]), cycles


def test_locked_ilfd_runs_at_half_frequency():
    parameters = make(ilfd=Ilfd(1.05, 0.01, 0.1, 0.1))
    rate, cycles = tap_rate(parameters, HELD)
    assert all(cycle.ilfd_locked for cycle in cycles)
    assert 2 * rate == pytest.approx(parameters.tuning.frequency(0.35, 29) / 2, rel=1e-12)


@pytest.mark.parametrize("offset, sign", [(1 / 1.15, -1), (1 / 0.85, 1)])
def test_pulled_ilfd_beats_by_adler(offset, sign):
    # f_vco / 2 is 15 % from f_free with a 10 % range: sqrt(15^2 - 10^2) = 11.18 % of f_free
    parameters = make(ilfd=Ilfd(offset, 0.01, 0.1, 0.1))
    frequency = parameters.tuning.frequency(0.35, 29)
    free = offset * frequency / 2
    rate, cycles = tap_rate(parameters, HELD)
    assert not any(cycle.ilfd_locked for cycle in cycles)
    assert (2 * rate - frequency / 2) / free == pytest.approx(sign * math.sqrt(0.15 ** 2 - 0.1 ** 2), rel=1e-9)
    assert abs(2 * rate - frequency / 2) / free == pytest.approx(0.1118, abs=1e-4)


def test_ilfd_without_injection_runs_free_with_trim():
    parameters = make(ilfd=Ilfd(1.05, 0.01, 0.1, 0.1))
    frequency = parameters.tuning.frequency(0.35, 29)
    rate, cycles = tap_rate(parameters, replace(HELD, inj_en=False, trim=-3))
    assert not any(cycle.ilfd_locked for cycle in cycles)
    assert 2 * rate == pytest.approx(1.05 * 0.97 * frequency / 2, rel=1e-12)


def test_ilfd_offset_disturbance_unlocks():
    ilfd = Ilfd(1.05, 0.01, 0.1, 0.1)
    assert ilfd_rate(ilfd, HELD, Disturbance()) == (True, 0.5)
    locked, _ = ilfd_rate(ilfd, HELD, Disturbance(ilfd_offset=0.2))
    assert not locked


# Unequal edges, 20 % below and 30 % above the free-running f, so a swapped pair fails
TWO_SIDED = Ilfd(1.0, 0.01, 0.2, 0.3)


@pytest.mark.parametrize("share, locked", [(0.29, True), (0.31, False), (-0.19, True), (-0.21, False),
                                           (0.25, True), (-0.25, False)])
def test_two_sided_range_locks_inside_each_edge(share, locked):
    # f_vco / 2 sits share * f_free above f_free
    ilfd = replace(TWO_SIDED, ratio=1 / (1 + share))
    assert ilfd_rate(ilfd, HELD)[0] is locked


@pytest.mark.parametrize("share, edge", [(0.31, 0.3), (-0.21, 0.2), (0.4, 0.3), (-0.4, 0.2)])
def test_pulled_beyond_an_edge_beats_by_adler_on_that_edge(share, edge):
    ilfd = replace(TWO_SIDED, ratio=1 / (1 + share))
    locked, rate = ilfd_rate(ilfd, HELD)
    free = ilfd.ratio / 2
    assert not locked
    # pulled from f_vco / 2 towards f_free by Adler's beat, in units of f_free
    assert (0.5 - rate) / free == pytest.approx(math.copysign(math.sqrt(share ** 2 - edge ** 2), share), rel=1e-9)


def test_locking_pole_is_the_half_width():
    parameters = make(ilfd=TWO_SIDED)
    assert linear_view(parameters, 28, 29).ilfd_pole == pytest.approx(0.25 * 3.5e9)
    assert TWO_SIDED.lock_half_width == pytest.approx(0.25)


def test_centred_trim_picks_nearest_code():
    assert centred_trim(Ilfd(1.05, 0.01, 0.1, 0.1)) == -5
    assert centred_trim(Ilfd(0.97, 0.01, 0.1, 0.1)) == 3


# detector and pump

def detector_cycle(parameters, offset, controls=RUNNING):
    # At the control that gives 7 GHz, so the next fdiv edge is as late or early as the first
    loop = Loop(parameters, vctrl=parameters.tuning.control_for(7e9, 29))
    loop.place_feedback(offset, controls)
    start = (loop.v_c1, loop.v_ctrl)
    return loop, start, loop.cycle(controls)


def test_late_feedback_gives_long_up_pulse():
    parameters = make(up=100e-6, down=90e-6)
    loop, start, cycle = detector_cycle(parameters, 50e-12)
    assert cycle.phase_error == pytest.approx(50e-12, abs=1e-18)
    assert cycle.up_time == pytest.approx(80e-12, abs=1e-18)
    assert cycle.down_time == pytest.approx(30e-12, abs=1e-18)
    assert cycle.charge == pytest.approx(100e-6 * 80e-12 - 90e-6 * 30e-12, rel=1e-9)
    c1, c2 = parameters.filter.c1, parameters.filter.c2
    assert c1 * loop.v_c1 + c2 * loop.v_ctrl - (c1 * start[0] + c2 * start[1]) == pytest.approx(cycle.charge, rel=1e-9)
    assert cycle.vctrl > start[1]
    assert 40e-12 < loop.cycle(RUNNING).phase_error < 50e-12


def test_early_feedback_gives_long_down_pulse():
    parameters = make(up=100e-6, down=90e-6)
    _, start, cycle = detector_cycle(parameters, -50e-12)
    assert cycle.up_time == pytest.approx(30e-12, abs=1e-18)

    # Down set 50 ps before the span, and again by the next edge, less early after the correction
    assert -50e-12 < cycle.phase_error < -40e-12
    assert cycle.down_time == pytest.approx(30e-12 - cycle.phase_error, abs=1e-18)
    assert cycle.charge == pytest.approx(100e-6 * cycle.up_time - 90e-6 * cycle.down_time, rel=1e-9)
    assert cycle.vctrl < start[1]


def test_icp_code_scales_pump():
    parameters = make(up=100e-6, down=90e-6)
    _, _, full = detector_cycle(parameters, 50e-12)
    _, _, half = detector_cycle(parameters, 50e-12, replace(RUNNING, icp=0))
    assert half.charge == pytest.approx(full.charge / 2, rel=1e-9)


def test_detector_disabled_gives_no_charge():
    parameters = make()
    _, start, cycle = detector_cycle(parameters, 50e-12, replace(RUNNING, pfd_en=False))
    assert cycle.up_time == cycle.down_time == cycle.charge == 0.0
    assert cycle.vctrl == pytest.approx(start[1], abs=1e-15)
    assert len(cycle.fdiv) == 1


def test_leakage_flows_with_detector_disabled():
    parameters = make(leakage=-2e-6)
    _, start, cycle = detector_cycle(parameters, 50e-12, replace(RUNNING, pfd_en=False))
    assert cycle.charge == pytest.approx(-2e-6 * PERIOD, rel=1e-12)
    assert cycle.vctrl < start[1]


# lock window

def window_cycle(offset, up=35e-12, down=45e-12):
    """The first cycle after fdiv is placed offset from the reference edge, with the window's
    edges up and down and a reset pulse of 30 ps."""
    parameters = make(window_up=up, window_down=down)
    _, _, cycle = detector_cycle(parameters, offset)
    return cycle


def levels(samples):
    return [level for _, level in samples]


@pytest.mark.parametrize("lag, expected", [(36e-12, True), (34e-12, False)])
def test_window_lag_either_side_of_the_up_edge(lag, expected):
    # up is read at 30 + 35 ps and clears 30 ps after fdiv; down, read at 75 ps, has cleared
    cycle = window_cycle(lag)
    assert cycle.win_up == ((pytest.approx(65e-12, abs=1e-18), expected),)
    assert cycle.win_dn == ((pytest.approx(75e-12, abs=1e-18), False),)


@pytest.mark.parametrize("lead, expected", [(36e-12, True), (34e-12, False)])
def test_window_lead_either_side_of_the_down_edge(lead, expected):
    # fdiv at -lead sets down, read 30 + 35 ps later; it clears 30 ps after the reference edge
    cycle = window_cycle(-lead, up=45e-12, down=35e-12)
    assert levels(cycle.win_dn) == [expected] and levels(cycle.win_up) == [False]
    assert cycle.win_dn[0][0] == pytest.approx(65e-12 - lead, abs=1e-18)
    assert cycle.win_up[0][0] == pytest.approx(75e-12 - lead, abs=1e-18)


def test_window_edges_not_swapped():
    # A lag of 40 ps is beyond the up edge (35 ps) and inside the down edge (45 ps)
    cycle = window_cycle(40e-12)
    assert levels(cycle.win_up) == [True] and levels(cycle.win_dn) == [False]
    cycle = window_cycle(40e-12, up=45e-12, down=35e-12)
    assert levels(cycle.win_up) == [False] and levels(cycle.win_dn) == [True]


def test_window_trailing_latch_held_by_the_reset_pulse():
    # With equal edges a lag of 36 ps also leaves down set at its read, 6 ps after fdiv
    cycle = window_cycle(36e-12, up=35e-12, down=35e-12)
    assert levels(cycle.win_up) == [True] and levels(cycle.win_dn) == [True]
    cycle = window_cycle(70e-12, up=35e-12, down=35e-12)
    assert levels(cycle.win_up) == [True] and levels(cycle.win_dn) == [False]


def test_window_sample_in_the_next_span():
    # fdiv every 3940 ps from 10 ps: the second edge leads the next reference edge by 50 ps,
    # so down sets at 3950 ps and is read at 4025 ps, in the next span
    parameters = make(window_up=35e-12, window_down=45e-12)
    loop = Loop(parameters, disturbance=Disturbance(railed_hz=28 / 3940e-12), vctrl=0.35)
    loop.place_feedback(10e-12, RUNNING)
    first = loop.cycle(RUNNING)
    second = loop.cycle(RUNNING)
    assert first.fdiv == (pytest.approx(10e-12, abs=1e-18), pytest.approx(3950e-12, abs=1e-18))
    assert [time for time, _ in first.win_up + first.win_dn] == pytest.approx([65e-12, 75e-12], abs=1e-18)
    assert second.win_dn[0] == (pytest.approx(4025e-12, abs=1e-18), True)
    assert second.win_up[0] == (pytest.approx(4015e-12, abs=1e-18), True)


def test_window_idle_without_detector():
    parameters = make(window_up=35e-12, window_down=45e-12)
    _, _, cycle = detector_cycle(parameters, 50e-12, replace(RUNNING, pfd_en=False))
    assert cycle.win_up == () and cycle.win_dn == ()


def test_no_window_gives_no_samples():
    cycle = window_cycle(40e-12, up=None, down=None)
    assert cycle.win_up is None and cycle.win_dn is None


@pytest.mark.parametrize("up, down", [(35e-12, None), (None, 35e-12), (-1e-12, 35e-12), (35e-12, 4e-9),
                                      (float("nan"), 35e-12), ("35e-12", 35e-12)])
def test_garbled_window_raises(up, down):
    with pytest.raises(ValueError):
        Loop(make(window_up=up, window_down=down))


def test_window_survives_json():
    parameters = make(window_up=35e-12, window_down=45e-12)
    assert Parameters.from_json(parameters.to_json()) == parameters


# step response

def test_step_response_settles_like_linear_view():
    parameters = make(crossover=1e6)
    target = 28 * 250e6
    vctrl = parameters.tuning.control_for(target, 29)
    offsets = step_response(parameters, 29, vctrl, 100e-12, 1000)
    assert offsets[0] == pytest.approx(100e-12, abs=1e-18)
    assert np.all(np.isfinite(offsets))
    assert np.max(np.abs(offsets[-20:])) < 0.2e-12

    linear = linear_view(parameters, 28, 29)
    expected = linear.error_response(np.arange(1000) * PERIOD, 100e-12, 0.0, step=50e-12)
    assert np.max(np.abs(offsets - expected)) < 0.03 * 100e-12
    assert np.min(offsets) < -5e-12


def test_step_response_is_odd_for_small_steps():
    parameters = make(crossover=1e6)
    vctrl = parameters.tuning.control_for(7e9, 29)
    late = step_response(parameters, 29, vctrl, 20e-12, 60)
    early = step_response(parameters, 29, vctrl, -20e-12, 60)
    assert early[0] == pytest.approx(-20e-12, abs=1e-18)
    assert early == pytest.approx(-late, abs=0.02e-12)


# band choice and linear view

def test_window_count_known_answers():
    parameters = make()
    for band in (0, 28, 29, 31):
        assert window_count(parameters, band) == math.floor(32000 / (263 - 4.2 * band))
    assert window_count(parameters, 29, Disturbance(railed_hz=7e9)) == count_window(28) == 224


@pytest.mark.parametrize("ratio, band", [(28, 29), (20, 15), (16, 3), (24, 23)])
def test_select_band(ratio, band):
    # 28: search ends on 28 (220), 29 (226) nearer; 16: 3 (127) and 4 (129) tie, search kept
    assert select_band(make(), ratio) == band


def test_select_band_follows_shifted_grid():
    assert select_band(make(), 28, Disturbance(frequency_scale=1.1)) < 29
    assert select_band(make(), 28, Disturbance(frequency_scale=0.5)) == 31


def test_linear_view_figures():
    parameters = make(up=100e-6, down=90e-6)
    view = linear_view(parameters, 28, 29, icp=1)
    vctrl = parameters.tuning.control_for(7e9, 29)
    assert view.icp == pytest.approx(0.75 * 95e-6)
    assert view.kvco == pytest.approx(parameters.tuning.gain(vctrl, 29), rel=1e-12)
    assert view.n == 28
    assert view.sampling_delay == pytest.approx(2e-9)
    assert view.divider_latency == 0.5e-9
    assert view.replica_pole == 170e6
    assert view.ilfd_pole == pytest.approx(350e6)


def test_linear_view_rejects_unreachable_band():
    with pytest.raises(ValueError):
        linear_view(make(kvco_per_volt=0.5), 28, 0)


# garbled input

@pytest.mark.parametrize("changes", [dict(band=32), dict(trim=8), dict(p=7), dict(icp=4), dict(band=-1),
                                     dict(band=2.0)])
def test_garbled_controls_raise(changes):
    loop = Loop(make())
    with pytest.raises(ValueError):
        loop.cycle(replace(HELD, **changes))


@pytest.mark.parametrize("changes", [dict(filter=Filter(1e3, -1e-12, 1e-12)), dict(replica_pole=0.0),
                                     dict(reset_pulse=-1e-12), dict(vdd=float("nan")),
                                     dict(pump=Pump(100e-6, 0.0, 0.0)),
                                     dict(ilfd=Ilfd(1.0, 0.01, -0.1, 0.2)),
                                     dict(ilfd=Ilfd(1.0, 0.01, 0.1, float("nan"))),
                                     dict(ilfd=Ilfd(1.0, 0.01, 0.1, None))])
def test_garbled_parameters_raise(changes):
    with pytest.raises(ValueError):
        Loop(make(**changes))


def test_vctrl_outside_supply_raises():
    with pytest.raises(ValueError):
        Loop(make(), vctrl=0.8)


def test_cycle_is_a_cycle():
    cycle = Loop(make()).cycle(HELD)
    assert isinstance(cycle, Cycle)
    assert cycle.start == 0.0 and cycle.vctrl == 0.35


def test_parameters_survive_json():
    parameters = make(up=100e-6, down=90e-6, leakage=-1e-9, ilfd=TWO_SIDED)
    assert Parameters.from_json(parameters.to_json()) == parameters


def test_a_one_sided_range_in_json_fails():
    raw = json.loads(make().to_json())
    raw["ilfd"] = {"ratio": 1.0, "trim_step": 0.01, "lock_range": 0.1}
    with pytest.raises(TypeError):
        Parameters.from_json(json.dumps(raw))
