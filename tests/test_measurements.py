import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import measurements  # noqa: E402


class DeckContext:
    vdd = 0.7

    def preamble(self, title):
        return f"{title}\n"


# ILFD

def test_free_frequency_known_answer():
    time = np.arange(0, 4e-9, 1e-12)
    divider = 0.27 * np.sin(2 * np.pi * 3.5e9 * time)
    assert measurements.free_frequency(time, divider, 2e-9, 4e-9) == pytest.approx(3.5e9, rel=1e-4)


def test_free_frequency_drifting_fails():
    time = np.arange(0, 4e-9, 1e-12)
    divider = np.sin(2 * np.pi * 3.5e9 * time * (1 + 0.02 * time / 4e-9))
    with pytest.raises(decks.BlockError):
        measurements.free_frequency(time, divider, 2e-9, 4e-9)


def test_trim_step_known_answer():
    f0, step = 3.54e9, 0.011
    values = {-4: f0 * (1 - 4 * step), 4: f0 * (1 + 4 * step)}
    assert measurements.trim_step(values) == pytest.approx(step, rel=1e-9)
    reversed_order = {4: values[4], -4: values[-4]}
    assert measurements.trim_step(reversed_order) == pytest.approx(step, rel=1e-9)
    falling = {-4: values[4], 4: values[-4]}
    assert measurements.trim_step(falling) == pytest.approx(-step, rel=1e-9)


@pytest.mark.parametrize("values", [{4: 3.5e9}, {-4: 3.4e9, 4: -3.6e9}, {-4: 3.4e9, 4: math.nan}])
def test_trim_step_garbled_fails(values):
    with pytest.raises(ValueError):
        measurements.trim_step(values)


def tran_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("tran")]


# Divider

def test_measure_divider_sizes_the_latency_from_the_free_run(monkeypatch):
    free = {"f_divider": 3.5e9, "swing_divider": 0.27, "ratio": 1.001}
    seen = []
    monkeypatch.setattr(measurements, "measure_ratio", lambda ctx, band, ghz: seen.append((band, ghz)) or free)
    monkeypatch.setattr(measurements, "measure_latency",
                        lambda ctx, frequency, swing: {"latency": 50e-12, "frequency": frequency, "swing": swing})
    result, latency = measurements.measure_divider(None, 26, 7.04)
    assert seen == [(26, 7.04)] and result is free
    assert latency == {"latency": 50e-12, "frequency": 3.5e9, "swing": 0.27}


# Generated cases

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_case_file_reads_back_with_its_sources(corner):
    from model.pll import Parameters

    parameters = Parameters.from_json((ROOT / "tests" / "cases" / f"model_{corner}.json").read_text())
    assert parameters.corner == corner
    assert f"benches/make_cases.py {corner}" in parameters.sources["generated_by"]
    for name in ("tuning", "ilfd.ratio", "ilfd.trim_step", "pump", "filter", "reset_pulse",
                 "replica_pole", "divider_latency"):
        assert parameters.sources[name]
    assert "_range (staircase of the nominal ILFD" in parameters.sources["ilfd.lock_range"]
    assert 0.05 < parameters.ilfd.lock_lower < 0.5 and 0.05 < parameters.ilfd.lock_upper < 0.5

    # figures in their units, within a factor of about 2 of the design
    assert 50e-6 < parameters.pump.up < 200e-6 and 50e-6 < parameters.pump.down < 200e-6
    assert abs(parameters.pump.leakage) < 1e-6
    assert 300 < parameters.filter.r1 < 1200 and 100e-12 < parameters.filter.c1 < 400e-12
    assert 3e-12 < parameters.filter.c2 < 15e-12
    assert 30e-12 < parameters.reset_pulse < 200e-12
    assert 100e6 < parameters.replica_pole < 5e9
    assert 10e-12 < parameters.divider_latency < 300e-12
    assert 0.9 < parameters.ilfd.ratio < 1.1
    assert 0.004 < parameters.ilfd.trim_step < 0.03
    assert 3.5e9 < parameters.tuning.frequency(parameters.vdd / 2, 31)


# The model's locking range

def test_range_fractions_known_answer():
    lower, upper = measurements.range_fractions({"free": 7.0e9, "lower": 5.6e9, "upper": 9.1e9})
    assert lower == pytest.approx(0.2) and upper == pytest.approx(0.3)


@pytest.mark.parametrize("free, lower, upper", [(7.0e9, 9.1e9, 5.6e9), (7.0e9, 7.2e9, 9.1e9),
                                                (7.0e9, 5.6e9, 6.9e9), (float("nan"), 5.6e9, 9.1e9),
                                                (7.0e9, None, 9.1e9), (0.0, 5.6e9, 9.1e9)])
def test_range_fractions_swapped_or_garbled_fails(free, lower, upper):
    with pytest.raises(measurements.DividerError):
        measurements.range_fractions({"free": free, "lower": lower, "upper": upper})


def test_range_fractions_without_an_edge_fails():
    with pytest.raises(KeyError):
        measurements.range_fractions({"free": 7.0e9, "lower": 5.6e9})


