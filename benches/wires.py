"""Every row at the usual and at doubled wire loads, and how each margin moves: doc/wires.rst."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hurtleclk.limits.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOADS = ("0.15 fF", "0.30 fF")
UNITS = {"us": "µs", "deg": "°"}
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (.*)$")


class WiresError(Exception):
    """An input that can't be read, answered in one line."""


# Inputs

def read_limits(path=LIMITS):
    """The rows in their order, each with its corners, and the corners of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise WiresError(f"no limits file {path}")
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise WiresError(f"{path}: {error}") from None
    corners = [entry["name"] for entry in limits.get("corner", [])]
    rows = []
    for entry in limits.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise WiresError(f"{path}: row {entry.get('name')!r} has no limit")
        if "min" in entry and "max" in entry:
            raise WiresError(f"{path}: row {entry['name']!r} has two limits, which this table does not show")
        rows.append({"name": entry["name"], "figure": entry["figure"], "unit": entry.get("unit", ""),
                     "min": entry.get("min"), "max": entry.get("max"),
                     "stretch": entry.get("stretch", False),
                     "corners": list(entry.get("corners", corners))})
    if not rows or not corners:
        raise WiresError(f"{path}: no rows or no corners")
    return rows, corners


def read_values(folder, rows):
    """{(row, corner): value} of one run's values.csv, every line checked against the rows."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise WiresError(f"no values file {path}")
    known = {row["name"]: row for row in rows}
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise WiresError(f"{path}: the first line is not {','.join(COLUMNS)}")
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(line) != len(COLUMNS):
            raise WiresError(f"{where}: {len(line)} fields, not {len(COLUMNS)}")
        name, corner, text, unit, _ = line
        row = known.get(name)
        if row is None:
            raise WiresError(f"{where}: no row {name!r} in the limits")
        if corner not in row["corners"]:
            raise WiresError(f"{where}: row {name} has no corner {corner!r}")
        if unit != row["unit"]:
            raise WiresError(f"{where}: unit {unit!r} where the limits give {row['unit']!r}")
        try:
            value = float(text)
        except ValueError:
            raise WiresError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise WiresError(f"{where}: {text!r} is not finite")
        if (name, corner) in values:
            raise WiresError(f"{where}: row {name} at {corner} a second time")
        values[(name, corner)] = value
    return values


def read_commit(folder):
    path = Path(folder) / "commit"
    if not path.is_file():
        raise WiresError(f"no commit file {path}")
    words = path.read_text().split()
    if len(words) != 1:
        raise WiresError(f"{path}: not one commit")
    return words[0]


