import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ilfd  # noqa: E402
import spice  # noqa: E402


def wave(f_vco, f_divider, stop=12e-9, step=1e-12, chirp=0.0):
    """Two sines and a current; the divider's frequency may rise by chirp over the run."""
    count = int(round(stop / step)) + 1
    times = [index * step for index in range(count)]
    divider_phase = [f_divider * time * (1 + chirp * time / (2 * stop)) for time in times]
    return {"time": times,
            "vco": [0.2 * math.sin(2 * math.pi * f_vco * time) for time in times],
            "divider": [0.25 * math.sin(2 * math.pi * phase) for phase in divider_phase],
            "current": [1e-3 + 1e-4 * math.sin(2 * math.pi * f_vco * time) for time in times]}


def test_step_and_window_follow_the_oscillator():
    step, window = ilfd.ilfd_timing(5.0)
    assert step == pytest.approx(200e-12 / 70)
    assert window == pytest.approx(4.8e-9)
    step, window = ilfd.ilfd_timing(10.0)
    assert step == pytest.approx(100e-12 / 70)
    assert window == pytest.approx(2.4e-9)


@pytest.mark.parametrize("value", [0, -4.6, float("nan"), float("inf"), True, "4.6", None])
def test_bad_oscillator_frequency_fails(value):
    with pytest.raises(ValueError):
        ilfd.ilfd_timing(value)


def test_ratio_of_a_known_pair():
    result = ilfd.ilfd_analyse(wave(5e9, 2.505e9), 2e-9, 12e-9)
    assert result["f_vco"] == pytest.approx(5e9, rel=1e-5)
    assert result["f_divider"] == pytest.approx(2.505e9, rel=1e-5)
    assert result["ratio"] == pytest.approx(1.002, abs=1e-5)
    assert result["swing_vco"] == pytest.approx(0.2, rel=1e-3)
    assert result["swing_divider"] == pytest.approx(0.25, rel=1e-3)
    assert result["current"] == pytest.approx(1e-3, rel=1e-3)


def test_slow_divider_reads_below_one():
    result = ilfd.ilfd_analyse(wave(5e9, 2.45e9), 2e-9, 12e-9)
    assert result["ratio"] == pytest.approx(0.98, abs=1e-5)


def test_stalled_divider_fails():
    data = wave(5e9, 2.5e9)
    data["divider"] = [0.3] * len(data["time"])
    with pytest.raises(ilfd.IlfdError):
        ilfd.ilfd_analyse(data, 2e-9, 12e-9)


def test_drifting_divider_fails():
    with pytest.raises(ilfd.IlfdError, match="not settled"):
        ilfd.ilfd_analyse(wave(5e9, 2.5e9, chirp=0.02), 2e-9, 12e-9)


def test_too_few_cycles_fail():
    with pytest.raises(ilfd.IlfdError):
        ilfd.ilfd_analyse(wave(5e9, 2.5e9), 2e-9, 3.5e-9)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time vco divider current\n 0 0.1 0.2 1e-3\n 1e-12 0.1 0.2\n")
    with pytest.raises(ilfd.IlfdError):
        ilfd.ilfd_read_wave(path)
    with pytest.raises(FileNotFoundError):
        ilfd.ilfd_read_wave(tmp_path / "missing.txt")


def test_deck_kicks_both_rings_and_steps_from_the_band(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ctx = spice.Context.local("tt", tmp_path)
    text = ilfd.ilfd_deck(ctx, 15, 5.0)
    assert not re.search(r"^\.ic", text, re.MULTILINE)
    assert re.search(r"^Ikick ph3 ph0 pulse\(", text, re.MULTILINE)
    assert re.search(r"^Ikick_ilfd xilfd\.ring1n xilfd\.ring1p pulse\(", text, re.MULTILINE)
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
    assert float(tran.group(1)) == pytest.approx(200e-12 / 70, rel=1e-5)
    assert float(tran.group(3)) == pytest.approx(200e-12 / 70, rel=1e-5)
    assert float(tran.group(2)) == pytest.approx(ilfd.ILFD_SETTLE + 4.8e-9)


def test_measure_divider_sizes_the_latency_from_the_free_run(monkeypatch):
    free = {"f_divider": 3.5e9, "swing_divider": 0.27, "ratio": 1.001}
    seen = []
    monkeypatch.setattr(ilfd, "measure_ratio", lambda ctx, band, ghz: seen.append((band, ghz)) or free)
    monkeypatch.setattr(ilfd, "measure_latency",
                        lambda ctx, frequency, swing: {"latency": 50e-12, "frequency": frequency, "swing": swing})
    result, latency = ilfd.measure_divider(None, 26, 7.04)
    assert seen == [(26, 7.04)] and result is free
    assert latency == {"latency": 50e-12, "frequency": 3.5e9, "swing": 0.27}

