import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


def write_config(folder, benches, once=0):
    path = folder / "config.toml"
    text = "".join(f'[[bench]]\nname = "b{index}"\ncommand = "true"\n\n' for index in range(benches))
    text += "".join(f'[[bench]]\nname = "o{index}"\ncommand = "true"\nno_corners = "no corner bears on it"\n\n'
                    for index in range(once))
    path.write_text(text)
    return path


def test_pool_shares_the_cpus_among_bench_corner_jobs(tmp_path):
    # three corners in the limits: 2 benches make 6 jobs, 1 bench makes 3
    assert spice.pool_size(8, write_config(tmp_path, 2)) == 2
    assert spice.pool_size(8, write_config(tmp_path, 1)) == 3
    assert spice.pool_size(2, write_config(tmp_path, 4)) == 1
    assert spice.pool_size(24, write_config(tmp_path, 4)) == 2


def test_a_bench_without_corners_is_one_job(tmp_path):
    # 2 benches at three corners and one once: 7 jobs, 16 CPUs give 3, not 2
    assert spice.pool_size(16, write_config(tmp_path, 2, once=1)) == 3
    assert spice.pool_size(14, write_config(tmp_path, 2, once=1)) == 2
    assert spice.pool_size(8, write_config(tmp_path, 0, once=2)) == 4


def test_pool_of_a_config_without_benches_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.pool_size(8, write_config(tmp_path, 0))
    with pytest.raises(FileNotFoundError):
        spice.pool_size(8, tmp_path / "missing.toml")


def test_crossings_are_corners_outside_the_locked_file():
    slow_cold = spice.corner("slow_cold")
    assert (slow_cold["process"], slow_cold["vdd"], slow_cold["temp"]) == ("ss", 0.665, -40)
    assert spice.corner("ff_passives_high")["params"]["rscale"] == 1.15
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit_corner")


# Run slots

def test_slots_are_distinct_and_a_third_run_waits_for_one(tmp_path, monkeypatch):
    import threading
    import time
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    release = threading.Event()
    held, got = [], []

    def hold():
        with spice.slot(2, tmp_path) as index:
            held.append(index)
            release.wait(5)

    holders = [threading.Thread(target=hold) for _ in range(2)]
    for thread in holders:
        thread.start()
    while len(held) < 2:
        time.sleep(0.01)
    assert sorted(held) == [0, 1]

    def third():
        with spice.slot(2, tmp_path) as index:
            got.append(index)

    waiting = threading.Thread(target=third)
    waiting.start()
    time.sleep(0.2)
    assert got == []
    release.set()
    waiting.join(5)
    for thread in holders:
        thread.join(5)
    assert len(got) == 1 and got[0] in (0, 1)


def test_a_slot_is_free_again_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with spice.slot(1, tmp_path):
            raise RuntimeError("run failed")
    with spice.slot(1, tmp_path) as index:
        assert index == 0