def read_report(folder):
    """The run's verdict, the spec check's items by row and the circuits' hashes."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise WiresError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WiresError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise WiresError(f"{path}: no verdict")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise WiresError(f"{path}: no spec check")
    items = checks["spec"].get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) and {"name", "status", "text"} <= item.keys()
                                              for item in items):
        raise WiresError(f"{path}: the spec check's items are not name, status and text")
    notes = checks["spec"].get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise WiresError(f"{path}: the spec check's notes are not lines of text")

    # A stretch row gates nothing, so signoff gives it a note in place of an item.
    accounts = {item["name"]: item["text"] + (f". Pending: {item['pending']}." if item.get("pending") else "")
                for item in items}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            accounts.setdefault(match.group(1), match.group(2))
    if not isinstance(report.get("not_run"), list):
        raise WiresError(f"{path}: no list of the checks left out")
    inputs = report.get("inputs", {})
    return {"verdict": report["verdict"], "not_run": report["not_run"], "accounts": accounts,
            "circuits": {name: digest for name, digest in inputs.items() if name.startswith("circuits/")}}


def same_circuits(reports):
    """Both runs must have read the same circuits."""
    base, doubled = (report["circuits"] for report in reports)
    if not base or not doubled:
        raise WiresError("a report names no circuits among its inputs")
    differ = sorted(name for name in base.keys() | doubled.keys() if base.get(name) != doubled.get(name))
    if differ:
        raise WiresError(f"the runs read different circuits: {', '.join(differ)}")


def every_row_reported(rows, reports, folders):
    for report, folder in zip(reports, folders):
        for row in rows:
            if row["name"] not in report["accounts"]:
                raise WiresError(f"{Path(folder) / 'report.json'}: no item or note for row {row['name']}")


def reason(report, name):
    return report["accounts"][name]


# Margins

def limit(row):
    return row["min"] if row["min"] is not None else row["max"]


def flag(row):
    """True for a row judged met or not: a flag or a count, with no unit or a zero limit."""
    return not row["unit"] or limit(row) == 0


def decibels(row):
    return row["unit"].lower().startswith("db")


def margin(row, value):
    """Distance to the limit, positive inside it: dB for dB rows, else a share of the limit."""
    bar = limit(row)
    distance = value - bar if row["min"] is not None else bar - value
    if flag(row):
        return 0.0 if distance >= 0 else -1.0
    if decibels(row):
        return distance
    return distance / abs(bar)


def compare(rows, base, doubled):
    """One entry a row and corner in the limits' order, with the figures of both runs, of one
    run alone (lacking names the other) or of neither."""
    entries = []
    for row in rows:
        for corner in row["corners"]:
            key = (row["name"], corner)
            entry = {"row": row, "corner": corner}
            if key in base and key in doubled:
                entry["values"] = (base[key], doubled[key])
                entry["margins"] = (margin(row, base[key]), margin(row, doubled[key]))
            elif key in base or key in doubled:
                entry["lacking"] = 1 if key in base else 0
                entry["value"] = base.get(key, doubled.get(key))
            entries.append(entry)
    return entries


def one_sided(entries):
    """The one-line reason to fail when a row has a figure in one run alone, or ""."""
    lopsided = [entry for entry in entries if "lacking" in entry]
    if not lopsided:
        return ""
    first = lopsided[0]
    absent = LOADS[first["lacking"]]
    present = LOADS[1 - first["lacking"]]
    more = f", and {len(lopsided) - 1} more rows and corners alike" if len(lopsided) > 1 else ""
    return f"row {first['row']['name']} at {first['corner']} has a figure at {present} and none at {absent}{more}"


# Text

def number(value):
    """Four significant digits, trailing zeros kept, with a true minus sign."""
    text = f"{value:#.4g}".rstrip(".")
    if "e" in text:
        text = f"{value:.3e}"
    return text.replace("-", "−")


def figure_text(row, value, digits=number):
    if flag(row) and float(value).is_integer():
        text = f"{int(value)}"
    else:
        text = digits(value)
    gap = "" if unit(row) in ("", "°") else " "
    return f"{text}{gap}{unit(row)}"


def unit(row):
    return UNITS.get(row["unit"], row["unit"])


def limit_text(row):
    sign = "≥" if row["min"] is not None else "≤"
    if flag(row) and not row["unit"]:
        sign = "="
    plain = figure_text(row, limit(row), lambda value: f"{value:g}".replace("-", "−"))
    return f"{sign} {plain}" + " (stretch)" * row["stretch"]


def margin_text(row, value):
    if flag(row):
        return "met" if value >= 0 else "missed"
    if decibels(row):
        return f"{value:.1f} dB".replace("-", "−")
    return f"{100 * value:.1f} %".replace("-", "−")


def change_text(row, margins):
    base, doubled = margins
    if flag(row):
        return "none" if (base >= 0) == (doubled >= 0) else "met, then missed" if base >= 0 else "missed, then met"
    if decibels(row):
        return f"{signed(doubled - base)} dB"
    return f"{signed(100 * (doubled - base))} points"


def signed(value):
    value = round(value, 1)
    if value == 0:
        return "0.0"
    return ("+" if value > 0 else "−") + f"{abs(value):.1f}"


def status_text(row, margins):
    base, doubled = margins
    if doubled >= 0:
        return "met"
    word = "missed" if base < 0 else "missed at 0.30 fF only"
    return word + " (stretch row, gates nothing)" * row["stretch"]


def table(entries):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row (figure)", "     - Limit", "     - Corner",
             "     - At 0.15 fF", "     - At 0.30 fF",
             "     - Margin at 0.15 fF", "     - Margin at 0.30 fF",
             "     - Change of margin", "     - At 0.30 fF, the row is"]
    for entry in entries:
        if "values" not in entry:
            continue
        row = entry["row"]
        cells = [f"{row['name']} ({row['figure']})", limit_text(row), entry["corner"],
                 *(figure_text(row, value) for value in entry["values"]),
                 *(margin_text(row, value) for value in entry["margins"]),
                 change_text(row, entry["margins"]), status_text(row, entry["margins"])]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def scope(report):
    """How much of sign-off a run ran, from the checks its report leaves out."""
    return "with --only spec" if report["not_run"] else "whole"


def spoken(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def document(entries, commits, reports):
    missed = [entry for entry in entries if "values" in entry and entry["margins"][1] < 0]
    lopsided = [entry for entry in entries if "lacking" in entry]
    empty = [entry for entry in entries if "values" not in entry and "lacking" not in entry]
    lines = [f".. Generated by benches/wires.py (make wires) from the spec rows of the run of commit "
             f"{commits[0]} at 0.15 fF and the run of commit {commits[1]} at 0.30 fF; do not edit.",
             "",
             "Every net of hurtleclk carries a wire load of cwire · cscale, with cwire = 0.15 fF. "
             "Nothing analog is drawn on ASAP7, so the spec rows are run a second time with cwire "
             "doubled to 0.30 fF, which stands in for layout. Both runs are "
             "``signoff run signoff/hurtleclk.toml`` on the schematic, "
             + (f"both at commit {commits[0]}" if commits[0] == commits[1] else
                f"the first at commit {commits[0]} and the second at commit {commits[1]}")
             + f", the first {scope(reports[0])}, the second {scope(reports[1])} and with "
             "HURTLECLK_CWIRE=0.30f. "
             f"Their verdicts were {reports[0]['verdict']} and {reports[1]['verdict']}.", "",
             "Margins", "~~~~~~~", "",
             "The margin is the distance to the limit as a share of the limit, or in dB for a row "
             "in dB, and it is negative outside the limit. The change is the margin at 0.30 fF less "
             "the margin at 0.15 fF, in percentage points or dB. A flag or a count is given as met "
             "or missed.", ""]
    lines += table(entries)
    lines += ["", "Rows missed at 0.30 fF", "~~~~~~~~~~~~~~~~~~~~~~", ""]
    if missed:
        lines += [f"* {entry['row']['name']} at {entry['corner']}: "
                  f"{figure_text(entry['row'], entry['values'][1])} against {limit_text(entry['row'])}"
                  for entry in missed]
    else:
        lines.append("Every row with a figure in both runs is met at 0.30 fF.")
    if lopsided:
        lines += ["", "Rows with a figure in one run only", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
                  "These rows are left out of the table above, and the table is incomplete until "
                  "they have a figure in both runs. Each gives the figure that one run has and the "
                  "reason that the other run's report gives for its want of one.", ""]
        lines += [f"* {entry['row']['name']} at {entry['corner']}: "
                  f"{figure_text(entry['row'], entry['value'])} at {LOADS[1 - entry['lacking']]}, "
                  f"none at {LOADS[entry['lacking']]}: {reason(reports[entry['lacking']], entry['row']['name'])}"
                  for entry in lopsided]
    lines += ["", "Rows with no figure", "~~~~~~~~~~~~~~~~~~~", ""]
    if empty:
        lines.append("These rows have a figure in neither run, for the reason that the run at 0.15 fF gives.")
        lines.append("")
        corners = {}
        for entry in empty:
            corners.setdefault(entry["row"]["name"], (entry["row"], []))[1].append(entry["corner"])
        lines += [f"* {row['name']} ({row['figure']}) at {spoken(names)}: {reason(reports[0], row['name'])}"
                  for row, names in corners.values()]
    else:
        lines.append("Every row has a figure in at least one run.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the spec rows at 0.15 fF and 0.30 fF of wire load")
    parser.add_argument("base", help="folder with values.csv, report.json and commit of the run at 0.15 fF")
    parser.add_argument("doubled", help="the same of the run at 0.30 fF")
    parser.add_argument("output", help="the document to write")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    try:
        rows, _ = read_limits(args.limits)
        folders = (args.base, args.doubled)
        commits = [read_commit(folder) for folder in folders]
        reports = [read_report(folder) for folder in folders]
        same_circuits(reports)
        every_row_reported(rows, reports, folders)
        base, doubled = (read_values(folder, rows) for folder in folders)
        entries = compare(rows, base, doubled)
        text = document(entries, commits, reports)
    except WiresError as error:
        print(f"wires.py: {error}", file=sys.stderr)
        return 1

    # A row with a figure in one run alone still fails the run, after the document lists it,
    # so that the rest of the table can be read while that bench is mended.
    Path(args.output).write_text(text)
    failure = one_sided(entries)
    if failure:
        print(f"wires.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
