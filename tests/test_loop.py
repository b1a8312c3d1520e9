import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402


def test_counted_offsets_start_at_the_first_counted_edge():
    reference = 1e-9 + 4e-9 * np.arange(6)
    offsets = np.array([100.0, 100.0, 90.0, 76.0, 61.0, 47.0]) * 1e-12
    kept = loop.counted_offsets(reference, offsets, 5e-9)
    assert kept == pytest.approx(offsets[1:])
    assert loop.counted_offsets(reference, offsets, 4.9e-9) == pytest.approx(offsets[1:])
    assert loop.counted_offsets(reference, offsets, 0.5e-9) == pytest.approx(offsets)


def test_counted_offsets_refuse_bad_input():
    reference = 4e-9 * np.arange(5)
    with pytest.raises(loop.LoopError):
        loop.counted_offsets(reference, np.zeros(4), 0.0)
    with pytest.raises(loop.LoopError):
        loop.counted_offsets(reference, np.zeros(5), 30e-9)
