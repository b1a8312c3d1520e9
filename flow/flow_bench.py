"""The logic's ORFS run on asap7 and its sign-off figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
DESIGN = "hurtleclk_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CORES = 2

# OpenSTA reports a corner with no constrained path as an infinite slack.
NO_PATH_PS = 1.0e6


class FlowError(Exception):
    pass


# corner slacks

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?)$")


def parse_corners(text):
    """Slack in ns by (corner, check) from the per-corner report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowError(f"corner report line {number} unparsed: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if abs(value) >= NO_PATH_PS:
            raise FlowError(f"corner report: no {check} path timed at {corner}")
        slacks[(corner, check)] = value / 1000.0
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"corner report has no {check} slack at {corner}")
    return slacks


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# the flow's metrics

def parse_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics")
    return metrics


def metric(metrics, key, name):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{name} has no {key}")
    return value


def check_worst(slacks, metrics):
    """The corners' worst must be the flow's own worst slack over both corners."""
    for check in ("setup", "hold"):
        flow_worst = metric(metrics, f"finish__timing__{check}__ws", "final metrics") / 1000.0
        if abs(worst(slacks, check) - flow_worst) > 2e-5:
            raise FlowError(f"worst {check} slack of the corners, {worst(slacks, check):.4f} ns, "
                            f"differs from the flow's {flow_worst:.4f} ns")


ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def parse_route(route_log, metrics):
    """Violations left after the router's last pass; its log and its metrics must agree."""
    counts = list(ROUTE_COUNT.finditer(route_log))
    if not counts:
        raise FlowError("route log has no violation count")
    if ROUTE_DONE not in route_log[counts[-1].end():]:
        raise FlowError("route log does not reach the end of detailed routing")
    left = int(counts[-1].group(1))
    recorded = metric(metrics, "detailedroute__route__drc_errors", "route metrics")
    if recorded != left:
        raise FlowError(f"route log gives {left} violations but its metrics {recorded}")
    return left


def parse_design(metrics):
    """Placed cells without fill, their area in um^2 and the core's utilisation in %."""
    cells = metric(metrics, "finish__design__instance__count__stdcell", "final metrics")
    area = metric(metrics, "finish__design__instance__area__stdcell", "final metrics")
    core = metric(metrics, "finish__design__core__area", "final metrics")
    if core <= 0:
        raise FlowError("final metrics give no core area")
    registers = metrics.get("finish__design__instance__count__class:sequential_cell", 0)
    return int(cells), int(registers), area, 100.0 * area / core


# the run

def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool {tool}")

    # A fresh work folder, so that no report of an earlier run is read.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc can hang under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    print("flow: " + " ".join(command))
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail))
        raise FlowError(f"ORFS stopped with exit {result.returncode}, see {log}")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slacks = parse_corners(read(reports / "6_corners.rpt"))
    final = parse_metrics(read(logs / "6_report.json"), "final metrics")
    check_worst(slacks, final)
    route = parse_metrics(read(logs / "5_2_route.json"), "route metrics")
    violations = parse_route(read(logs / "5_2_route.log"), route)
    return slacks, violations, parse_design(final)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        raise FlowError("give a work folder, or run under signoff")
    work = Path(folder).resolve() / "orfs"

    run_flow(work)
    slacks, violations, (cells, registers, area, utilisation) = figures(work)

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.4f} ns")
    print(f"cells: {cells} placed without fill, {registers} of them registers")
    print(f"standard-cell area {area:.1f} um^2, core utilisation {utilisation:.1f} %")
    usage = os.times()
    print(f"CPU seconds of the flow: {usage.children_user + usage.children_system:.1f}")

    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
