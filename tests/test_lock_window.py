import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import lock_window  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
from test_detector import pulse  # noqa: E402


# Lock window

def window_waves(events, vdd=0.7, delay=100e-12, pulse_width=70e-12):
    """Waves of window runs from [(first detector edge, win_up, win_dn)], one event each:
    up rises at the edge and dn 5 ps later, both falling pulse_width after that, the clock
    rising delay after the edge and each output taking its level 40 ps after the clock."""
    time = np.arange(0, 1.6e-9, 0.5e-12)
    up = sum(pulse(time, edge, edge + 5e-12 + pulse_width, high=vdd) for edge, _, _ in events)
    down = sum(pulse(time, edge + 5e-12, edge + 5e-12 + pulse_width, high=vdd) for edge, _, _ in events)
    sample = sum(pulse(time, edge + delay, edge + delay + 150e-12, high=vdd) for edge, _, _ in events)
    columns = {"time": time, "up_v": up, "down_v": down, "sample_v": sample}
    for name, index in (("win_up_v", 1), ("win_down_v", 2)):
        level = np.zeros_like(time)
        for edge, *bits in events:
            level = np.where(time >= edge + delay + 40e-12, bits[index - 1] * vdd, level)
        columns[name] = level
    return columns


WINDOW_EVENTS = [(0.1e-9, 0.5e-9), (0.6e-9, 1.0e-9), (1.1e-9, 1.5e-9)]


def test_window_samples_known_levels_and_delay():
    columns = window_waves([(0.15e-9, 1, 0), (0.65e-9, 0, 1), (1.15e-9, 0, 0)], delay=90e-12)
    found = lock_window.window_samples(columns, WINDOW_EVENTS, 0.7)
    assert [sample[:2] for sample in found] == [(1, 0), (0, 1), (0, 0)]
    for sample in found:
        assert sample[2] == pytest.approx(90e-12, abs=0.1e-12)
    found = lock_window.window_samples(window_waves([(0.15e-9, 0, 1)], delay=180e-12),
                                        WINDOW_EVENTS[:1], 0.7)
    assert found[0][:2] == (0, 1) and found[0][2] == pytest.approx(180e-12, abs=0.1e-12)


def test_window_samples_refuse_garbled_waves():
    good = window_waves([(0.15e-9, 1, 0), (0.65e-9, 0, 1), (1.15e-9, 0, 0)])
    for name in ("win_up_v", "sample_v", "time"):
        broken = dict(good)
        del broken[name]
        with pytest.raises(decks.BlockError):
            lock_window.window_samples(broken, WINDOW_EVENTS, 0.7)

    # no clock in the second event, then two
    broken = dict(good)
    broken["sample_v"] = np.where((good["time"] > 0.6e-9) & (good["time"] < 1.0e-9), 0.0, good["sample_v"])
    with pytest.raises(decks.BlockError):
        lock_window.window_samples(broken, WINDOW_EVENTS, 0.7)
    broken["sample_v"] = good["sample_v"] + pulse(good["time"], 0.94e-9, 0.97e-9)
    with pytest.raises(decks.BlockError):
        lock_window.window_samples(broken, WINDOW_EVENTS, 0.7)

    # an output half way at the read, and an event beyond the run
    broken = dict(good)
    broken["win_down_v"] = np.where(good["time"] > 0.9e-9, 0.35, good["win_down_v"])
    with pytest.raises(decks.BlockError):
        lock_window.window_samples(broken, WINDOW_EVENTS, 0.7)
    with pytest.raises(decks.BlockError):
        lock_window.window_samples(good, WINDOW_EVENTS + [(1.5e-9, 2.0e-9)], 0.7)


def test_window_samples_refuse_a_clock_before_the_detector():
    columns = window_waves([(0.15e-9, 1, 0)])
    columns["up_v"] = np.roll(columns["up_v"], 400)
    columns["down_v"] = np.roll(columns["down_v"], 400)
    with pytest.raises(decks.BlockError):
        lock_window.window_samples(columns, WINDOW_EVENTS[:1], 0.7)


def window_probe(up, down, together=(0, 0), calls=None):
    """A probe of a window whose edges are up and down (s): a lag beyond up sets win_up and a
    lead beyond down sets win_dn."""
    def probe(offsets):
        if calls is not None:
            calls.append(list(offsets))
        found = []
        for offset in offsets:
            if offset == 0:
                found.append((*together, 105e-12))
            else:
                found.append((int(offset > up), int(-offset > down), 105e-12))
        return found
    return probe


