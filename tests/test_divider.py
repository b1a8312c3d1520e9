import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import divider  # noqa: E402
import ilfd  # noqa: E402
import ilfd_range  # noqa: E402
import spice  # noqa: E402
from model.measure import edges  # noqa: E402


def adler_wave(f_vco, centre, half_width, step=0.5e-12):
    """A divider run over the bench's schedule from Adler's law, with a known range.

    Twice the divider's phase follows f_centre + half_width sin(2 pi (injection - twice
    the divider)) once the injection is on, and runs free at the centre before.
    """
    spans = ilfd_range.schedule(f_vco)
    stop = spans[-1][2]
    times = np.arange(0.0, stop, step)
    injection = np.empty_like(times)
    twice = np.empty_like(times)
    phase, doubled = 0.0, 0.3
    for index, time in enumerate(times):
        span = next(entry for entry in spans if entry[1] <= time < entry[2])
        injection[index], twice[index] = phase, doubled
        coupling = 0.0 if span[0] == "free" else half_width
        doubled += step * (centre + coupling * math.sin(2 * math.pi * (phase - doubled)))
        phase += step * span[3]
    return {"time": times, "divider": np.sin(math.pi * twice), "cycles": injection}, spans


def edges_of(f_vco, result):
    upward = [result[f"up{index}"] for index in range(len(ilfd_range.UPPER_OFFSETS))]
    downward = [result[f"down{index}"] for index in range(len(ilfd_range.OFFSETS))]
    upper = ilfd_range.staircase_edge(upward, ilfd_range.UPPER_OFFSETS, f_vco)
    lower = ilfd_range.staircase_edge(downward, tuple(-offset for offset in ilfd_range.OFFSETS), f_vco)
    return lower, upper


# Counts and the logic's searches

def test_count_of_a_known_divider():
    # 3.5 GHz divider, cnt_tap at 1.75 GHz over 128 ns
    assert ilfd_range.count(3.5e9) == 224
    assert ilfd_range.count(2.0e9) == 128
    assert ilfd_range.count(2.0e9 - 1e6) == 127


@pytest.mark.parametrize("value", [0, -1e9, math.nan, math.inf, "3e9", None])
def test_bad_count_input_fails(value):
    with pytest.raises(ValueError):
        ilfd_range.count(value)


def test_trim_search_ends_on_the_highest_code_not_fast():
    def count_at(trim):
        return 200 + 2 * trim

    trim, tried = ilfd_range.trim_search(count_at, 205)
    assert trim == 2
    assert tried == [0, 4, 2, 3]
    assert ilfd_range.trim_search(count_at, 194)[0] == -3


def test_trim_search_keeps_an_end_code():
    assert ilfd_range.trim_search(lambda trim: 300, 200) == (-8, [0, -4, -6, -7])
    assert ilfd_range.trim_search(lambda trim: 100, 200) == (7, [0, 4, 6, 7])


def test_band_search_keeps_the_nearer_of_the_pair():
    # 128 lies between band 5 (125) and band 6 (130), nearer 6
    assert divider.band_search(lambda band: 100 + 5 * band, 128) == 6
    # and nearer 5 when 126
    assert divider.band_search(lambda band: 100 + 5 * band, 126) == 5


def test_band_search_fails_beyond_an_end_band():
    # band 0 may lie 55 counts over 128 (111/256), band 31 46 short of 224 (53/256)
    assert divider.band_search(lambda band: 183 + band, 128) == 0
    with pytest.raises(ilfd_range.DividerError):
        divider.band_search(lambda band: 184 + band, 128)
    assert divider.band_search(lambda band: 147 + band, 224) == 31
    with pytest.raises(ilfd_range.DividerError):
        divider.band_search(lambda band: 146 + band, 224)


def test_band_search_limits_each_end_band_on_its_own_side():
    # a count short of the target on band 0, or over it on band 31, leaves the neighbour
    # beyond the channel, so no reach applies
    assert divider.band_search(lambda band: 1000 if band else 0, 128) == 0
    assert divider.band_search(lambda band: 300 if band == 31 else 100, 224) == 31


def test_channel_bands_from_three_probes():
    periods = {0: 1 / 3.0e9, 16: 1 / 4.8e9, 31: 1 / 8.7e9}
    low, high = divider.channel_bands(periods)
    curve = divider.tuning_curve(periods)
    nearest = [min(curve, key=lambda band: abs(1 / curve[band] - frequency))
               for frequency in (4.0e9, 7.0e9)]
    assert abs(low - nearest[0]) <= 1 and abs(high - nearest[1]) <= 1
    assert low < high


def test_tuning_curve_refuses_rising_periods():
    with pytest.raises(ValueError):
        divider.tuning_curve({0: 1e-10, 16: 2e-10, 31: 3e-10})
    with pytest.raises(ValueError):
        divider.tuning_curve({0: 1e-10, 31: 3e-10})


