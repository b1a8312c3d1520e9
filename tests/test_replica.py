import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import replica  # noqa: E402


# Replica response

def test_corner_frequency_single_pole():
    frequency = np.logspace(5, 11, 121)
    response = -0.235 / (1 + 1j * frequency / 434e6)
    assert replica.corner_frequency(frequency, response) == pytest.approx(434e6, rel=5e-3)


def test_corner_frequency_two_poles():
    frequency = np.logspace(5, 11, 121)
    first, second = 300e6, 900e6
    response = 1 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    # |H|^2 = 1/2: (1 + x^2)(1 + x^2 r^2) = 2 with x = f/first, r = first/second
    ratio = first / second
    x = math.sqrt((-(1 + ratio ** 2) + math.sqrt((1 + ratio ** 2) ** 2 + 4 * ratio ** 2)) / (2 * ratio ** 2))
    assert replica.corner_frequency(frequency, response) == pytest.approx(x * first, rel=5e-3)


@pytest.mark.parametrize("frequency, response", [
    (np.logspace(5, 11, 121), np.ones(121) + 0j),
    (np.logspace(9, 11, 41), 1 / (1 + 1j * np.logspace(9, 11, 41) / 434e6)),
    (np.logspace(11, 5, 121), 1 / (1 + 1j * np.logspace(11, 5, 121) / 434e6)),
    (np.logspace(5, 11, 121), np.zeros(121) + 0j),
])
def test_corner_frequency_garbled_fails(frequency, response):
    with pytest.raises(ValueError):
        replica.corner_frequency(frequency, response)
