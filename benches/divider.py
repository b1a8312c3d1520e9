"""Divider bench: the ILFD's locking range at both ends of each band's control span, trimmed and with mismatch."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mismatch
import spice
from ilfd_range import DividerError, count, locking_range, ring_points, trim_case
from ring import ANCHOR_BANDS, operating_guess, operating_points, tuning

sys.path.insert(0, str(spice.ROOT))
from model.pll import REFERENCE_HZ  # noqa: E402

# Band search
BAND_BITS = 5
TOP_REACH, BOTTOM_REACH = 53, 111
LOWEST_CHANNEL_HZ, HIGHEST_CHANNEL_HZ = 4.0e9, 7.0e9

CI_BANDS = (0, 31)
PROBE_BAND = 16


# Span ends
# A band is used over the pump's whole control range, vlo to vhi (0.15 V in from either
# rail, as in the oscillator bench). The search leaves vctrl near vdd/2, but the loop
# then follows temperature and supply on the band it has, and the logic searches again
# only once lock is lost, so the ILFD must hold lock wherever the pump can put vctrl.
SPAN_ENDS = ("vlo", "vhi")


# The logic's band search

def band_search(count_at, target, reach=None):
    """The sequencer's band search and neighbour window: the band it keeps.

    count_at(band) is the locked count of a band; a bit is cleared when it exceeds the
    target. Band 31 short of the target or band 0 over it by more than its reach, in
    1/256 of the target as the sequencer's TOP_REACH and BOTTOM_REACH, raises.
    """
    code = 1 << (BAND_BITS - 1)
    for step in range(BAND_BITS - 1, -1, -1):
        tested, tested_count = code, count_at(code)
        result = code & ~(1 << step) if tested_count > target else code
        if step:
            code = result | (1 << (step - 1))
    low = 30 if result == 31 else result
    neighbour = low + 1 if tested == low else low
    neighbour_count = count_at(neighbour)
    if abs(neighbour_count - target) < abs(tested_count - target):
        kept, kept_count = neighbour, neighbour_count
    else:
        kept, kept_count = tested, tested_count
    top, bottom = ((target * TOP_REACH) >> 8, (target * BOTTOM_REACH) >> 8) if reach is None else (reach, reach)
    if (kept == 31 and target - kept_count > top) or (kept == 0 and kept_count - target > bottom):
        raise DividerError(f"band search ends on band {kept}, {kept_count} against {target}")
    return kept


def channel_target(frequency):
    """The band search's target count, 8N, of a channel at frequency."""
    return round(8 * frequency / REFERENCE_HZ)


def tuning_curve(periods, bands=32):
    """Oscillator period at vmid of every band, quadratic in the code through three probes."""
    codes = sorted(periods)
    if len(codes) != 3:
        raise ValueError(f"need three probe bands, got {codes}")
    coefficients = np.polyfit(codes, [periods[code] for code in codes], 2)
    curve = np.polyval(coefficients, np.arange(bands))
    if np.any(np.diff(curve) >= 0) or np.any(curve <= 0):
        raise ValueError("the probe periods do not fall with the band code")
    return {band: float(curve[band]) for band in range(bands)}


def channel_bands(periods):
    """Bands the search keeps for the lowest and highest channel, from vmid periods."""
    curve = tuning_curve(periods)

    def locked_count(band):
        return count(0.5 / curve[band])

    return [band_search(locked_count, channel_target(frequency))
            for frequency in (LOWEST_CHANNEL_HZ, HIGHEST_CHANNEL_HZ)]


# Margins

def margin_pct(frequency, lower, upper):
    """(margin at the lower edge, at the upper edge) in % of the range's width.

    Negative outside the range."""
    if not (math.isfinite(lower) and math.isfinite(upper) and upper > lower):
        raise ValueError(f"bad locking range {lower!r} to {upper!r}")
    width = upper - lower
    return 100 * (frequency - lower) / width, 100 * (upper - frequency) / width


def least_margin(entries):
    """The entry of least margin from {key: margin}; a tie keeps the first key in order."""
    if not entries:
        raise ValueError("no margins")
    for key, value in entries.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"margin of {key} is {value!r}")
    key = min(entries, key=lambda name: entries[name])
    return key, entries[key]


# Mismatched copies of the divider

def _header(subcircuit):
    """The .subckt line with its continuation lines."""
    lines = subcircuit.splitlines()
    block = [lines[0]]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        block.append(line)
    return "\n".join(block)


