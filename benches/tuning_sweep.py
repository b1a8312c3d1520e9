"""Tuning of every band at nine control voltages, for the datasheet plot.

    python3 benches/tuning_sweep.py [CORNER] [JSON]

Runs ring.tuning on each band with two ngspice runs at a time and writes the
frequencies, with the tree and the cost of the run, to JSON (default
doc/tuning_CORNER.json). At tt it took 18 CPU-minutes; it is not part of CI.
"""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

POINTS = 9
WORKERS = 2


def sweep_points(vdd, count=POINTS):
    """count control voltages evenly from vlo to vhi, vdd/2 among them for an odd count."""
    if count < 2:
        raise ValueError(f"{count} points cannot span the control range")
    low, _, high = decks.control_points(vdd)
    return [round(low + (high - low) * index / (count - 1), 6) for index in range(count)]


def tree():
    """Commit of the checkout, marked dirty when circuits or benches differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "circuits", "benches")
    return commit + ("-dirty" if changed else "")


def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(" :")[0]
    raise spice.SimulationError("ngspice -v printed no version")


def sweep(corner, folder, workers=WORKERS):
    ctx = spice.Context.local(corner, folder)
    ctx.workers = 1
    points = sweep_points(ctx.vdd)

    # one band a thread; tuning() runs its own decks one at a time
    def one(band):
        return band, [frequency for _, frequency in ring.tuning(ctx, band, points)]

    started = time.time()
    with ThreadPoolExecutor(workers) as pool:
        bands = dict(pool.map(one, range(ring.BANDS)))
    return {"corner": corner,
            "run": {"bench": "ring.tuning", "tree": tree(), "ngspice": ngspice_version(),
                    "date": time.strftime("%Y-%m-%d", time.gmtime()),
                    "cpu_s": round(ctx.cpu_seconds), "wall_s": round(time.time() - started),
                    "simulated_ns": round(ctx.simulated_ns)},
            "controls_v": points,
            "f_ghz": {str(band): [round(value, 5) for value in bands[band]] for band in sorted(bands)}}


@spice.answered
def main(argv):
    parser = argparse.ArgumentParser(description="nine-point tuning of every band")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("json", nargs="?", type=Path)
    parser.add_argument("--folder", type=Path, help="run folder (default build/tuning/CORNER)")
    arguments = parser.parse_args(argv[1:])
    spice.corner(arguments.corner)
    spice.pdk_root()
    out = arguments.json or spice.ROOT / "doc" / f"tuning_{arguments.corner}.json"
    folder = arguments.folder or spice.ROOT / "build" / "tuning" / arguments.corner
    result = sweep(arguments.corner, folder)
    out.write_text(json.dumps(result, indent=1) + "\n")
    run = result["run"]
    print(f"tuning {arguments.corner}: {run['simulated_ns']} ns simulated, cpu {run['cpu_s']} s, "
          f"wall {run['wall_s']} s, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
