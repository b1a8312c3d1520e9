"""Pieces the block decks share: control levels, number format, wire loads and the column reader."""

import math
import re
from pathlib import Path

import numpy as np

# Control range
CONTROL_MARGIN = 0.15

# icp code of the block measurements
ICP = 2

# Small-signal sweeps
POINTS_PER_DECADE = 20

# The divider's clock input, as the cml2cmos deck measures it at tt
DIVIDER_CLOCK = "3.6f"

# A time point or an operating point that Newton cannot solve
NUMERICAL_ABORT = re.compile(r"timestep too small|could not be simulated", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def control_points(vdd):
    """vlo, vmid, vhi of the pump's control range."""
    if not (math.isfinite(vdd) and vdd > 2 * CONTROL_MARGIN):
        raise ValueError(f"supply {vdd!r} leaves no control range")
    return [CONTROL_MARGIN, vdd / 2, vdd - CONTROL_MARGIN]


def code_levels(icp, vdd):
    """Levels of icp0 and icp1 for a code 0 to 3."""
    if isinstance(icp, bool) or icp not in (0, 1, 2, 3):
        raise ValueError(f"icp code {icp!r} is not 0, 1, 2 or 3")
    return (vdd * (icp & 1), vdd * (icp >> 1))


def number(value):
    return f"{value:.6g}"


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]


def code_bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def bias_lines():
    """Bias block as at the top level, its two other outputs into their loads."""
    return ["Xbias en icp_ref iamp_cp iamp_rep vdd_load 0 bias",
            "Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n",
            "Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n"]


# Column reader

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays.

    The header must name the scale and then exactly `names`; every row must hold one
    finite number a column.
    """
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError(f"{path}: no data")
    header = lines[0].split()
    if header[1:] != list(names) or header[0] not in ("time", "frequency"):
        raise BlockError(f"{path}: columns {header}, expected a scale and {list(names)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        cells = line.split()
        if len(cells) != len(header):
            raise BlockError(f"{path}:{line_number}: {len(cells)} columns, expected {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError as error:
            raise BlockError(f"{path}:{line_number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: the scale does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}
