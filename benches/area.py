"""Area estimate of the core from circuits/: python3 benches/area.py [OUTPUT], else printed."""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import junctions
import spice

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TOP = "hurtleclk"
MODELS = ("nmos_lvt", "pmos_lvt")

# Kit pitches, ASAP7 design rule manual: FIN.S.1 (27 nm) and GATE.S.1 (54 nm), the drawn
# gate GATE.W.1 (20 nm); junctions.py holds the same numbers for the junction areas.
FIN_PITCH = junctions.FIN_PITCH
GATE_PITCH = junctions.GATE_PITCH
SPACING = junctions.SPACING

# A device is placed as one row of its fingers (nf times m). Its allowance is one gate
# pitch at each end of the row (a dummy gate and the break, ACTIVE.S.2A asks 92 nm
# between actives of different nets) and one fin pitch above and below it (ACTIVE.S.1
# and the 27 nm of ACTIVE.WELL.S.4 and ACTIVE.WELL.EN.1 at a well edge).
END_PITCHES = 2
EDGE_FINS = 2

# The kit draws one gate length, so a longer device would be a stack of gates in series,
# each of the model cards' 21 nm, one gate pitch apart.
STACK_GATE = 21e-9

# MOM capacitor density in fF/um^2: the stated figure and its range
DENSITY = 3.0
DENSITY_RANGE = (1.0, 5.0)

