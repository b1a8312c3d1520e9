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
