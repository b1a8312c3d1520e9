"""Junction areas and perimeters of every device in circuits/, from its fins and fingers.

python3 benches/junctions.py writes them into the circuit files; --check exits 1 when a
file differs from the rule.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARK = "* Junction areas and perimeters written by benches/junctions.py"

# Layout dimensions of the kit: fin pitch from the model cards (fpitch), gate pitch from
# the standard-cell site width, and the drawn gate length, so that a diffusion region
# between two gates is 34 nm long.
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
GATE_LENGTH = 20e-9
SPACING = GATE_PITCH - GATE_LENGTH

DEVICE = re.compile(r"^N\S*\s", re.IGNORECASE)
SIZE = re.compile(r"\b(nfin|nf)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
JUNCTION = re.compile(r"\s+(aseo|adeo|pseo|pdeo)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


def regions(fingers):
    """Drain and source diffusion regions of a device of nf fingers.

    The drain takes the inner regions, so an even nf puts both ends on the source.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"finger count {fingers!r}")
    return (fingers + 1) // 2, fingers // 2 + 1


def geometry(fins, fingers):
    """aseo, adeo, pseo, pdeo of one device, totals over its fingers (m^2 and m).

    Each region is nfin fin pitches wide and one gate spacing long, and its perimeter is
    the whole outline; the model takes off the gate edges itself (fpitch * nfin * nf).
    """
    if isinstance(fins, bool) or not isinstance(fins, int) or fins < 1:
        raise ValueError(f"fin count {fins!r}")
    drain, source = regions(fingers)
    width = fins * FIN_PITCH
    area = width * SPACING
    perimeter = 2 * (width + SPACING)
    return {"aseo": source * area, "adeo": drain * area,
            "pseo": source * perimeter, "pdeo": drain * perimeter}


def _expression(fins, fingers):
    """The same rule written for sizes that are subcircuit parameters."""
    width = f"({fins})*{FIN_PITCH:.4g}"
    drain = f"floor(({fingers}+1)/2)"
    source = f"(floor(({fingers})/2)+1)"
    area = f"{width}*{SPACING:.4g}"
    perimeter = f"2*({width}+{SPACING:.4g})"
    return {"aseo": f"{{{source}*{area}}}", "adeo": f"{{{drain}*{area}}}",
            "pseo": f"{{{source}*{perimeter}}}", "pdeo": f"{{{drain}*{perimeter}}}"}


def annotate(line):
    """A device line with its four junction values, replacing any it had."""
    if not DEVICE.match(line):
        return line
    body, comment = re.match(r"^(.*?)(\s+\$.*)?$", line).groups()
    body = JUNCTION.sub("", body)
    sizes = {key.lower(): value for key, value in SIZE.findall(body)}
    if "nfin" not in sizes:
        raise ValueError(f"device without nfin: {line!r}")
    fins, fingers = sizes["nfin"], sizes.get("nf", "1")
    if fins.startswith("{") or fingers.startswith("{"):
        values = _expression(fins.strip("{}"), fingers.strip("{}"))
    else:
        try:
            values = {key: f"{value:.4g}" for key, value in geometry(int(fins), int(fingers)).items()}
        except ValueError as error:
            raise ValueError(f"{error} in {line!r}") from None
    return body + "".join(f" {key}={value}" for key, value in values.items()) + (comment or "")


def annotated(text):
    """The file's text with every device annotated and the mark after its title line."""
    lines = [annotate(line) for line in text.splitlines()]
    if any(DEVICE.match(line) for line in lines) and MARK not in lines:
        lines.insert(1, MARK)
    return "\n".join(lines) + "\n"


def main(argv):
    check = argv[1:] == ["--check"]
    if argv[1:] and not check:
        print("usage: junctions.py [--check]", file=sys.stderr)
        return 2
    differ = []
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        text = path.read_text()
        new = annotated(text)
        if new != text:
            differ.append(path.name)
            if not check:
                path.write_text(new)
    if check and differ:
        print("junction values differ from the rule in " + ", ".join(differ), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