def mismatched_ilfd(seed, parent_text, cell_text):
    """(subcircuit text, name) of the ILFD with its own draw in each stage and in itself.

    Each stage instance gets a renamed copy of ilfd_cell with its tail sizes written in
    (the mismatch law reads fins from the device line), and the parent copy calls them.
    """
    tag = re.sub(r"\W", "_", str(seed))
    parent = mismatch.subcircuit_text(parent_text, "ilfd")
    cell = mismatch.subcircuit_text(cell_text, "ilfd_cell")
    defaults = dict(re.findall(r"\b(tail_nfin|tail_nf)=(\w+)", _header(cell)))
    texts = []
    lines = parent.splitlines()
    index = 0
    stage = 0
    while index < len(lines):
        line = lines[index]
        if re.match(r"^X\w+", line, re.IGNORECASE):
            block = [line]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                block.append(lines[index])
            instance = "\n".join(block)
            if not re.search(r"\bilfd_cell\b", instance):
                raise DividerError(f"unexpected instance in ilfd: {line}")
            sizes = dict(defaults)
            sizes.update(re.findall(r"\b(tail_nfin|tail_nf)=(\w+)", instance))
            body = cell
            for key, value in sizes.items():
                body = body.replace("{" + key + "}", value)
            name = f"ilfd_cell_{tag}_{stage}"
            texts.append(mismatch.with_mismatch(body, f"{seed}/stage{stage}", name))
            instance = re.sub(r"\bilfd_cell\b", name, instance)
            lines[index - len(block) + 1:index + 1] = instance.split("\n")
            stage += 1
        index += 1
    if stage != 3:
        raise DividerError(f"ilfd holds {stage} stages, expected 3")
    name = f"ilfd_{tag}"
    texts.append(mismatch.with_mismatch("\n".join(lines), f"{seed}/parent", name))
    return "".join(texts), name


# Cases

def run_case(ctx, case, rings, library):
    ring = rings[case["band"]]
    trimmed = trim_case(ctx, case, ring, library)
    case["trim"] = trimmed
    case["ratio"] = 2 * trimmed["free"][0] / ring["vmid"]["frequency"]
    case["ends"] = {}
    for point in SPAN_ENDS:
        found = locking_range(ctx, case, point, ring[point], trimmed["trim"], library)
        frequency = ring[point]["frequency"]
        lower_margin, upper_margin = margin_pct(frequency, found["lower"], found["upper"])
        found.update(frequency=frequency, margins={"lower": lower_margin, "upper": upper_margin})
        case["ends"][point] = found
    return case


def measure(ctx, bands=None, seeds=mismatch.SEEDS):
    """Every (band, seed) case: the CI bands unless bands are given."""
    parent_text = (spice.ROOT / "circuits" / "ilfd.sp").read_text()
    cell_text = ctx.netlist.read_text()
    libraries = {seed: dict(zip(("text", "name"), mismatched_ilfd(seed, parent_text, cell_text)))
                 for seed in seeds}
    operating = operating_points(ctx, ANCHOR_BANDS, "divider")

    def guesses(band):
        return operating_guess(operating, band)

    pool = ThreadPoolExecutor(ctx.workers)
    try:
        rings = {}
        first = sorted(set(CI_BANDS) | set(bands or ()))
        jobs = {band: pool.submit(ring_points, ctx, band, guesses) for band in first}
        chosen = None
        if bands is None:
            probe = pool.submit(_probe, ctx, guesses)
            rings.update({band: job.result() for band, job in jobs.items()})
            periods = {band: 1 / rings[band]["vmid"]["frequency"] for band in CI_BANDS}
            periods[PROBE_BAND] = probe.result()
            chosen = channel_bands(periods)
            extra = [band for band in sorted(set(chosen)) if band not in rings]
            jobs = {band: pool.submit(ring_points, ctx, band, guesses) for band in extra}
            bands = sorted(set(CI_BANDS) | set(chosen))
        rings.update({band: job.result() for band, job in jobs.items()})
        cases = [{"band": band, "seed": seed} for band in bands for seed in seeds]
        jobs = [pool.submit(run_case, ctx, case, rings, libraries[case["seed"]]) for case in cases]
        done = []
        failed = []
        for case, job in zip(cases, jobs):
            try:
                done.append(job.result())
            except (DividerError, spice.SimulationError, ValueError) as error:
                case["error"] = str(error)
                failed.append(case)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return {"rings": rings, "cases": done, "failed": failed, "channel_bands": chosen}


def _probe(ctx, guesses):
    """Oscillator period at vmid of the probe band."""
    (_, frequency), = tuning(ctx, PROBE_BAND, [ctx.vdd / 2])
    return 1e-9 / frequency


