import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pump_currents  # noqa: E402
import spice  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


class DeckContext:
    """A corner whose decks are written but never run."""
    name = "tt"
    vdd = 0.7
    corner = {"params": {"cscale": 1.0}}
    netlist = ROOT / "circuits" / "vco.sp"

    def preamble(self, title):
        return f"{title}\n"


def tran_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("tran")]


def filter_instance(deck):
    return [line for line in deck.splitlines() if line.startswith("Xlf ")]


def test_leakage_deck_takes_the_tops_filter():
    deck = pump_currents.pump_deck(DeckContext(), "leakage", 2, loop_filter=True)
    assert filter_instance(deck) == ["Xlf vctrl vbuf preset vdd 0 lf r1=630 c1=2.15e-10 c2=7.1e-12"]
    assert filter_instance(pump_currents.pump_deck(DeckContext(), "currents", 2)) == []


def test_leakage_deck_follows_another_top(tmp_path, monkeypatch):
    top = write(tmp_path / "top.sp", "Xlf vctrl vbuf preset vdd vss lf r1=1.2k c1=100p c2=3p\n")
    monkeypatch.setattr(pump_currents, "TOP", top)
    deck = pump_currents.pump_deck(DeckContext(), "leakage", 2, loop_filter=True)
    assert filter_instance(deck) == ["Xlf vctrl vbuf preset vdd 0 lf r1=1200 c1=1e-10 c2=3e-12"]


def test_leakage_deck_without_the_tops_filter_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_currents, "TOP", write(tmp_path / "top.sp", "Xcp a b cp\n"))
    with pytest.raises(ValueError):
        pump_currents.pump_deck(DeckContext(), "leakage", 2, loop_filter=True)


# Pump currents

class LogContext:
    """Stands in for a corner whose runs print what found holds."""
    name = "tt"
    vdd = 0.7
    netlist = ROOT / "circuits" / "cp.sp"

    def __init__(self, found):
        self.found = found

    def preamble(self, title):
        return f"{title}\n"

    def run(self, deck, name, simulated_ns=0.0):
        return dict(self.found)

    def run_many(self, jobs):
        return [dict(self.found) for _ in jobs]


def test_currents_fail_on_a_log_without_figures():
    with pytest.raises(RuntimeError):
        pump_currents.pump_currents(LogContext({}), 2)


def cells_with_pump_and_detector():
    return spice.cells_text(["cp", "pfd", "bias"])


def test_seeded_pump_is_drawn_as_the_loop_bench_draws_it():
    import loop
    import mismatch

    cells = cells_with_pump_and_detector()
    drawn = pump_currents.seeded_pump_netlist(cells, "mc1")
    pump = mismatch.subcircuit_text(drawn, "cp")
    assert pump == mismatch.subcircuit_text(loop.seeded_netlist(cells, "mc1"), "cp")
    assert pump.count("delvtrand=") == mismatch.subcircuit_text(cells, "cp").count("\nN")
    assert mismatch.subcircuit_text(drawn, "pfd") == mismatch.subcircuit_text(cells, "pfd")
    assert pump != mismatch.subcircuit_text(pump_currents.seeded_pump_netlist(cells, "mc2"), "cp")


def test_seeded_pump_fails_without_the_pump():
    cells = cells_with_pump_and_detector()
    with pytest.raises(ValueError):
        pump_currents.seeded_pump_netlist(cells.replace(".subckt cp ", ".subckt nocp "), "mc1")
    with pytest.raises(ValueError):
        pump_currents.seeded_pump_netlist(cells + cells, "mc1")


class FlakyContext(LogContext):
    """A corner whose runs abort with log_text while the deck's reltol is in failing."""

    def __init__(self, found, folder, failing, log_text):
        super().__init__(found)
        self.folder, self.failing, self.log_text, self.decks = folder, failing, log_text, []

    def run(self, deck, name, simulated_ns=0.0):
        self.decks.append((name, deck))
        if any(f"reltol={reltol:g}" in deck for reltol in self.failing):
            (self.folder / name).mkdir(parents=True, exist_ok=True)
            (self.folder / name / f"{name}.log").write_text(self.log_text)
            raise spice.SimulationError(f"{name}: {self.log_text}")
        return dict(self.found)


PUMP_FOUND = {f"pump_{state}_{index}": value for index in range(3)
              for state, value in (("up", 100e-6), ("down", -100e-6), ("off", -1e-9))}


def test_pump_deck_without_an_operating_point_runs_again_at_the_default_reltol(tmp_path):
    ctx = FlakyContext(PUMP_FOUND, tmp_path, [1e-4], "Error: The operating point could not be simulated")
    currents = pump_currents.pump_currents(ctx, 2)
    assert currents["leak_na"][1] == pytest.approx(-1.0)
    tried = [(name, "reltol=0.0001" in deck) for name, deck in ctx.decks]
    assert tried == [("pump_currents_icp2", True), ("pump_currents_icp2", False),
                     ("pump_leakage_icp2", True), ("pump_leakage_icp2", False)]


def test_pump_deck_failing_at_every_reltol_fails(tmp_path):
    ctx = FlakyContext(PUMP_FOUND, tmp_path, [1e-4, 1e-3], "doAnalyses: OP:  Timestep too small")
    with pytest.raises(spice.SimulationError):
        pump_currents.pump_currents(ctx, 2)
    assert len(ctx.decks) == 2


def test_pump_deck_other_failure_is_not_run_again(tmp_path):
    ctx = FlakyContext(PUMP_FOUND, tmp_path, [1e-4], "Error on line 12: unknown subckt")
    with pytest.raises(spice.SimulationError):
        pump_currents.pump_currents(ctx, 2)
    assert len(ctx.decks) == 1


class SeedContext(LogContext):
    def __init__(self, found, folder):
        super().__init__(found)
        self.folder, self.counted, self.netlists = folder, [], []
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(cells_with_pump_and_detector())

    def run(self, deck, name, simulated_ns=0.0):
        self.netlists.append(self.netlist)
        self.count(name, simulated_ns, 1.0)
        return dict(self.found)

    def count(self, name, simulated_ns, cpu):
        self.counted.append(name)


def test_seeded_currents_run_on_the_drawn_cells(tmp_path):
    found = {f"pump_{state}_{index}": value for index in range(3)
             for state, value in (("up", 120e-6), ("down", -118e-6), ("off", 1e-9))}
    ctx = SeedContext(found, tmp_path)
    currents = pump_currents.seeded_pump_currents(ctx, "mc1", 2)
    assert currents["up_ua"][1] == pytest.approx(120) and currents["down_ua"][1] == pytest.approx(118)
    assert ctx.counted == ["mc1/pump_currents_icp2", "mc1/pump_leakage_icp2"]
    assert ctx.netlist == tmp_path / "cells.spice"
    drawn = tmp_path / "pump_mc1" / "cells.spice"
    assert ctx.netlists == [drawn, drawn]
    assert "delvtrand=" in drawn.read_text() and "delvtrand=" not in ctx.netlist.read_text()
