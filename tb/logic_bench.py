"""Logic bench: the cocotb cases around the loop model, then the Icarus reset test."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from simulate import (ROOT, TB, BenchError, case_names, need_cocotb, need_tools, read_results, rtl_sources,
                      run_cocotb)

CAL_FAIL_CASE = "band_out_of_reach"
SWEEP_CASE = "acquisition_sweep"


def parse_unknown_outputs(text):
    """The count the reset test prints; raises when the line is missing or appears twice."""
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines, not one")
    return int(found[0])


def reset_test(out):
    need_tools("iverilog", "vvp")
    image = out / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TB / "reset_test.sv"),
                            *map(str, rtl_sources())], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("reset test does not compile:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (out / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test stopped with code {run.returncode}:\n{run.stdout}{run.stderr}")
    for line in run.stdout.splitlines():
        if line.startswith(("reset test:", "unknown output bit")):
            print(line)
    return parse_unknown_outputs(run.stdout)


def selected_cases(names, sweep):
    """The bench's cases without the sweep, or the sweep alone."""
    if SWEEP_CASE not in names:
        raise BenchError(f"the cases have no {SWEEP_CASE}")
    return [SWEEP_CASE] if sweep else [name for name in names if name != SWEEP_CASE]


def cocotb_cases(out, cases, sweep=False):
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = cases / f"model_{corner}.json"
        if not path.is_file():
            raise BenchError(f"missing parameter set {path}")
    record = out / "record.json"
    record.unlink(missing_ok=True)
    expected = selected_cases(case_names(TB / "test_logic.py"), sweep)
    environment = {"HURTLECLK_CASES": str(cases.resolve()), "HURTLECLK_RECORD": str(record)}
    crash = None
    try:
        results_file = run_cocotb(out, "test_logic", environment, testcases=expected)
        results = read_results(results_file, expected)
    except BenchError as error:
        crash = error
        results_file = out / "test_logic.xml"
        results = read_results(results_file, expected) if results_file.is_file() \
            else {name: "not run: the simulation failed" for name in expected}
    figures = json.loads(record.read_text()) if record.is_file() else {}
    return results, figures, crash


def summary(name, values):
    keys = ("lock_us", "acquire_us", "relock_us", "lost_us", "lost_after_ns", "fail_us", "band", "trim", "trim_kept",
            "trim_check", "state", "flags", "count_a_pulled", "locked_rose_us", "locked_fell_us", "timeouts_us",
            "recalibrations")
    parts = []
    for key in keys:
        if key in values and values[key] is not None:
            value = values[key]
            if isinstance(value, float):
                parts.append(f"{key} {value:.3f}")
            elif isinstance(value, list):
                parts.append(f"{key} [" + " ".join(f"{item:.3f}" for item in value) + "]")
            else:
                parts.append(f"{key} {value}")
    return f"  {name}: " + ", ".join(parts)


def slowest(rows):
    """The sweep row with the longest release-to-lock time. A run that did not lock, or locked
    only after a time-out, raises, and so does a row without a usable time."""
    if not rows:
        raise BenchError("the sweep recorded no run")
    for row in rows:
        value = row.get("acquire_us")
        where = f"{row.get('corner')} {row.get('disturbance')} channel {row.get('channel')}"
        if value is None:
            raise BenchError(f"sweep run {where} did not lock (state {row.get('state')})")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"sweep run {where} has no usable time: {value!r}")
        if row.get("releases") != 1:
            raise BenchError(f"sweep run {where} was released {row.get('releases')} times, not once")
    return max(rows, key=lambda row: row["acquire_us"])


def sweep(out, cases):
    results, figures, crash = cocotb_cases(out, cases, sweep=True)
    if crash is not None or results[SWEEP_CASE] is not None:
        raise BenchError(f"the sweep failed: {crash or results[SWEEP_CASE]}")
    rows = figures.get(SWEEP_CASE, {}).get("rows", [])
    print("corner   disturbance       channel  band  trim  lock_us  acquire_us  releases")
    for row in rows:
        lock = "-" if row["lock_us"] is None else f"{row['lock_us']:.3f}"
        acquire = "-" if row["acquire_us"] is None else f"{row['acquire_us']:.3f}"
        print(f"{row['corner']:8} {row['disturbance']:17} {row['channel']:7} {row['band']:5} "
              f"{str(row['trim_kept']):>5} {lock:>8} {acquire:>11} {row['releases']:9}")
    worst = slowest(rows)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds of the simulations: {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"slowest acquisition: {worst['acquire_us']:.3f} us, {worst['corner']} {worst['disturbance']} "
          f"channel {worst['channel']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases", help="folder of model_CORNER.json")
    parser.add_argument("--sweep", action="store_true", help="only the release-to-lock sweep, outside CI")
    arguments = parser.parse_args()
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    if arguments.sweep:
        try:
            need_tools("iverilog", "vvp")
            need_cocotb()
            sweep(out, arguments.cases)
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 2
        return 0

    try:
        need_tools("iverilog", "vvp")
        need_cocotb()
        results, figures, crash = cocotb_cases(out, arguments.cases)
        unknown = reset_test(out)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    failed = [name for name, message in results.items() if message is not None]
    print(f"cocotb cases: {len(results)}, passed {len(results) - len(failed)}")
    for name in results:
        print(summary(name, figures.get(name, {})) + ("" if results[name] is None else "  FAILED"))
    for name in failed:
        print(f"failed case: {name}: {results[name]}")
    flagged = figures.get(CAL_FAIL_CASE, {}).get("cal_fail_flagged", 0)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds of the simulations: {usage.ru_utime + usage.ru_stime:.1f}")

    # signoff reads these as logic.failures, logic.cal_fail_flagged and logic.unknown_outputs
    print(f"failures = {len(failed)}")
    print(f"cal_fail_flagged = {int(flagged)}")
    print(f"unknown_outputs = {unknown}")
    sys.stdout.flush()
    if crash is not None:
        print(f"logic bench: {crash}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
