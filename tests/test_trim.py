import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import trim  # noqa: E402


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


# ILFD

def test_free_frequency_known_answer():
    time = np.arange(0, 4e-9, 1e-12)
    divider = 0.27 * np.sin(2 * np.pi * 3.5e9 * time)
    assert trim.free_frequency(time, divider, 2e-9, 4e-9) == pytest.approx(3.5e9, rel=1e-4)


def test_free_frequency_drifting_fails():
    time = np.arange(0, 4e-9, 1e-12)
    divider = np.sin(2 * np.pi * 3.5e9 * time * (1 + 0.02 * time / 4e-9))
    with pytest.raises(decks.BlockError):
        trim.free_frequency(time, divider, 2e-9, 4e-9)


def test_trim_step_known_answer():
    f0, step = 3.54e9, 0.011
    values = {-4: f0 * (1 - 4 * step), 4: f0 * (1 + 4 * step)}
    assert trim.trim_step(values) == pytest.approx(step, rel=1e-9)
    reversed_order = {4: values[4], -4: values[-4]}
    assert trim.trim_step(reversed_order) == pytest.approx(step, rel=1e-9)
    falling = {-4: values[4], 4: values[-4]}
    assert trim.trim_step(falling) == pytest.approx(-step, rel=1e-9)


@pytest.mark.parametrize("values", [{4: 3.5e9}, {-4: 3.4e9, 4: -3.6e9}, {-4: 3.4e9, 4: math.nan}])
def test_trim_step_garbled_fails(values):
    with pytest.raises(ValueError):
        trim.trim_step(values)


def test_trim_deck_writes_a_1_ps_grid_with_steps_up_to_2_ps():
    deck = trim.trim_deck(DeckContext(), 26, 4)
    assert tran_lines(deck) == ["tran 1e-12 2.25e-09 0 2e-12"]
