"""Plots for the datasheet, from the osc and loop bench runs at one corner.

Generates doc/tuning_tt.png and doc/lock_tt.png:
    python3 doc/plots.py [OSC_RUN_FOLDER] [LOOP_RUN_FOLDER]
The folders default to those of `make osc loop CORNER=tt`.
"""

import json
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


def tuning(folder, out):
    table = json.loads((folder / "osc_table.json").read_text())
    controls = table["controls"]
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band, points in sorted(table["table"].items(), key=lambda item: int(item[0])):
        axes.plot(controls, points, color="tab:blue" if int(band) % 2 else "tab:orange", linewidth=1)
    axes.axhline(4.0, color="grey", linestyle=":")
    axes.axhline(7.0, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"Tuning of the 32 bands, schematic, {table['corner']}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out, vdd):
    data = measure.read_wrdata(folder / "loop_settle" / "settle.txt", ["refn", "fdivn", "vctrl"])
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


def main(argv):
    osc_folder = Path(argv[1]) if len(argv) > 1 else SIM / "hurtleclk.sim.osc" / "spec" / "osc" / "tt"
    loop_folder = Path(argv[2]) if len(argv) > 2 else SIM / "hurtleclk.sim.loop" / "spec" / "loop" / "tt"
    tuning(osc_folder, ROOT / "doc" / "tuning_tt.png")
    lock(loop_folder, ROOT / "doc" / "lock_tt.png", 0.7)


if __name__ == "__main__":
    main(sys.argv)
