import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import detector  # noqa: E402


# Detector overlap

def pulse(time, rise, fall, edge=10e-12, high=0.7):
    return high * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5), 0, 1)


TIME = np.arange(0, 3e-9, 1e-12)


def test_overlap_width_known_answer():
    up = pulse(TIME, 1.00e-9, 1.13e-9)
    down = pulse(TIME, 1.05e-9, 1.12e-9)
    assert detector.overlap_width(TIME, up, down, 0.35, 0.5e-9, 1.5e-9) == pytest.approx(70e-12, abs=0.1e-12)
    assert detector.overlap_width(TIME, down, up, 0.35, 0.5e-9, 1.5e-9) == pytest.approx(70e-12, abs=0.1e-12)


@pytest.mark.parametrize("up, down, window", [
    (pulse(TIME, 1.0e-9, 1.1e-9), pulse(TIME, 1.2e-9, 1.3e-9), (0.5e-9, 1.5e-9)),
    (pulse(TIME, 1.0e-9, 1.1e-9) + pulse(TIME, 1.3e-9, 1.4e-9),
     pulse(TIME, 1.0e-9, 1.1e-9) + pulse(TIME, 1.3e-9, 1.4e-9), (0.5e-9, 1.5e-9)),
    (pulse(TIME, 1.0e-9, 1.1e-9), pulse(TIME, 1.0e-9, 1.1e-9), (1.05e-9, 1.5e-9)),
    (pulse(TIME, 1.0e-9, 1.1e-9), pulse(TIME, 1.0e-9, 1.1e-9), (1.5e-9, 0.5e-9)),
])
def test_overlap_width_garbled_fails(up, down, window):
    with pytest.raises(ValueError):
        detector.overlap_width(TIME, up, down, 0.35, *window)


def test_detector_times_fdiv_late_on_the_last_edge():
    ref, fdiv, windows = detector.detector_times()
    assert fdiv[1] - ref[1] == 0
    assert fdiv[2] - ref[2] == pytest.approx(50e-12)
    assert ref[0] < detector.DETECTOR_RELEASE < ref[0] + detector.DETECTOR_PERIOD / 2
    for (start, stop), edge in zip(windows, ref[1:]):
        assert start < edge < stop
