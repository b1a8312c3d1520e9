import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import latency  # noqa: E402
from test_detector import pulse  # noqa: E402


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


# Divider latency

def test_edge_delays_known_answer():
    assert latency.edge_delays([0.0, 1.0, 2.0], [0.3, 2.5]) == pytest.approx([0.3, 0.5])
    with pytest.raises(ValueError):
        latency.edge_delays([1.0, 2.0], [0.5])
    with pytest.raises(ValueError):
        latency.edge_delays([], [0.5])


def latency_waves(buffer, flop, release, fdiv_after=True):
    frequency = 3.5e9
    period = 1 / frequency
    time = np.arange(0, 3e-9, 0.25e-12)
    drive = 0.13 * np.sin(2 * np.pi * frequency * time)
    clock_edges = np.arange(0, 3e-9, period) + buffer
    clock = sum(pulse(time, edge, edge + period / 2) for edge in clock_edges)
    launching = clock_edges[clock_edges > release][3]
    divided = pulse(time, launching + flop, 3e-9 + 1e-9) if fdiv_after else np.zeros_like(time)
    return time, drive, clock, divided


def test_divider_latency_known_answer():
    time, drive, clock, divided = latency_waves(35e-12, 15e-12, 1.0e-9)
    result = latency.divider_latency(time, drive, clock, divided, 0.35, 1.0e-9)
    assert result["buffer"] == pytest.approx(35e-12, abs=0.1e-12)
    assert result["flop"] == pytest.approx(15e-12, abs=0.1e-12)
    assert result["latency"] == pytest.approx(50e-12, abs=0.2e-12)


def test_divider_latency_without_an_fdiv_edge_fails():
    time, drive, clock, divided = latency_waves(35e-12, 15e-12, 1.0e-9, fdiv_after=False)
    with pytest.raises(decks.BlockError):
        latency.divider_latency(time, drive, clock, divided, 0.35, 1.0e-9)


def test_latency_deck_writes_a_1_ps_grid_with_steps_up_to_2_ps():
    deck = latency.latency_deck(DeckContext(), 3.5e9, 0.27)
    _, _, stop = latency.latency_times(3.5e9)
    assert tran_lines(deck) == [f"tran 1e-12 {stop:.6e} 0 2e-12 uic"]