@pytest.mark.parametrize("up, down", [(30.3e-12, 45.7e-12), (45.7e-12, 30.3e-12), (20.2e-12, 40.4e-12)])
def test_window_edges_bisect_each_side_to_a_picosecond(up, down):
    calls = []
    found = lock_window.window_edges(window_probe(up, down, calls=calls))
    assert found["up"] == pytest.approx(up, abs=0.5e-12)
    assert found["down"] == pytest.approx(down, abs=0.5e-12)
    for side, edge in (("up", up), ("down", down)):
        low, high = found[f"{side}_bracket"]
        assert low < edge < high and high - low <= 1e-12 * (1 + 1e-9)
    assert found["delay"] == pytest.approx(105e-12)
    assert calls[0] == [0.0, -lock_window.WINDOW_WIDEST, lock_window.WINDOW_WIDEST]
    assert len(calls) == 7 and all(len(call) == 2 for call in calls[1:])


@pytest.mark.parametrize("probe", [
    window_probe(70e-12, 40e-12),
    window_probe(40e-12, 70e-12),
    window_probe(40e-12, 40e-12, together=(1, 0)),
    window_probe(40e-12, 40e-12, together=(0, 1)),
    lambda offsets: [(0, 0, 1e-10)] * (len(offsets) - 1),
])
def test_window_edges_refuse_an_unbracketed_window_or_a_short_answer(probe):
    with pytest.raises(decks.BlockError):
        lock_window.window_edges(probe)


def test_window_events_place_leads_on_fdiv_and_lags_on_the_reference():
    first = lock_window.WINDOW_FIRST
    ref, fdiv, event, stop = lock_window.window_events(-30e-12)
    assert fdiv == pytest.approx([first]) and ref == pytest.approx([first + 30e-12])
    ref, fdiv, event, stop = lock_window.window_events(45e-12)
    assert ref == pytest.approx([first]) and fdiv == pytest.approx([first + 45e-12])
    assert event == pytest.approx((first, lock_window.WINDOW_READ))
    assert first < event[1] < stop
    for offset in (float("nan"), 1e-9, -1e-9):
        with pytest.raises(ValueError):
            lock_window.window_events(offset)


def test_window_names():
    assert lock_window.window_name(0.0) == "model_lock_window_together"
    assert lock_window.window_name(-48e-12) == "model_lock_window_lead_48"
    assert lock_window.window_name(36.5e-12) == "model_lock_window_lag_36p5"


def test_window_rest_names_only_nodes_of_the_cell():
    text = (ROOT / "circuits" / "lock_window.sp").read_text()
    nets = set()
    for line in text.splitlines():
        if line.startswith("N"):
            nets.update(line.split()[1:5])
    rest = lock_window.window_rest(0.7)
    assert set(rest) <= nets
    assert rest["up_slave"] == 0.0 and rest["up_qn"] == 0.7 and rest["sample"] == 0.0


# Seeds on the window's path

class WindowContext:
    """A corner whose cells are the detector, the window and the pump; each run prints the two
    nodes an operating point must hold, or aborts as failing(deck) says."""
    vdd = 0.7

    def __init__(self, folder, failing=lambda deck: None):
        self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(spice.cells_text(["pfd", "lock_window", "cp"]))
        self.failing = failing
        self.counted, self.decks = [], []

    def preamble(self, title):
        return f"{title}\n.include {self.netlist}\n"

    def run(self, deck, name, simulated_ns=0.0):
        self.decks.append((name, deck))
        self.count(name, simulated_ns, 2.0)
        log = self.failing(deck)
        if log:
            (self.folder / name).mkdir(parents=True, exist_ok=True)
            (self.folder / name / f"{name}.log").write_text(log)
            raise spice.SimulationError(f"{name}: ngspice exit 1")
        return {"xwindow.sample": 0.0, "up": 0.0, "vdd": self.vdd}

    def count(self, name, simulated_ns, cpu):
        self.counted.append(name)