# Passives at their nominal value, wires left out
NOMINAL = {"cscale": 1.0, "rscale": 1.0, "cwire": 0.0}

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumk])?(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^(\w+)=(.+)$")


class AreaError(Exception):
    """A netlist this estimate can't read, answered in one line."""


@dataclass
class Subcircuit:
    name: str
    params: dict
    lines: list = field(default_factory=list)


@dataclass
class Block:
    """What one instance of the top holds."""
    name: str
    cell: str
    devices: int = 0
    fins: float = 0.0
    active_um2: float = 0.0
    placed_um2: float = 0.0
    stacked_um2: float = 0.0
    capacitance_pf: float = 0.0
    resistance_mohm: float = 0.0

    def capacitor_um2(self, density=DENSITY):
        return 1e3 * self.capacitance_pf / density

    def total_um2(self, density=DENSITY):
        return self.placed_um2 + self.capacitor_um2(density)


# Netlists

def logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def split_params(tokens):
    """Positional tokens and the name=value ones; a brace expression keeps its spaces."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    parts = re.findall(r"\S+=\{[^}]*\}|\S+", joined)
    positional, params = [], {}
    for part in parts:
        match = ASSIGNMENT.match(part)
        if match:
            params[match.group(1).lower()] = match.group(2)
        elif params:
            raise AreaError(f"positional {part!r} after a parameter")
        else:
            positional.append(part)
    return positional, params


def read_netlists(texts):
    """{name: Subcircuit} from {source: text}."""
    cells = {}
    for source, text in texts.items():
        current = None
        for number, line in logical_lines(text, source):
            where = f"{source}:{number}"
            keyword = line.split()[0].lower()
            if keyword == ".subckt":
                if current:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                positional, params = split_params(line.split()[1:])
                if not positional:
                    raise AreaError(f"{where}: .subckt without a name")
                current = Subcircuit(positional[0].lower(), params)
                if current.name in cells:
                    raise AreaError(f"{where}: {current.name} defined twice")
            elif keyword == ".ends":
                if not current:
                    raise AreaError(f"{where}: .ends without .subckt")
                cells[current.name] = current
                current = None
            elif keyword.startswith("."):
                raise AreaError(f"{where}: {line.split()[0]} is not read by this estimate")
            elif not current:
                raise AreaError(f"{where}: element outside a subcircuit")
            else:
                current.lines.append((where, line))
        if current:
            raise AreaError(f"{source}: {current.name} has no .ends")
    return cells


def read_circuits(folder=CIRCUITS):
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise AreaError(f"no netlists in {folder}")
    return read_netlists({path.name: path.read_text() for path in paths})


# Values

def evaluate(text, names, where):
    """A SPICE value: a number with its scale, a parameter, or a brace expression."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]

    expression = NUMBER.sub(lambda match: repr(spice.spice_number(match.group(0))), body)
    try:
        value = eval(expression, {"__builtins__": {}, "floor": math.floor}, dict(names))
    except Exception as error:
        raise AreaError(f"{where}: can't evaluate {text!r} ({error})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AreaError(f"{where}: {text!r} is not a number")
    return float(value)


def count(text, names, where, what):
    value = evaluate(text, names, where)
    if value < 1 or value != int(value):
        raise AreaError(f"{where}: {what} = {value:g} is not a whole count")
    return int(value)


# Footprints

def device_area(fins, fingers, length):
    """Active, placed and gate-stack footprints of one device row, in um^2."""
    height = fins * FIN_PITCH
    row = fingers * (length + SPACING)
    active = row * height
    placed = (row + END_PITCHES * GATE_PITCH) * (fins + EDGE_FINS) * FIN_PITCH
    gates = math.ceil(round(length / STACK_GATE, 6))
    stacked = (fingers * gates * GATE_PITCH + END_PITCHES * GATE_PITCH) * (fins + EDGE_FINS) * FIN_PITCH
    return active * 1e12, placed * 1e12, stacked * 1e12


def add_line(block, cells, where, line, names, multiplier):
    """One element, with names holding the parameters of the subcircuit around it."""
    tokens = line.split()
    element = tokens[0]
    kind = element[0].upper()
    if kind in "NM":
        if len(tokens) < 6:
            raise AreaError(f"{where}: device line too short")
        model = tokens[5].lower()
        if model not in MODELS:
            raise AreaError(f"{where}: model {tokens[5]!r} is not {' or '.join(MODELS)}")
        _, params = split_params(tokens[6:])
        if "nfin" not in params:
            raise AreaError(f"{where}: {element} has no nfin")
        fins = count(params["nfin"], names, where, "nfin")
        fingers = count(params.get("nf", "1"), names, where, "nf")
        copies = count(params.get("m", "1"), names, where, "m") * multiplier
        length = evaluate(params.get("l", "21n"), names, where)
        if not 1e-9 < length < 1e-4:
            raise AreaError(f"{where}: l = {length:g} m")
        active, placed, stacked = device_area(fins, fingers * copies, length)
        block.devices += copies
        block.fins += fins * fingers * copies
        block.active_um2 += active
        block.placed_um2 += placed
        block.stacked_um2 += stacked
    elif kind in "CR":
        positional, params = split_params(tokens[1:])
        if len(positional) != 3 or set(params) - {"m"}:
            raise AreaError(f"{where}: {element} is not two nodes and a value")
        if "cwire" in positional[2].lower():
            return
        value = evaluate(positional[2], names, where)
        if value <= 0:
            raise AreaError(f"{where}: {element} = {value:g}")
        copies = count(params.get("m", "1"), names, where, "m") * multiplier
        if kind == "C":
            block.capacitance_pf += value * copies * 1e12
        else:
            block.resistance_mohm += value * copies * 1e-6
    elif kind == "X":
        positional, params = split_params(tokens[1:])
        if len(positional) < 2:
            raise AreaError(f"{where}: {element} names no subcircuit")
        child = positional[-1].lower()
        if child not in cells:
            raise AreaError(f"{where}: no subcircuit {child}")
        inner = dict(NOMINAL)
        inner.update({key: evaluate(value, NOMINAL, where) for key, value in cells[child].params.items()})
        copies = count(params.pop("m", "1"), names, where, "m")
        inner.update({key: evaluate(value, names, where) for key, value in params.items()})
        for child_where, child_line in cells[child].lines:
            add_line(block, cells, child_where, child_line, inner, multiplier * copies)
    else:
        raise AreaError(f"{where}: element {element} is not counted by this estimate")


def estimate(cells, top=TOP):
    """One Block for each instance of the top, in the top's order."""
    if top not in cells:
        raise AreaError(f"no subcircuit {top}")
    blocks = []
    loose = Block(f"{top}, own elements", "")
    for where, line in cells[top].lines:
        tokens = line.split()
        if tokens[0][0].upper() != "X":
            add_line(loose, cells, where, line, dict(NOMINAL), 1)
            continue
        positional, _ = split_params(tokens[1:])
        block = Block(tokens[0][1:], positional[-1].lower() if positional else "")
        add_line(block, cells, where, line, dict(NOMINAL), 1)
        blocks.append(block)
    if loose.devices or loose.capacitance_pf or loose.resistance_mohm:
        blocks.append(loose)
    if not blocks:
        raise AreaError(f"{top} holds nothing")
    return blocks


def largest(blocks, key):
    """The block with the most of key, and its share of the whole."""
    total = sum(key(block) for block in blocks)
    if total <= 0:
        raise AreaError("nothing to share out")
    block = max(blocks, key=key)
    return block, key(block) / total


# Table

NAMES = {"bias": "bias", "replica": "replica bias", "vco": "oscillator", "clkout": "output buffer",
         "ilfd": "ILFD", "ilfd_buffer": "ILFD buffer", "pdiv": "TSPC divider and count tap",
         "pfd": "detector", "cp": "charge pump and its buffer", "lf": "filter and its preset switch",
         "window": "lock window"}

COLUMNS = [("Block", None), ("Devices", "{:d}"), ("Fins", "{:.0f}"), ("Active (µm²)", "{:.1f}"),
           ("With allowance (µm²)", "{:.1f}"), ("As gate stacks (µm²)", "{:.1f}"),
           ("Capacitance (pF)", "{:.2f}"), (f"MOM at {DENSITY:g} fF/µm² (µm²)", "{:.0f}"),
           ("Resistance (MΩ)", "{:.2f}")]


def label(block, start=False):
    text = f"{NAMES.get(block.name, block.name)} ({block.name})" if block.cell else block.name
    return text[0].upper() + text[1:] if start else text


def summed(blocks):
    total = Block("Total", "")
    for block in blocks:
        for name in ("devices", "fins", "active_um2", "placed_um2", "stacked_um2",
                     "capacitance_pf", "resistance_mohm"):
            setattr(total, name, getattr(total, name) + getattr(block, name))
    return total


def table(blocks):
    lines = [".. Generated by benches/area.py from the netlists in circuits/; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += [("   * - " if index == 0 else "     - ") + heading for index, (heading, _) in enumerate(COLUMNS)]
    ordered = sorted(blocks, key=lambda block: -block.total_um2())
    total = summed(blocks)
    for block in ordered + [total]:
        values = [block.devices, block.fins, block.active_um2, block.placed_um2, block.stacked_um2,
                  block.capacitance_pf, block.capacitor_um2(), block.resistance_mohm]
        lines.append(f"   * - {label(block, start=True)}")
        lines += [f"     - {form.format(value)}" for (_, form), value in zip(COLUMNS[1:], values)]
    low, high = DENSITY_RANGE
    devices, device_share = largest(blocks, lambda block: block.placed_um2)
    capacitors, capacitor_share = largest(blocks, lambda block: block.capacitance_pf)
    lines += ["",
              f"The capacitors, {total.capacitance_pf:.1f} pF, take {total.capacitor_um2() * 1e-6:.3f} mm² "
              f"at {DENSITY:g} fF/µm², {total.capacitor_um2(low) * 1e-6:.3f} mm² at {low:g} and "
              f"{total.capacitor_um2(high) * 1e-6:.3f} mm² at {high:g} fF/µm². "
              f"The devices take {total.placed_um2:.0f} µm² with their allowance, or "
              f"{total.stacked_um2:.0f} µm² as gate stacks, so the core comes to about "
              f"{total.total_um2() * 1e-6:.3f} mm² before routing. "
              f"The {label(capacitors)} holds "
              f"{100 * capacitor_share:.0f} % of the capacitance, and the "
              f"{label(devices)} {100 * device_share:.0f} % "
              f"of the device area with allowance.", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) > 2:
        print("usage: area.py [OUTPUT]", file=sys.stderr)
        return 2
    try:
        text = table(estimate(read_circuits()))
    except AreaError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    if len(argv) == 2:
        Path(argv[1]).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
