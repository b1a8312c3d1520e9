"""Plots for the datasheet at one corner.

doc/tuning_tt.png is drawn from doc/tuning_tt.json, which `make tuning` writes
(benches/tuning_sweep.py), doc/lock_tt.png from the loop bench's run folder, and
doc/phase_noise_tt.png from doc/phase_noise_tt.json, the phase_noise.json that the model
bench writes at tt (signoff sim signoff/hurtleclk.toml model --corner tt --out DIR):
    python3 doc/plots.py [--loop LOOP_RUN_FOLDER] [tuning] [lock] [phase_noise]
The loop folder defaults to that of `make loop CORNER=tt`.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

SIM = ROOT / "build" / "signoff"
LEAST_POINTS = 9
RUN_KEYS = ("bench", "tree", "ngspice", "cpu_s")


class TuningError(ValueError):
    pass


class PhaseNoiseError(ValueError):
    pass


def read_tuning(path):
    """The sweep's JSON, checked: rising controls, every band from 0, each rising in f."""
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise TuningError(f"{path}: {error}") from error
    for key in ("corner", "run", "controls_v", "f_ghz"):
        if key not in data:
            raise TuningError(f"{path}: no {key}")
    missing = [key for key in RUN_KEYS if key not in data["run"]]
    if missing:
        raise TuningError(f"{path}: the run lacks {', '.join(missing)}")
    controls = data["controls_v"]
    if len(controls) < LEAST_POINTS or any(not isinstance(value, (int, float)) for value in controls) \
            or any(right <= left for left, right in zip(controls, controls[1:])):
        raise TuningError(f"{path}: controls must be {LEAST_POINTS} or more rising voltages")
    bands = sorted(int(band) for band in data["f_ghz"])
    if not bands or bands != list(range(len(bands))):
        raise TuningError(f"{path}: bands must run 0, 1, ... without gaps, got {bands}")
    for band in bands:
        points = data["f_ghz"][str(band)]
        if len(points) != len(controls):
            raise TuningError(f"{path}: band {band} has {len(points)} points for {len(controls)} controls")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or value <= 0 for value in points):
            raise TuningError(f"{path}: band {band} has a bad frequency")
        if any(right <= left for left, right in zip(points, points[1:])):
            raise TuningError(f"{path}: band {band} does not rise with vctrl")
    return data