# Locking range

def test_staircase_edge_between_last_locked_and_first_lost():
    offsets = (0.03, 0.06, 0.10, 0.15)
    edge, bracket = ilfd_range.staircase_edge([True, True, False, False], offsets, 1e9)
    assert edge == pytest.approx(1.08e9)
    assert bracket == pytest.approx((1.06e9, 1.10e9))
    edge, bracket = ilfd_range.staircase_edge([True, True, False, False],
                                              tuple(-offset for offset in offsets), 1e9)
    assert edge == pytest.approx(0.92e9)
    assert bracket == pytest.approx((0.90e9, 0.94e9))
    edge, bracket = ilfd_range.staircase_edge([False, False, False, False], offsets, 1e9)
    assert bracket == pytest.approx((1.0e9, 1.03e9))
    edge, bracket = ilfd_range.staircase_edge([True] * 4, offsets, 1e9)
    assert edge == pytest.approx(1.15e9) and bracket[1] is None


@pytest.mark.parametrize("verdicts, offsets", [
    ([True, False], (0.03, 0.06, 0.10)),
    ([True, False], (0.06, 0.03)),
    ([True, False], (0.03, -0.06)),
    ([], ()),
])
def test_staircase_edge_refuses_garbled_steps(verdicts, offsets):
    with pytest.raises(ValueError):
        ilfd_range.staircase_edge(verdicts, offsets, 1e9)


def test_margin_and_least_in_both_orders():
    assert divider.margin_pct(1.0, 0.8, 1.3) == pytest.approx((40.0, 60.0))
    assert divider.margin_pct(1.4, 0.8, 1.3) == pytest.approx((120.0, -20.0))
    assert divider.least_margin({"a": 40.0, "b": 60.0}) == ("a", 40.0)
    assert divider.least_margin({"a": 60.0, "b": 40.0}) == ("b", 40.0)
    with pytest.raises(ValueError):
        divider.margin_pct(1.0, 1.3, 0.8)
    with pytest.raises(ValueError):
        divider.least_margin({})
    with pytest.raises(ValueError):
        divider.least_margin({"a": math.nan})


def test_known_range_is_bracketed():
    # 2 f_free at 7 GHz with a half-width of 12.5 %: edges at 6.125 and 7.875 GHz
    f_vco = 7.0e9
    wave, spans = adler_wave(f_vco, 7.0e9, 0.875e9)
    result = ilfd_range.analyse(wave, spans)
    assert result["free"] == pytest.approx(7.0e9, rel=1e-3)
    assert result["lock"] and result["relock"]
    (lower, lower_bracket), (upper, upper_bracket) = edges_of(f_vco, result)
    assert lower_bracket[0] < 6.125e9 < lower_bracket[1]
    assert upper_bracket[0] < 7.875e9 < upper_bracket[1]
    assert divider.margin_pct(f_vco, lower, upper) == pytest.approx((50.0, 50.0))


def test_offset_range_gives_the_smaller_margin_below():
    # centre 2 % above the oscillator: edges at -12.5 % and +16.5 %
    f_vco = 7.0e9
    wave, spans = adler_wave(f_vco, 7.14e9, 1.015e9)
    result = ilfd_range.analyse(wave, spans)
    (lower, lower_bracket), (upper, upper_bracket) = edges_of(f_vco, result)
    assert lower_bracket[0] < 6.125e9 < lower_bracket[1]
    assert upper_bracket[0] < 8.155e9 < upper_bracket[1]
    # 12.5 / 29 of the range below, within the steps' resolution
    below, above = divider.margin_pct(f_vco, lower, upper)
    assert below == pytest.approx(43.1, abs=5)
    assert below < 50 < above


def test_divider_at_the_injection_frequency_is_not_locked():
    times = np.arange(0.0, 4e-9, 0.5e-12)
    injection = 7e9 * times
    rises = edges(times, np.sin(2 * np.pi * injection + 0.3), 0.0)
    phase = ilfd_range.injection_phase(times, injection, rises)
    locked, _ = ilfd_range.lock_verdict(rises, phase, 1e-9, 4e-9, 3)
    assert not locked
    rises = edges(times, np.sin(np.pi * injection + 0.3), 0.0)
    phase = ilfd_range.injection_phase(times, injection, rises)
    assert ilfd_range.lock_verdict(rises, phase, 1e-9, 4e-9, 3)[0]


def test_slow_drift_is_not_lock():
    # twice the divider 1 % slow: 0.02 cycles lost a cycle
    times = np.arange(0.0, 4e-9, 0.5e-12)
    injection = 7e9 * times
    rises = edges(times, np.sin(np.pi * 0.99 * injection), 0.0)
    phase = ilfd_range.injection_phase(times, injection, rises)
    assert not ilfd_range.lock_verdict(rises, phase, 1e-9, 4e-9, 3)[0]


