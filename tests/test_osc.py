import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402


class DeckContext:
    """A corner whose decks are written but never run."""
    name = "tt"
    vdd = 0.7
    corner = {"params": {"cscale": 1.0}}
    netlist = ROOT / "circuits" / "vco.sp"
    folder = None

    def preamble(self, title):
        return f"{title}\n"


POINTS = [0.15, 0.325, 0.35, 0.375, 0.55]


def figures(period):
    """Figures of a ring that reads period (s) at every point."""
    found = {}
    for index in range(len(POINTS)):
        found.update({f"period_{index}": period, f"early_{index}": period, f"late_{index}": period,
                      f"swing_{index}": 0.2, f"current_{index}": 1e-3, f"clock_{index}": 0.7})
    return found


def first_stop(deck):
    return next(line for line in deck.splitlines() if line.startswith("tran")).split()[2]


def fake_runs(monkeypatch, tmp_path, log_text=None):
    """Runs that fail once with log_text when given, and the first spans they were given."""
    stops = []

    def run_decks(ctx, requests):
        (name, make, _), = requests
        stops.append(first_stop(make(0)))
        if log_text is not None and len(stops) == 1:
            (tmp_path / name).mkdir()
            (tmp_path / name / f"{name}.log").write_text(log_text)
            raise spice.SimulationError("measure failed")
        return [figures(200e-12)]

    monkeypatch.setattr(ring, "run_decks", run_decks)
    return stops


def test_anchor_sized_from_the_given_period(tmp_path, monkeypatch):
    ctx = DeckContext()
    ctx.folder = tmp_path
    stops = fake_runs(monkeypatch, tmp_path)
    measured = osc.anchor(ctx, 31, POINTS, {0: {}, 31: {}}, 220e-12)
    assert stops == ["2.1384e-09"]
    assert [point[0] for point in measured] == pytest.approx([200e-12] * len(POINTS))
    assert osc.anchor(ctx, 0, POINTS, {0: {}, 31: {}}) == measured
    assert stops[1] == "9.5e-09"


def test_anchor_runs_a_short_first_span_again_blind(tmp_path, monkeypatch):
    ctx = DeckContext()
    ctx.folder = tmp_path
    stops = fake_runs(monkeypatch, tmp_path, "Error: measure  last_0  when(WHEN) : out of interval\n")
    osc.anchor(ctx, 31, POINTS, {0: {}, 31: {}}, 100e-12)
    assert stops == ["9.72e-10", "9.5e-09"]


@pytest.mark.parametrize("period", [None, 100e-12])
def test_anchor_raises_any_other_failure(tmp_path, monkeypatch, period):
    ctx = DeckContext()
    ctx.folder = tmp_path
    stops = fake_runs(monkeypatch, tmp_path, "Error: unknown subckt vco\n")
    with pytest.raises(spice.SimulationError):
        osc.anchor(ctx, 31, POINTS, {0: {}, 31: {}}, period)
    assert len(stops) == 1
