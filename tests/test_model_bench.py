import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench as bench  # noqa: E402


# Rows

def test_worst_picks_each_figure_in_both_orders():
    rows = [(16, 10, 0.3, 15e9, 9e6, 58.0), (28, 26, 0.35, 20e9, 13e6, 61.0),
            (22, 18, 0.4, 17e9, 11e6, 56.5)]
    for table in (rows, rows[::-1]):
        found = bench.worst(table)
        assert found["bw_min"] == (9e6, 16)
        assert found["bw_max"] == (13e6, 28)
        assert found["pm_min"] == (56.5, 22)
    with pytest.raises(ValueError):
        bench.worst([])


class Counted:
    """A context with a run folder and a CPU count, as spice.Context has."""

    def __init__(self, folder):
        self.folder, self.name, self.runs = folder, "tt", []

    def count(self, name, simulated_ns, cpu):
        self.runs.append(name)


def test_lock_time_takes_the_worst_channel(tmp_path, monkeypatch):
    times = {channel: 2.0 + 0.01 * channel for channel in range(7)}
    times[3] = 2.9
    times["worst"] = 2.9
    monkeypatch.setattr(bench.logic_lock_time, "lock_time", lambda path, folder: dict(times))
    ctx = Counted(tmp_path)
    assert bench.lock_time(ctx, tmp_path / "p.json") == pytest.approx(2.9)
    assert ctx.runs == ["model_lock_time"]


def test_an_unlocked_channel_fails_the_row(tmp_path, monkeypatch):
    times = {channel: 2.0 for channel in range(7)}
    times[6] = math.inf
    times["worst"] = math.inf
    monkeypatch.setattr(bench.logic_lock_time, "lock_time", lambda path, folder: dict(times))
    value = bench.lock_time(Counted(tmp_path), tmp_path / "p.json")
    assert value == bench.logic_lock_time.RUN_US and value > 3.0


def test_lock_time_without_parameters_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.lock_time(Counted(tmp_path), tmp_path / "missing.json")


# Worst of the pumps

def pump_figures(bw_min, bw_max, pm_min, ratio=16):
    return {"bw_min": (bw_min, ratio), "bw_max": (bw_max, ratio + 2), "pm_min": (pm_min, ratio + 4)}


def test_worst_of_takes_each_figure_from_its_pump_in_both_orders():
    found = {"nominal": pump_figures(10e6, 14e6, 60.0), "mc1": pump_figures(11e6, 16.5e6, 57.0, 20),
             "mc2": pump_figures(8.5e6, 12e6, 62.0, 24)}
    for order in (["nominal", "mc1", "mc2"], ["mc2", "mc1", "nominal"]):
        result = bench.worst_of(found, order)
        assert result["bw_min"] == (8.5e6, 24, "mc2")
        assert result["bw_max"] == (16.5e6, 22, "mc1")
        assert result["pm_min"] == (57.0, 24, "mc1")


def test_worst_of_fails_on_a_missing_pump():
    found = {"nominal": pump_figures(10e6, 14e6, 60.0), "mc1": pump_figures(11e6, 16.5e6, 57.0)}
    with pytest.raises(bench.ModelBenchError, match="mc2"):
        bench.worst_of(found, ["nominal", "mc1", "mc2"])
    with pytest.raises(bench.ModelBenchError):
        bench.worst_of(found, [])


def currents(up_ua, down_ua):
    return {"up_ua": [up_ua * 1.02, up_ua, up_ua * 0.9], "down_ua": [down_ua * 1.02, down_ua, down_ua * 0.9],
            "leak_na": [0.0, -0.5, -3.0]}


@pytest.fixture(scope="module")
def case_parameters():
    from model.pll import Parameters

    return Parameters.from_json((ROOT / "tests" / "cases" / "model_tt.json").read_text())


def test_rows_take_the_seeds_pumps_in_both_orders(case_parameters, capsys):
    nominal = case_parameters.pump
    up, down = nominal.up * 1e6, nominal.down * 1e6
    high, low = currents(1.2 * up, 1.2 * down), currents(0.8 * up, 0.8 * down)
    plain = bench.worst(bench.ratio_table(case_parameters))
    for seeded in ({"mc1": high, "mc2": low}, {"mc1": low, "mc2": high}):
        figures = bench.rows(Counted(None), case_parameters, seeded)
        shown = capsys.readouterr().out
        raised = "mc1" if seeded["mc1"] is high else "mc2"
        lowered = "mc2" if raised == "mc1" else "mc1"
        assert f"largest from {raised}" in shown and f"least bandwidth from {lowered}" in shown
        # bandwidth follows the pump's current, nearly in proportion
        assert 1.1 < figures["bw_max_mhz"] * 1e6 / plain["bw_max"][0] < 1.3
        assert 0.7 < figures["bw_min_mhz"] * 1e6 / plain["bw_min"][0] < 0.9
        assert figures["pm_min_deg"] <= plain["pm_min"][0]


def test_rows_fail_without_a_seed(case_parameters):
    nominal = case_parameters.pump
    with pytest.raises(bench.ModelBenchError, match="mc2"):
        bench.rows(Counted(None), case_parameters, {"mc1": currents(nominal.up * 1e6, nominal.down * 1e6)})


def test_a_seed_pump_replaces_the_currents_at_vdd_half(case_parameters):
    changed = bench.with_pump(case_parameters, currents(120.0, 110.0))
    assert changed.pump.up == pytest.approx(120e-6) and changed.pump.down == pytest.approx(110e-6)
    assert changed.pump.leakage == pytest.approx(-0.5e-9)
    assert changed.filter == case_parameters.filter and case_parameters.pump.up != changed.pump.up
