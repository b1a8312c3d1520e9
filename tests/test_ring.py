import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ring  # noqa: E402
import spice  # noqa: E402


# Ring decks

def test_first_span_blind_or_from_the_period():
    settle = ring.TUNING_SETTLE
    assert ring.first_span(settle) == ring.TUNING_BLIND_SPAN
    assert ring.first_span() == ring.BLIND_STOP
    assert ring.first_span(settle, 200e-12) == pytest.approx(200e-12 * 5 * 1.08)
    assert ring.first_span(None, 200e-12) == pytest.approx(200e-12 * ring.STOP_PERIODS)
    assert ring.first_span(settle, 2e-9) == ring.TUNING_BLIND_SPAN
    for bad in (0.0, -1e-10, math.nan, math.inf, True):
        with pytest.raises(ValueError):
            ring.first_span(settle, bad)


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


def test_ring_deck_sizes_only_the_first_span():
    points = [0.15, 0.25, 0.35]
    settle = ring.TUNING_SETTLE
    blind = ring.ring_deck(DeckContext(), 8, points, settle=settle)
    sized = ring.ring_deck(DeckContext(), 8, points, settle=settle, first_period=500e-12)
    assert tran_lines(blind)[0] == "tran 7.5e-13 6e-09 0 3e-12"
    assert tran_lines(sized)[0] == "tran 7.5e-13 4.2e-09 0 3e-12"
    assert blind.replace(tran_lines(blind)[0], "") == sized.replace(tran_lines(sized)[0], "")


def stop_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("let stop")]


def test_later_points_stop_four_periods_of_the_point_before_after_the_wait():
    points = [0.15, 0.25, 0.35]
    deck = ring.ring_deck(DeckContext(), 8, points, settle=1.5e-9, first_period=500e-12)
    assert stop_lines(deck) == ["let stop = 1.5e-09 + period_0 * 4.32", "let stop = 1.5e-09 + period_1 * 4.32"]
    assert tran_lines(deck)[0] == "tran 7.5e-13 4.2e-09 0 3e-12"


def test_later_points_without_a_wait_keep_the_whole_count():
    deck = ring.ring_deck(DeckContext(), 8, [0.15, 0.25])
    assert stop_lines(deck) == ["let stop = 0 + period_0 * 9.72"]


class TuningContext(DeckContext):
    folder = None


def test_tuning_runs_a_short_first_span_again_blind(tmp_path, monkeypatch):
    ctx = TuningContext()
    ctx.folder = tmp_path
    monkeypatch.setattr(ring, "operating_points", lambda ctx, bands, prefix: {8: {}})
    spans = []

    def run_decks(ctx, requests):
        (name, make, _), = requests
        deck = make(0)
        spans.append(tran_lines(deck)[0].split()[2])
        if len(spans) == 1:
            (tmp_path / name).mkdir()
            (tmp_path / name / f"{name}.log").write_text(
                "Error: measure  last_0  when(WHEN) : out of interval\n")
            raise spice.SimulationError("measure failed")
        return [{f"{key}_0": value for key, value in
                 (("period", 200e-12), ("early", 200e-12), ("late", 200e-12), ("swing", 0.2),
                  ("current", 1e-3), ("clock", 0.7))}]

    monkeypatch.setattr(ring, "run_decks", run_decks)
    assert ring.tuning(ctx, 8, [0.35], 100e-12) == [(0.35, pytest.approx(5.0))]
    assert spans == ["2.04e-09", "6e-09"]


def test_tuning_raises_any_other_failure(tmp_path, monkeypatch):
    ctx = TuningContext()
    ctx.folder = tmp_path
    monkeypatch.setattr(ring, "operating_points", lambda ctx, bands, prefix: {8: {}})
    calls = []

    def run_decks(ctx, requests):
        (name, _, _), = requests
        calls.append(name)
        (tmp_path / name).mkdir(exist_ok=True)
        (tmp_path / name / f"{name}.log").write_text("Error: unknown subckt vco\n")
        raise spice.SimulationError("unknown subckt")

    monkeypatch.setattr(ring, "run_decks", run_decks)
    with pytest.raises(spice.SimulationError):
        ring.tuning(ctx, 8, [0.35], 100e-12)
    assert calls == ["osc_tuning_8"]
