"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

python3 benches/crossings.py OUT.json [BENCH ...] runs the benches (osc, divider, pump, model
by default) at every crossing of spice.CROSSINGS, eight at a time, and writes every figure.
Runs of other benches already in OUT.json are kept.
"""

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402

BENCHES = ("osc", "divider", "pump", "model")
RUNS_AT_ONCE = 8
BENCH_MINUTES = 40


def leaf_cells():
    return [path.stem for path in sorted((spice.ROOT / "circuits").glob("*.sp"))
            if path.stem not in spice.PARENTS]


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=spice.ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def run_one(bench, crossing, root):
    """One bench at one crossing, in a folder of its own, as signoff would start it."""
    folder = root / f"{bench}_{crossing}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text(crossing))
    (folder / "cells.spice").write_text(spice.cells_text(leaf_cells()))
    environment = dict(os.environ, SIGNOFF_CORNER=crossing, SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    start = time.time()
    try:
        done = subprocess.run([sys.executable, "-u", str(spice.ROOT / "benches" / "hurtleclk_bench.py"),
                               bench], cwd=spice.ROOT, env=environment, capture_output=True,
                              text=True, timeout=BENCH_MINUTES * 60)
        output, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        output, code = f"timed out after {BENCH_MINUTES} minutes", None
    (folder / "bench.log").write_text(output)
    return {"bench": bench, "crossing": crossing, "commit": commit(), "exit": code,
            "wall_s": round(time.time() - start), "figures": spice.figures(output),
            "last_line": output.strip().splitlines()[-1] if output.strip() else ""}


@spice.answered
def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1])
    benches = [spice.choose("bench", bench, BENCHES) for bench in argv[2:]] or list(BENCHES)
    root = Path(os.environ.get("CROSSINGS_DIR", spice.ROOT / "build" / "crossings"))
    crossings = [entry["name"] for entry in spice.CROSSINGS]
    jobs = [(bench, crossing) for crossing in crossings for bench in benches]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        results = list(pool.map(lambda job: run_one(*job, root), jobs))
    kept = []
    if out.exists():
        done = {(row["bench"], row["crossing"]) for row in results}
        kept = [row for row in json.loads(out.read_text())["runs"]
                if (row["bench"], row["crossing"]) not in done]
    record = {"generated_by": "benches/crossings.py, schematic runs outside CI",
              "crossings": spice.CROSSINGS, "runs": kept + results}
    out.write_text(json.dumps(record, indent=1) + "\n")
    failed = [f"{row['bench']} at {row['crossing']}" for row in results if row["exit"] != 0]
    for row in results:
        figures = ", ".join(f"{name} {value:.4g}" for name, value in row["figures"].items())
        print(f"{row['crossing']:17s} {row['bench']:8s} exit {row['exit']}  {figures}")
    if failed:
        print("failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