def test_oscillator_harmonics_of_a_known_wave():
    times = np.arange(0.0, 3e-9, 0.5e-12)
    angle = 2 * np.pi * 5e9 * times
    wave = 0.5 + 0.13 * np.cos(angle + 0.4) + 0.01 * np.cos(3 * angle)
    found = ilfd_range.harmonics(times, wave, 0.5e-9, 3e-9)
    assert found["frequency"] == pytest.approx(5e9, rel=1e-4)
    assert found["mean"] == pytest.approx(0.5, abs=1e-3)
    assert found["terms"][0][0] == pytest.approx(0.13, rel=1e-2)
    assert found["terms"][1][0] == pytest.approx(0.0, abs=1e-3)
    assert found["terms"][2][0] == pytest.approx(0.01, rel=5e-2)


# Inputs

def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ilfd_range.read_wave(tmp_path / "none.txt", ("divider", "cycles"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time divider cycles\n 0 0.1 0\n 1e-12 0.2\n")
    with pytest.raises(ilfd.IlfdError):
        ilfd_range.read_wave(garbled, ("divider", "cycles"))
    short = tmp_path / "short.txt"
    short.write_text(" time divider\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(ilfd_range.DividerError):
        ilfd_range.read_wave(short, ("divider", "cycles"))


def test_schedule_needs_the_free_span_first():
    wave, spans = adler_wave(7.0e9, 7.0e9, 0.875e9)
    with pytest.raises(ValueError):
        ilfd_range.analyse(wave, spans[1:])


# Mismatch copies

def library(seed):
    parent = (ROOT / "circuits" / "ilfd.sp").read_text()
    cell = (ROOT / "circuits" / "ilfd_cell.sp").read_text()
    return divider.mismatched_ilfd(seed, parent, cell)


def test_each_stage_has_its_own_draw():
    text, name = library("mc1")
    assert name == "ilfd_mc1"
    subcircuits = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE)
    assert subcircuits == ["ilfd_cell_mc1_0", "ilfd_cell_mc1_1", "ilfd_cell_mc1_2", "ilfd_mc1"]
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert devices and all("delvtrand=" in line for line in devices)
    assert "{tail_nfin}" not in text
    tails = re.findall(r"^Ntail tail vbn vss vss nmos_lvt nfin=(\d+) nf=(\d+)", text, re.MULTILINE)
    assert tails == [("24", "3"), ("16", "8"), ("16", "8")]
    pairs = re.findall(r"^Npair_p .*delvtrand=(\S+)", text, re.MULTILINE)
    assert len(set(pairs)) == 3
    assert len(re.findall(r"\bilfd_cell_mc1_\d\b", text)) == 6


def test_seeds_differ_and_repeat():
    assert library("mc1") == library("mc1")
    assert library("mc1")[0] != library("mc2")[0].replace("mc2", "mc1")


def verdict_of(drifts):
    """Lock verdict over divider edges whose injection phases step by 2 + each drift."""
    phase = np.concatenate(([0.0], np.cumsum(2 + np.asarray(drifts))))
    rises = np.arange(phase.size) * 1e-10
    return ilfd_range.lock_verdict(rises, phase, -1e-11, rises[-1] + 1e-11, 2)[0]


@pytest.mark.parametrize("drifts, locked", [
    ((-0.035, -0.011, +0.006), True),     # ss_hot, band 0: overshoot while settling
    ((0.02, 0.011, 0.006), True),          # settling on one side
    ((-0.026, 0.004, 0.014), True),        # ss_hot, band 13: ringing
    ((0.017, 0.045, 0.039), False),        # ss_hot, band 13: through the bottleneck
    ((0.068, 0.043, 0.034), False),        # tt, band 26: slow slip
    ((0.3, 0.6, 0.45), False),             # 5:2
])
def test_settling_against_slipping(drifts, locked):
    assert verdict_of(drifts) == locked


# Spans that end early

def printed(names, length=1e-9):
    return {f"span_{name}": length * (index + 1) for index, name in enumerate(names)}


def test_spans_that_ran_keep_their_order_and_frequency():
    spans = ilfd_range.schedule(1e9)
    ran = ilfd_range.run_spans(printed(["free", "lock", "up0", "up1", "relock", "down0"]), spans)
    assert [span[0] for span in ran] == ["free", "lock", "up0", "up1", "relock", "down0"]
    assert ran[2][1:] == pytest.approx((2e-9, 3e-9, 1.025e9))
    assert ran[5][1:] == pytest.approx((5e-9, 6e-9, 0.975e9))


@pytest.mark.parametrize("names", [
    ["free", "up0", "relock", "down0"],
    ["free", "lock", "up0", "down0"],
    ["free", "lock", "up1", "relock", "down0"],
    ["free", "lock", "up0", "relock", "down0", "down2"],
])
def test_spans_with_a_gap_fail(names):
    with pytest.raises(ilfd_range.DividerError):
        ilfd_range.run_spans(printed(names), ilfd_range.schedule(1e9))


def test_spans_that_do_not_advance_fail():
    found = printed(["free", "lock", "up0", "relock", "down0"])
    found["span_up0"] = found["span_lock"]
    with pytest.raises(ilfd_range.DividerError):
        ilfd_range.run_spans(found, ilfd_range.schedule(1e9))


def test_steps_left_out_read_as_lost_only_after_a_lost_one():
    result = {"up0": True, "up1": False, "down0": False}
    assert ilfd_range.side_verdicts(result, "up", 4) == [True, False, False, False]
    assert ilfd_range.side_verdicts(result, "down", 3) == [False, False, False]
    with pytest.raises(ilfd_range.DividerError):
        ilfd_range.side_verdicts({"up0": True, "up1": True}, "up", 4)
    with pytest.raises(ilfd_range.DividerError):
        ilfd_range.side_verdicts({"up0": True, "up2": False}, "up", 4)


def behavioural_run(folder, low, high, slip=0.0):
    """A divider locked while the injection lies within (low, high) shares of f_vco.

    Outside, it runs free at f_vco / 2, or with slip it follows the injection but loses
    slip cycles of its own each cycle.
    """
    f_vco = 1e9
    spans = ilfd_range.schedule(f_vco)
    step = 1 / (f_vco * ilfd_range.STEPS_PER_INJECTION)
    share = "(v(frequency) - 1)"
    outside = (f"sin(3.141592654 * {1 - slip / 2} * v(phase))" if slip
               else f"sin(3.141592654 * {f_vco} * time)")
    lines = ["behavioural divider"] + ilfd_range.phase_lines(f_vco)
    lines += [f"Bdivider outp 0 V = ({share} > {low}) && ({share} < {high}) ? "
              f"sin(3.141592654 * v(phase)) : {outside}",
              "Voutn outn 0 0", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += ilfd_range.run_control(spans, step)
    lines += ["let divider = v(outp) - v(outn)", "let cycles = v(phase)",
              f"wrdata {ilfd_range.DIVIDER_WAVE} divider cycles", ".endc", ".end", ""]
    found, _ = spice.run("\n".join(lines), folder, "control", devices=False)
    ran = ilfd_range.run_spans(found, spans)
    result = ilfd_range.analyse(ilfd_range.read_wave(folder / ilfd_range.DIVIDER_WAVE, ("divider", "cycles")), ran)
    upper = ilfd_range.staircase_edge(ilfd_range.side_verdicts(result, "up", len(ilfd_range.UPPER_OFFSETS)),
                                      ilfd_range.UPPER_OFFSETS, f_vco)
    lower = ilfd_range.staircase_edge(ilfd_range.side_verdicts(result, "down", len(ilfd_range.OFFSETS)),
                                      tuple(-offset for offset in ilfd_range.OFFSETS), f_vco)
    return [span[0] for span in ran], {span[0]: span for span in ran}, result, lower, upper


def test_run_ends_each_side_after_its_first_lost_step(tmp_path):
    names, spans, result, lower, upper = behavioural_run(tmp_path, -0.13, 0.06)
    assert names == ["free", "lock", "up0", "up1", "up2", "relock",
                     "down0", "down1", "down2", "down3", "down4"]
    assert result["free"] == pytest.approx(1e9, rel=1e-3)
    assert result["lock"] and result["relock"]
    assert upper[1] == pytest.approx((1.05e9, 1.08e9))
    assert lower[1] == pytest.approx((0.85e9, 0.89e9))
    # a quiet lock ends at its first check
    _, start, stop, frequency = spans["lock"]
    assert (stop - start) * frequency / 2 == pytest.approx(ilfd_range.LOCK_LEAST, abs=0.05)
    _, start, stop, frequency = spans["up1"]
    assert (stop - start) * frequency / 2 == pytest.approx(ilfd_range.STEP_SPAN, abs=0.05)


def test_run_goes_on_past_a_step_lost_by_less_than_the_margin(tmp_path):
    # 0.012 cycles a cycle fails the lock rule by less than the margin
    names, _, result, lower, upper = behavioural_run(tmp_path, -0.13, 0.06, slip=0.012)
    assert names[-1] == "down7" and "up8" in names
    assert not result["up2"] and not result["down4"]
    assert upper[1] == pytest.approx((1.05e9, 1.08e9))
    assert lower[1] == pytest.approx((0.85e9, 0.89e9))