def figures(result):
    """{(band, end, seed, edge): margin} of every case, and the least."""
    entries = {}
    for case in result["cases"]:
        for point, found in case["ends"].items():
            for edge, value in found["margins"].items():
                entries[(case["band"], point, case["seed"], edge)] = value
    return entries


def report(ctx, result, out=print):
    """The bench's table; returns the least margin and where it is."""
    rings = result["rings"]
    out(f"divider {ctx.name}: oscillator f in GHz at vlo, vmid, vhi; ring ph1 amplitude")
    for band, ring in sorted(rings.items()):
        cells = " ".join(f"{ring[point]['frequency'] / 1e9:7.3f}" for point in ("vlo", "vmid", "vhi"))
        out(f"  band {band:2d}: {cells}   ph1 {ring['vmid']['terms'][0][0]:.3f} V")
    if result["channel_bands"]:
        out(f"  bands of the 4.0 and 7.0 GHz channels from the search: "
            f"{result['channel_bands'][0]} and {result['channel_bands'][1]}")
    out("  band seed  trim  count A  2 f_ilfd / f_vco at vmid (trim 0, inj_en 0)")
    for case in result["cases"]:
        trimmed = case["trim"]
        out(f"  {case['band']:4d} {case['seed']:>4}  {trimmed['trim']:+4d}  {trimmed['count_a']:7d}  "
            f"{case['ratio']:.4f}   (codes tried {', '.join(f'{code:+d}' for code in trimmed['tried'])})")
    out("  band seed end  f_vco GHz  lower edge GHz (bracket)   upper edge GHz (bracket)   "
        "width %  centre/f  free/f  margin lower %  upper %")
    for case in result["cases"]:
        for point, found in case["ends"].items():
            frequency = found["frequency"]
            width = 100 * (found["upper"] - found["lower"]) / frequency
            brackets = []
            for edge in ("lower", "upper"):
                low, high = found[f"{edge}_bracket"]
                outer = "open" if high is None else f"{high / 1e9:.3f}"
                brackets.append(f"{found[edge] / 1e9:6.3f} ({low / 1e9:.3f}, {outer})")
            out(f"  {case['band']:4d} {case['seed']:>4} {point}  {frequency / 1e9:9.3f}  "
                f"{brackets[0]:25s}  {brackets[1]:25s}  {width:7.2f}  "
                f"{(found['upper'] + found['lower']) / 2 / frequency:8.4f}  "
                f"{found['free'] / frequency:6.4f}  "
                f"{found['margins']['lower']:14.1f}  {found['margins']['upper']:7.1f}")
    for case in result["failed"]:
        out(f"  band {case['band']} seed {case['seed']}: failed, {case['error']}")
    entries = figures(result)
    if not entries:
        raise DividerError("no case measured")
    where, least = least_margin(entries)
    band, point, seed, edge = where
    out(f"  least margin {least:.1f} % at band {band}, {point}, seed {seed}, {edge} edge")
    return least, where


# Sweep

NAMED_SEEDS = mismatch.SEEDS + mismatch.EXTRA_SEEDS


def sweep(corner, output, folder, workers=2, seeds=NAMED_SEEDS):
    """Every band and the given seeds at one corner into a text file."""
    ctx = spice.Context.local(corner, Path(folder).resolve())
    ctx.workers = workers
    result = measure(ctx, bands=list(range(32)), seeds=seeds)
    lines = [f"# Generated by benches/divider.py sweep {corner} (make divider-sweep); do not edit.",
             f"# Corner {corner}, schematic, every band, seeds {', '.join(seeds)}."]
    try:
        least, _ = report(ctx, result, out=lines.append)
        lines.append(f"lock_margin_pct {least:.2f}")
    except DividerError as error:
        lines.append(f"no figure: {error}")
    lines.append(f"# simulated {ctx.simulated_ns:.0f} ns, cpu {ctx.cpu_seconds:.0f} s")
    Path(output).write_text("\n".join(lines) + "\n")
    return 1 if result["failed"] else 0


@spice.answered
def main(argv):
    if len(argv) < 6 or argv[1] != "sweep":
        raise spice.InputError("usage: divider.py sweep CORNER OUTPUT FOLDER WORKERS [SEED ...]")
    corner, output, folder, workers = argv[2:6]
    spice.corner(corner)
    if not (workers.isdigit() and int(workers) > 0):
        raise spice.InputError(f"no worker count {workers!r}; give a whole number from 1")
    seeds = tuple(spice.choose("seed", seed, NAMED_SEEDS) for seed in argv[6:]) or NAMED_SEEDS
    spice.pdk_root()
    return sweep(corner, output, folder, int(workers), seeds)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