def test_logic_band_is_the_model_search_at_the_preset():
    from model.pll import select_band
    from model.tuning import Tuning

    # 263 ps at band 0 and 0.35 V, 4.2 ps shorter a band code, 7 GHz between bands 28 and 29
    law = Tuning(offset=(263e-12, -3 * 263e-12), slope=(-4.2e-12, 3 * 4.2e-12), centre=0.35, low=0.1, high=0.6)
    assert measurements.logic_band(law, 0.35, 7.0e9) == 29
    assert measurements.logic_band(law, 0.35, 4.0e9) == 3
    assert measurements.logic_band(law, 0.45, 7.0e9) < 29
    parameters = type("Held", (), {"tuning": law, "preset_v": 0.35, "reference_hz": 250e6})
    assert measurements.logic_band(law, 0.35, 6.0e9) == select_band(parameters, 24)


def locking_found(outer=9.3e9):
    found = {"free": 7.0e9, "lower": 5.6e9, "upper": 9.1e9, "lower_bracket": (5.5e9, 5.7e9),
             "upper_bracket": (9.0e9, outer), "run": "model_ilfd_26_nominal_vmid_m1_range", "band": 26,
             "trim": -1, "trim_runs": ["model_ilfd_26_nominal_vmid_m4", "model_ilfd_26_nominal_vmid_p0"],
             "ring_run": "model_ilfd_osc_26", "frequency": 7.05e9}
    found["lower_fraction"], found["upper_fraction"] = measurements.range_fractions(found)
    return found


def test_range_source_names_every_run():
    text = measurements.range_source(locking_found())
    for name in ("model_ilfd_26_nominal_vmid_m1_range", "model_ilfd_26_nominal_vmid_m4",
                 "model_ilfd_26_nominal_vmid_p0", "model_ilfd_osc_26", "band 26", "trim -1"):
        assert name in text
    assert "bound" not in text
    assert "upper edge held lock" in measurements.range_source(locking_found(outer=None))


def test_print_range_gives_both_edges_as_fractions(capsys):
    measurements.print_range(locking_found(), 26)
    text = capsys.readouterr().out
    assert "lower 0.2000, upper 0.3000" in text
    assert "5.600 GHz (5.500 to 5.700)" in text and "9.100 GHz (9.000 to 9.300)" in text
    assert "model_ilfd_26_nominal_vmid_m1_range" in text and "ratio's band" not in text
    measurements.print_range(locking_found(outer=None), 25)
    text = capsys.readouterr().out
    assert "(9.000 to open)" in text and "the ratio's band is 25" in text


def test_ilfd_lock_range_runs_the_nominal_divider_at_vmid(monkeypatch):
    calls = []
    ring = {"vmid": {"frequency": 7.05e9}}
    monkeypatch.setattr(measurements, "operating_points", lambda ctx, bands, prefix: {bands[0]: {"vbn": 0.3}})

    def ring_points(ctx, band, guesses, points, prefix):
        calls.append(("ring", band, tuple(points), prefix, guesses(band)))
        return ring

    def trim_case(ctx, case, rings, library, prefix):
        calls.append(("trim", case["band"], library["name"], library["text"], prefix))
        return {"trim": -1, "free": {0: 3.6e9, -4: 3.45e9}}

    def locking_range(ctx, case, point, found, trim, library, prefix):
        calls.append(("range", point, found is ring["vmid"], trim, library["name"], prefix))
        return {"free": 7.0e9, "lower": 5.6e9, "upper": 9.1e9, "run": "x"}

    monkeypatch.setattr(measurements, "ring_points", ring_points)
    monkeypatch.setattr(measurements, "trim_case", trim_case)
    monkeypatch.setattr(measurements, "locking_range", locking_range)
    found = measurements.ilfd_lock_range(None, 26)
    assert calls == [("ring", 26, ("vmid",), "model_ilfd", {"vbn": 0.3}),
                     ("trim", 26, "ilfd", "", "model_ilfd"),
                     ("range", "vmid", True, -1, "ilfd", "model_ilfd")]
    assert (found["lower_fraction"], found["upper_fraction"]) == (pytest.approx(0.2), pytest.approx(0.3))
    assert found["trim_runs"] == ["model_ilfd_26_nominal_vmid_m4", "model_ilfd_26_nominal_vmid_p0"]
    assert found["ring_run"] == "model_ilfd_osc_26" and found["trim"] == -1


def test_ring_points_refuses_an_unknown_point():
    with pytest.raises(ValueError):
        measurements.ring_points(None, 26, lambda band: None, ("vmid", "vtop"))


def test_oscillator_deck_needs_a_window_for_every_point():
    with pytest.raises(ValueError):
        measurements.oscillator_deck(None, 26, [0.15, 0.35], windows=(2e-9,))


def test_trim_and_latency_decks_write_a_1_ps_grid_with_steps_up_to_2_ps():
    trim = measurements.trim_deck(DeckContext(), 26, 4)
    assert tran_lines(trim) == ["tran 1e-12 2.25e-09 0 2e-12"]
