"""Threshold mismatch drawn into copies of subcircuits, for the benches that run seeds."""

import copy
import math
import random
import re
import zlib

import spice

# Threshold sigma of one device, 30 mV * sqrt(20 nm / (L * fins))
SIGMA_VT_REFERENCE = 0.030
SIGMA_AREA_REFERENCE = 20e-9
DEFAULT_LENGTH = 21e-9

# In the kit's BSIM-CMG a positive delvtrand lowers |Vth| of either type (nmos_lvt
# nfin=4 at tt read 290 mV at 0 and 260 mV at +30 mV, pmos_lvt -260 and -230 mV),
# so a drawn threshold offset enters as its negative.
DELVTRAND_PER_VT = -1.0

# Seeds run in CI; the make targets add the rest
SEEDS = ("mc1", "mc2")
EXTRA_SEEDS = ("mc3", "mc4", "mc5")

DEVICE = re.compile(r"^(N\S*)\s")
SIZE = re.compile(r"\b(nfin|nf|m|l)\s*=\s*([0-9.eE+-]+[a-zA-Z]*)")


def sigma_vt(length, fins):
    """Threshold sigma of one device of the given channel length (m) and fin count."""
    if not (length > 0 and fins > 0):
        raise ValueError(f"device of length {length!r} and {fins!r} fins")
    return SIGMA_VT_REFERENCE * math.sqrt(SIGMA_AREA_REFERENCE / (length * fins))


def seed_number(seed):
    """A named seed as the integer the draw starts from; an integer is taken as it is."""
    if isinstance(seed, bool):
        raise ValueError(f"seed {seed!r}")
    if isinstance(seed, int):
        return seed
    if not (isinstance(seed, str) and seed):
        raise ValueError(f"seed {seed!r} is not a name or an integer")
    return zlib.crc32(seed.encode())


def subcircuit_text(netlist_text, name):
    """The .subckt NAME ... .ends block of a netlist."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    match = pattern.search(netlist_text)
    if not match:
        raise ValueError(f"subcircuit {name!r} not found")
    return match.group(0)


def with_mismatch(subcircuit, seed, name=None):
    """The subcircuit text with a drawn threshold offset on every device, renamed if asked.

    Fins are nfin * nf * m and the length defaults to the model's 21 nm. Devices are
    drawn in the order they are written, so one seed gives one set of offsets.
    """
    lines = subcircuit.splitlines()
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise ValueError("text does not begin with .subckt")
    draw = random.Random(seed_number(seed))
    out = []
    devices = 0
    for line in lines:
        if DEVICE.match(line):
            if "delvtrand" in line.lower():
                raise ValueError(f"device already has a delvtrand: {line!r}")
            # the draw goes ahead of an end-of-line comment, which ngspice drops
            body, comment = re.match(r"^(.*?)(\s+[$;].*)?$", line).groups()
            sizes = {key: spice.spice_number(value) for key, value in SIZE.findall(body)}
            if "nfin" not in sizes:
                raise ValueError(f"device without nfin: {line!r}")
            fins = sizes["nfin"] * sizes.get("nf", 1) * sizes.get("m", 1)
            offset = draw.gauss(0.0, sigma_vt(sizes.get("l", DEFAULT_LENGTH), fins))
            line = f"{body} delvtrand={DELVTRAND_PER_VT * offset:.4e}{comment or ''}"
            devices += 1
        out.append(line)
    if devices == 0:
        raise ValueError("no devices found in the subcircuit")
    if name:
        header = out[0].split()
        out[0] = " ".join([header[0], name] + header[2:])
        if out[-1].lower().startswith(".ends"):
            out[-1] = ".ends"
    return "\n".join(out) + "\n"


# Seeded copies of the cells

def seeded_cells(text, seed, names):
    """The cells with the thresholds of each subcircuit in names drawn for one seed.

    The drawn copies keep their names, so the blocks' measurement decks run on them
    unchanged.
    """
    for name in names:
        found = len(re.findall(rf"^\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE))
        if found != 1:
            raise ValueError(f"the cells define subcircuit {name} {found} times, not once")
        block = subcircuit_text(text, name)
        text = text.replace(block, with_mismatch(block, seed).rstrip("\n"))
    return text


def seeded_context(ctx, seed, cells, prefix):
    """A copy of ctx whose cells are the text cells, with runs in the folder PREFIX_SEED
    of their own and their CPU counted in ctx under the seed's name."""
    folder = ctx.folder / f"{prefix}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    seeded = copy.copy(ctx)
    seeded.netlist = netlist
    seeded.folder = folder
    seeded.count = lambda name, simulated_ns, cpu: ctx.count(f"{seed}/{name}", simulated_ns, cpu)
    return seeded
