import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
import tuning_sweep  # noqa: E402


def sweep(bands=3, controls=None):
    controls = controls or [0.15 + 0.05 * index for index in range(9)]
    return {"corner": "tt",
            "run": {"bench": "osc.tuning", "tree": "abc1234", "ngspice": "ngspice-45", "cpu_s": 10},
            "controls_v": controls,
            "f_ghz": {str(band): [1.0 + band + 10 * value for value in controls] for band in range(bands)}}


def write(tmp_path, data):
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(data))
    return path


def test_nine_points_span_the_control_range_with_vmid_in_the_middle():
    points = tuning_sweep.sweep_points(0.7)
    assert points == pytest.approx([0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55])
    points = tuning_sweep.sweep_points(0.665)
    assert len(points) == 9 and points[4] == pytest.approx(0.3325)
    assert points[0] == pytest.approx(0.15) and points[-1] == pytest.approx(0.515)


def test_one_point_is_refused():
    with pytest.raises(ValueError):
        tuning_sweep.sweep_points(0.7, 1)


def test_a_sweep_reads_back_and_draws(tmp_path):
    data = plots.read_tuning(write(tmp_path, sweep()))
    assert data["f_ghz"]["2"][0] == pytest.approx(4.5)
    out = tmp_path / "tuning.png"
    plots.tuning(write(tmp_path, sweep()), out)
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("garble", [
    lambda data: data["f_ghz"].pop("1"),
    lambda data: data["f_ghz"]["0"].pop(),
    lambda data: data["f_ghz"]["2"].reverse(),
    lambda data: data["f_ghz"]["0"].__setitem__(3, float("nan")),
    lambda data: data["f_ghz"]["0"].__setitem__(3, -1.0),
    lambda data: data["run"].pop("tree"),
    lambda data: data.pop("corner"),
    lambda data: data["controls_v"].reverse(),
])
def test_garbled_sweep_fails(tmp_path, garble):
    data = sweep()
    garble(data)
    with pytest.raises(plots.TuningError):
        plots.read_tuning(write(tmp_path, data))


def test_three_points_a_band_are_too_few(tmp_path):
    with pytest.raises(plots.TuningError):
        plots.read_tuning(write(tmp_path, sweep(controls=[0.15, 0.35, 0.55])))


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(sweep())[:-20])
    with pytest.raises(plots.TuningError):
        plots.read_tuning(path)
    with pytest.raises(FileNotFoundError):
        plots.read_tuning(tmp_path / "missing.json")


def settle_file(tmp_path, waves):
    """A settling run's settle.txt: falling edges of ref and fdiv every 4 ns, fdiv 10 ps late."""
    time = [index * 0.25e-9 for index in range(161)]
    def square(delay):
        return [0.7 if ((moment - delay) % 4e-9) < 2e-9 else 0.0 for moment in time]
    columns = {"refn": square(0.0), "fdivn": square(10e-12)}
    folder = tmp_path / "loop_mc1" / "loop_settle"
    folder.mkdir(parents=True)
    lines = []
    for index, moment in enumerate(time):
        fields = []
        for name in waves:
            fields += [moment, columns.get(name, [0.35] * len(time))[index]]
        lines.append(" ".join(f"{value:.9e}" for value in fields))
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")
    return folder.parent


def test_the_settling_plot_reads_the_loop_bench_columns(tmp_path):
    folder = settle_file(tmp_path, plots.SETTLE_WAVES)
    plots.lock(folder, tmp_path / "lock.png", 0.7)
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_a_settling_run_with_other_columns_fails(tmp_path):
    folder = settle_file(tmp_path, plots.SETTLE_WAVES[:5])
    with pytest.raises(Exception, match="columns"):
        plots.lock(folder, tmp_path / "lock.png", 0.7)
