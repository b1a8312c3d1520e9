"""Logic bench: the cocotb cases around the loop model, then the Icarus reset test."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from simulate import (ROOT, TB, BenchError, case_names, need_cocotb, need_tools, read_results, rtl_sources,
                      run_cocotb)

CAL_FAIL_CASE = "band_out_of_reach"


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


def cocotb_cases(out, cases):
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = cases / f"model_{corner}.json"
        if not path.is_file():
            raise BenchError(f"missing parameter set {path}")
    record = out / "record.json"
    record.unlink(missing_ok=True)
    module = TB / "test_logic.py"
    expected = case_names(module)
    environment = {"HURTLECLK_CASES": str(cases.resolve()), "HURTLECLK_RECORD": str(record)}
    crash = None
    try:
        results_file = run_cocotb(out, "test_logic", environment)
        results = read_results(results_file, expected)
    except BenchError as error:
        crash = error
        results_file = out / "test_logic.xml"
        results = read_results(results_file, expected) if results_file.is_file() \
            else {name: "not run: the simulation failed" for name in expected}
    figures = json.loads(record.read_text()) if record.is_file() else {}
    return results, figures, crash


def summary(name, values):
    keys = ("lock_us", "relock_us", "lost_us", "fail_us", "band", "trim", "trim_kept", "trim_check", "state")
    parts = []
    for key in keys:
        if key in values and values[key] is not None:
            value = values[key]
            parts.append(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}")
    return f"  {name}: " + ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None, help="work folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases", help="folder of model_CORNER.json")
    arguments = parser.parse_args()
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)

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