def tuning(path, out):
    data = read_tuning(path)
    controls = data["controls_v"]
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band, points in sorted(data["f_ghz"].items(), key=lambda item: int(item[0])):
        axes.plot(controls, points, color="tab:blue" if int(band) % 2 else "tab:orange",
                  linewidth=1, marker=".", markersize=3)
    axes.axhline(4.0, color="grey", linestyle=":")
    axes.axhline(7.0, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"Tuning of the {len(data['f_ghz'])} bands, schematic, {data['corner']}")
    axes.grid(alpha=0.3)
    run = data["run"]
    figure.text(0.01, 0.01, f"{run['bench']} at {len(controls)} points a band, tree {run['tree']}, "
                f"{run['ngspice']}, {run['cpu_s']} CPU s", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


# the settling run's columns, as the loop bench writes them
SETTLE_WAVES = ["refn", "fdivn", "vctrl", "up", "dn", "ref", "fdiv"]


def lock(folder, out, vdd):
    data = measure.read_wrdata(folder / "loop_settle" / "settle.txt", SETTLE_WAVES)
    reference = measure.edges(*data["refn"], vdd / 2, rising=False)
    feedback = measure.edges(*data["fdivn"], vdd / 2, rising=False)
    offsets = measure.phase_offsets(reference, feedback)
    time, control = data["vctrl"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(reference * 1e9, offsets * 1e12, ".", markersize=2)
    top.set_ylabel("fdiv − ref (ps)")
    top.grid(alpha=0.3)
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e9, control[::step] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Settling run at tt")
    figure.tight_layout()
    figure.savefig(out)


PHASE_NOISE_KEYS = ("generated", "corner", "carrier_hz", "band_hz", "frequency_hz", "ssb_dbc",
                    "total_dbc", "ring_free_dbc", "jitter_ps", "total_ps")
SOURCE_LABELS = {"vco": "ring", "replica": "replica bias", "r1": "filter R1", "pump": "charge pump",
                 "reference": "reference path", "dividers": "dividers"}


def read_phase_noise(path):
    """The model bench's phase_noise.json, checked: every curve one finite value a frequency."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PhaseNoiseError(f"{path}: {error}") from error
    missing = [key for key in PHASE_NOISE_KEYS if key not in data]
    if missing:
        raise PhaseNoiseError(f"{path}: no {', '.join(missing)}")
    frequency = data["frequency_hz"]
    if len(frequency) < 10 or any(right <= left for left, right in zip(frequency, frequency[1:])):
        raise PhaseNoiseError(f"{path}: frequencies must rise, ten or more")
    curves = dict(data["ssb_dbc"], total=data["total_dbc"], free=data["ring_free_dbc"])
    unknown = set(data["ssb_dbc"]) - set(SOURCE_LABELS)
    if unknown:
        raise PhaseNoiseError(f"{path}: unknown sources {', '.join(sorted(unknown))}")
    for name, values in curves.items():
        if len(values) != len(frequency) or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                for value in values):
            raise PhaseNoiseError(f"{path}: curve {name} is not one finite value a frequency")
    if set(data["jitter_ps"]) != set(data["ssb_dbc"]):
        raise PhaseNoiseError(f"{path}: the jitter shares name other sources than the curves")
    return data


def phase_noise(path, out):
    data = read_phase_noise(path)
    frequency = np.array(data["frequency_hz"])
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=80)
    axes.semilogx(frequency, data["total_dbc"], color="lightgrey", linewidth=5,
                  label=f"total ({data['total_ps']:.2f} ps rms)")
    axes.semilogx(frequency, data["ring_free_dbc"], color="grey", linestyle=":", linewidth=1,
                  label="ring free-running")
    for name, values in sorted(data["ssb_dbc"].items(), key=lambda item: -data["jitter_ps"][item[0]]):
        axes.semilogx(frequency, values, linewidth=1,
                      label=f"{SOURCE_LABELS[name]} ({data['jitter_ps'][name]:.2f} ps)")
    low, high = data["band_hz"]
    axes.axvspan(low, high, color="tab:blue", alpha=0.05)
    top = max(max(values) for values in [data["total_dbc"], data["ring_free_dbc"]])
    axes.set_ylim(top - 90, top + 5)
    axes.set_xlabel("offset from 7.0 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source, schematic, {data['corner']} (estimate)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, "from .noise at bias points and the ISF, integrated over the shaded band",
                fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots at tt")
    parser.add_argument("plots", nargs="*", help="tuning, lock, phase_noise (default all)")
    parser.add_argument("--loop", type=Path, default=SIM / "hurtleclk.sim.loop" / "spec" / "loop" / "tt")
    arguments = parser.parse_args(argv[1:])
    unknown = set(arguments.plots) - {"tuning", "lock", "phase_noise"}
    if unknown:
        parser.error(f"no plot {', '.join(sorted(unknown))}")
    chosen = arguments.plots or ["tuning", "lock", "phase_noise"]
    if "tuning" in chosen:
        tuning(ROOT / "doc" / "tuning_tt.json", ROOT / "doc" / "tuning_tt.png")
    if "lock" in chosen:
        lock(arguments.loop, ROOT / "doc" / "lock_tt.png", 0.7)
    if "phase_noise" in chosen:
        phase_noise(ROOT / "doc" / "phase_noise_tt.json", ROOT / "doc" / "phase_noise_tt.png")


if __name__ == "__main__":
    main(sys.argv)