def measured_on(seen):
    """A measure_window that keeps the cells it ran on and its start, and counts a 1.5 s run."""
    def measure_window(ctx, guess=None, operating="model_lock_window_op"):
        seen.append((ctx.netlist.read_text(), guess, operating))
        ctx.count("model_lock_window_together", 0.36, 1.5)
        return {"up": 36.5e-12, "down": 35.5e-12, "delay": 106.6e-12}
    return measure_window


def test_seeded_window_draws_the_seed_on_the_detector_and_the_window_alone(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(lock_window, "measure_window", measured_on(seen))
    ctx = WindowContext(tmp_path)
    nominal = lock_window.seeded_window(ctx)
    drawn = lock_window.seeded_window(ctx, "mc1")
    lock_window.seeded_window(ctx, "mc2")
    assert (nominal["seed"], drawn["seed"]) == ("nominal", "mc1")
    assert nominal["cpu"] == pytest.approx(3.5) and drawn["cpu"] == pytest.approx(3.5)
    assert drawn["up"] == pytest.approx(36.5e-12)
    assert ctx.counted == [f"{seed}/model_lock_window_{run}" for seed in ("nominal", "mc1", "mc2")
                           for run in ("op", "together")]
    assert [operating for _, guess, operating in seen] == ["model_lock_window_op"] * 3
    assert all(guess["xwindow.sample"] == 0.0 for _, guess, _ in seen)

    cells = ctx.netlist.read_text()
    assert seen[0][0] == cells and "delvtrand=" not in cells
    for name in ("pfd", "lock_window"):
        block = mismatch.subcircuit_text(seen[1][0], name)
        assert block.count("delvtrand=") == mismatch.subcircuit_text(cells, name).count("\nN") > 0
        assert block != mismatch.subcircuit_text(seen[2][0], name)
    assert mismatch.subcircuit_text(seen[1][0], "cp") == mismatch.subcircuit_text(cells, "cp")
    assert (tmp_path / "window_mc1" / "cells.spice").read_text() == seen[1][0]


def aborts_on_seeded_operating_points(log):
    def failing(deck):
        return log if "window_mc1" in deck and "\nop\n" in deck else None
    return failing


def test_seeded_window_starts_from_the_nominal_operating_point_when_its_own_aborts(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(lock_window, "measure_window", measured_on(seen))
    ctx = WindowContext(tmp_path, aborts_on_seeded_operating_points("doAnalyses: OP:  Timestep too small"))
    found = lock_window.seeded_window(ctx, "mc1")
    assert [name for name, _ in ctx.decks] == ["model_lock_window_op", "model_lock_window_op_nominal"]
    assert f".include {ctx.netlist}\n" in ctx.decks[1][1] and "window_mc1" not in ctx.decks[1][1]
    assert "delvtrand=" in seen[0][0] and seen[0][2] == "model_lock_window_op_nominal"
    assert found["cpu"] == pytest.approx(5.5)
    assert ctx.counted[:2] == ["mc1/model_lock_window_op", "mc1/model_lock_window_op_nominal"]


def test_seeded_window_does_not_start_again_from_another_failure_or_without_a_seed(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(lock_window, "measure_window", measured_on(seen))
    ctx = WindowContext(tmp_path, aborts_on_seeded_operating_points("Error on line 12: unknown subckt"))
    with pytest.raises(spice.SimulationError):
        lock_window.seeded_window(ctx, "mc1")
    ctx = WindowContext(tmp_path, lambda deck: "doAnalyses: OP:  Timestep too small")
    with pytest.raises(spice.SimulationError):
        lock_window.seeded_window(ctx)
    assert len(ctx.decks) == 1 and seen == []


def test_seeded_window_without_a_seeded_cell_fails(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(lock_window, "measure_window", measured_on(seen))
    ctx = WindowContext(tmp_path)
    ctx.netlist.write_text(spice.cells_text(["pfd", "cp"]))
    with pytest.raises(ValueError):
        lock_window.seeded_window(ctx, "mc1")
    ctx.netlist.write_text(spice.cells_text(["pfd", "lock_window", "pfd"]))
    with pytest.raises(ValueError):
        lock_window.seeded_window(ctx, "mc1")
    assert seen == [] and ctx.decks == []


def test_an_operating_point_without_the_window_fails(tmp_path):
    class Empty(WindowContext):
        def run(self, deck, name, simulated_ns=0.0):
            return {"vdd": 0.7}
    with pytest.raises(decks.BlockError):
        lock_window.window_operating_point(Empty(tmp_path))
