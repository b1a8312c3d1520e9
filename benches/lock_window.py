"""Lock window: its lag and lead edges and its delay, on the detector and pump of the detector deck."""

import math
import sys

import numpy as np

import spice
from decks import NUMERICAL_ABORT, BlockError, number, read_columns, wire_loads
from detector import DETECTOR_LINE, detector_lines
from mismatch import seeded_cells, seeded_context

sys.path.insert(0, str(spice.ROOT))
from model.measure import edges  # noqa: E402

# The window's edges are found by bisection on the detector and pump of the detector deck
# with the window on up and dn. Every event runs alone from the operating point, because the
# chain's delay depends on how long it has rested. On a chain of seven HB2xp67 at ss_hot it
# was 158.0 ps for an edge after the operating point, 155.6 ps with edges 1 ns apart and
# 151.5 ps with 0.3 ns from one event's last edge to the next one's first. A rested chain is
# the nearest to the loop's 4 ns cycle.
WINDOW_WIDEST = 64e-12
WINDOW_RESOLUTION = 1e-12
WINDOW_RELEASE = 15e-12
WINDOW_FIRST = 60e-12
WINDOW_HIGH = 0.15e-9

# outputs read after they settle, by 0.32 ns at ss_hot
WINDOW_READ = 0.34e-9
WINDOW_STOP = 0.36e-9
WINDOW_WAVES = ["up_v", "down_v", "sample_v", "win_up_v", "win_down_v"]

# At tt a 2 ps step put the lag edge in the same 1 ps bracket as a 1 ps step (a train of
# events on the seven-stage chain), for 60 % of the CPU; at 3 ps it moved by 1 ps.
WINDOW_STEP = 2e-12

# outputs within this share of a rail at the read
WINDOW_SETTLED = 0.1

# cells a seed is drawn on: the detector and the window itself
WINDOW_CELLS = ("pfd", "lock_window")


def window_events(offset):
    """Rising edges of the reference and fdiv for one offset (fdiv minus reference, s, at most
    WINDOW_WIDEST either way), the event's (earliest edge, read time) and the stop time."""
    if not (math.isfinite(offset) and abs(offset) <= WINDOW_WIDEST):
        raise ValueError(f"offset {offset!r} s")
    ref = WINDOW_FIRST - min(0.0, offset)
    return [ref], [ref + offset], (WINDOW_FIRST, WINDOW_READ), WINDOW_STOP


WINDOW_SOURCED = ("vdd", "ref_source", "fdiv_source", "en_source", "icp0", "icp1", "vctrl")


def window_rest(vdd):
    """Node voltages {node: V} of the lock window with up and dn low and each flop holding 0.

    The chain's stack nodes are left out, so that the chain starts rested. In the flops a
    stack node that both its devices leave floating is given the rail that last drove it.
    """
    rest = {"either_b": vdd, "either_s": vdd, "either": 0.0, "delay7_b": vdd, "sample": 0.0}
    for stage in range(1, 7):
        rest.update({f"delay{stage}_b": vdd, f"delay{stage}": 0.0})
    for side in ("up", "dn"):
        rest.update({f"{side}_{node}": value for node, value in (
            ("clkn", vdd), ("clkb", 0.0), ("in_s", vdd), ("in_sp", vdd), ("master", vdd),
            ("master_b", 0.0), ("mkeep_s", 0.0), ("mkeep_sp", vdd), ("slave", 0.0),
            ("slave_b", vdd), ("skeep_s", 0.0), ("skeep_sp", 0.0), ("qn", vdd))})
    return rest


def _node_lines(keyword, values):
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return [("+ " if index else f"{keyword} ") + " ".join(items[index:index + 8])
            for index in range(0, len(items), 8)]


def window_deck(ctx, ref, fdiv, stop, guess=None):
    """Detector, pump and lock window, the detector released while both inputs are low.

    Without a stop time the deck prints its operating point, every node voltage; guess
    {node: V}, such a print, starts each later run's operating point. The window starts at
    rest, each flop holding 0.
    """
    period = 2 * WINDOW_HIGH
    release = WINDOW_RELEASE
    lines = detector_lines(ctx, "model lock window", ref, fdiv, period, release)
    lines.insert(lines.index(DETECTOR_LINE) + 1, "Xwindow up dn win_up win_dn vdd 0 lock_window")
    lines += wire_loads(["ref", "fdiv", "up", "upb", "dn", "dnb", "icp_ref", "iamp_cp", "iamp_rep",
                     "vbuf", "win_up", "win_dn"])
    # At ff_cold Newton found no operating point with the window free, with 1 Gohm or 1 Tohm
    # shunts, even from a printed operating point, and each failed attempt took 36 s. The
    # window held at its rest state by .ic serves at every corner.
    held = {f"xwindow.{node}": value for node, value in window_rest(ctx.vdd).items()}
    lines += [""] + _node_lines(".ic", held)
    if guess:
        lines += _node_lines(".nodeset", {node: value for node, value in guess.items()
                                          if node not in WINDOW_SOURCED and node not in held})
    lines += [".option method=trap rshunt=1e12", ".control"]
    if stop is None:
        lines += ["op", "print all"]
    else:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"tran {number(WINDOW_STEP / 4)} {stop:.6e} 0 {number(WINDOW_STEP)}",
                  "let up_v = v(up)", "let down_v = v(dn)", "let sample_v = v(xwindow.sample)",
                  "let win_up_v = v(win_up)", "let win_down_v = v(win_dn)",
                  "wrdata window.txt " + " ".join(WINDOW_WAVES)]
    return "\n".join(lines + [".endc", ".end", ""])


def _level(value, vdd, name):
    if value < WINDOW_SETTLED * vdd:
        return 0
    if value > (1 - WINDOW_SETTLED) * vdd:
        return 1
    raise BlockError(f"{name} at {value:.3f} V has not settled")


def window_samples(columns, events, vdd):
    """(win_up, win_dn, delay) of each event [(earliest edge, read time)] from the deck's waves.

    The flops' clock must rise exactly once between an event's earliest edge and its read
    time, after the detector's first edge, and both outputs must lie within WINDOW_SETTLED of
    a rail at the read time. At ss_hot the clock of the event before may still be high as an
    event starts. The delay runs from the
    first rising edge of up or dn to the clock's rising edge.
    """
    missing = [name for name in ["time"] + WINDOW_WAVES if name not in columns]
    if missing:
        raise BlockError(f"no {', '.join(missing)} in the window's waves")
    time = np.asarray(columns["time"], dtype=float)
    threshold = vdd / 2
    clock = edges(time, columns["sample_v"], threshold)
    detector = np.sort(np.concatenate([edges(time, columns["up_v"], threshold),
                                       edges(time, columns["down_v"], threshold)]))
    found = []
    for index, (start, read) in enumerate(events):
        if not (time[0] <= start < read <= time[-1]):
            raise BlockError(f"event {index}: {start:.4e} to {read:.4e} s lies outside the run")
        clocked = clock[(clock > start) & (clock < read)]
        first = detector[(detector > start) & (detector < read)]
        if clocked.size != 1 or first.size == 0:
            raise BlockError(f"event {index}: {clocked.size} clock edges and {first.size} "
                             f"detector edges, expected one clock edge after the detector's")
        delay = float(clocked[0] - first[0])
        if delay <= 0:
            raise BlockError(f"event {index}: the flops were clocked before the detector's edge")
        levels = [_level(float(np.interp(read, time, columns[name])), vdd, f"event {index}: {name}")
                  for name in ("win_up_v", "win_down_v")]
        found.append((levels[0], levels[1], delay))
    return found


def window_edges(probe, widest=WINDOW_WIDEST, resolution=WINDOW_RESOLUTION):
    """W_up and W_down by bisection, with probe(offsets) giving (win_up, win_dn, delay) for
    each offset (fdiv minus reference, s), one run each.

    Edges together must leave both outputs clear, and a lead and a lag of widest must set
    theirs; each later step tries a lead and a lag at the middle of their brackets.
    """
    def run(offsets):
        samples = probe(offsets)
        if len(samples) != len(offsets):
            raise BlockError(f"{len(samples)} samples for {len(offsets)} offsets")
        return samples

    first = run([0.0, -widest, widest])
    if first[0][0] or first[0][1]:
        raise BlockError(f"win_up {first[0][0]}, win_dn {first[0][1]} with edges together")
    if not first[1][1]:
        raise BlockError(f"a lead of {widest * 1e12:.1f} ps leaves win_dn clear; the window is "
                         f"not bracketed")
    if not first[2][0]:
        raise BlockError(f"a lag of {widest * 1e12:.1f} ps leaves win_up clear; the window is "
                         f"not bracketed")
    brackets = {"up": [0.0, widest], "down": [0.0, widest]}
    while max(high - low for low, high in brackets.values()) > resolution * (1 + 1e-9):
        middles = {side: sum(bracket) / 2 for side, bracket in brackets.items()}
        samples = run([-middles["down"], middles["up"]])
        for side, sample, bit in (("down", samples[0], 1), ("up", samples[1], 0)):
            brackets[side][1 if sample[bit] else 0] = middles[side]
    return {"up": sum(brackets["up"]) / 2, "down": sum(brackets["down"]) / 2,
            "up_bracket": tuple(brackets["up"]), "down_bracket": tuple(brackets["down"]),
            "delay": first[0][2]}


def window_name(offset):
    """Run name of one event, from its offset in ps (lead or lag, to 0.001 ps)."""
    picoseconds = round(offset * 1e12, 3)
    if picoseconds == 0:
        return "model_lock_window_together"
    side = "lag" if picoseconds > 0 else "lead"
    return f"model_lock_window_{side}_{abs(picoseconds):g}".replace(".", "p")


def window_operating_point(ctx, name="model_lock_window_op", cells=None):
    """Every node voltage of the window deck at rest, run in ctx; cells, a context, gives the
    deck's cells in place of ctx's own."""
    guess = ctx.run(window_deck(cells or ctx, [], [], None), name)
    if "xwindow.sample" not in guess or "up" not in guess:
        raise BlockError(f"{name} printed no window or detector node")
    return guess


def measure_window(ctx, guess=None, operating="model_lock_window_op"):
    """The lock window's lag (up) and lead (down) edges and its delay, schematic.

    guess, node voltages {node: V} from the run named operating, starts each run's operating
    point; without it that run comes first.
    """
    # The operating point is the same for every run and costs as much as one run's transient
    # (2 s at tt, 4 s at ff_cold), so it is found once and starts the others.
    if guess is None:
        guess = window_operating_point(ctx, operating)
    names = []

    def probe(offsets):
        jobs = []
        for offset in offsets:
            ref, fdiv, event, stop = window_events(offset)
            jobs.append((window_deck(ctx, ref, fdiv, stop, guess), window_name(offset), stop * 1e9, [event]))
        ctx.run_many([job[:3] for job in jobs])
        names.extend(job[1] for job in jobs)
        return [window_samples(read_columns(ctx.folder / name / "window.txt", WINDOW_WAVES), events,
                               ctx.vdd)[0] for _, name, _, events in jobs]

    found = window_edges(probe)
    found["run"] = f"{operating} and {len(names)} runs {names[0]} to {names[-1]}"
    return found


def seeded_window(ctx, seed=None):
    """measure_window with the seed's thresholds drawn on WINDOW_CELLS, or nominal without a
    seed, in the folder window_SEED; the result also names the seed and the CPU of its runs."""
    name = seed or "nominal"
    cells = ctx.netlist.read_text()
    if seed is not None:
        cells = seeded_cells(cells, seed, WINDOW_CELLS)
    case = seeded_context(ctx, name, cells, "window")
    spent = []
    forward = case.count

    def count(run, simulated_ns, cpu):
        spent.append(cpu)
        forward(run, simulated_ns, cpu)

    case.count = count

    # In the operating-point deck .ic does not hold the window's flops. At ff_cold seeds mc1
    # and mc2 left Newton, gmin and source stepping without a solution there, and so did mc1
    # drawn on either cell alone, while an event's transient, its flops held by .ic, solved.
    # The nominal cells' operating point then starts the seed's runs instead.
    operating = "model_lock_window_op"
    try:
        guess = window_operating_point(case, operating)
    except spice.SimulationError:
        log = case.folder / operating / f"{operating}.log"
        if seed is None or not (log.exists() and NUMERICAL_ABORT.search(log.read_text(errors="replace"))):
            raise
        operating = "model_lock_window_op_nominal"
        guess = window_operating_point(case, operating, ctx)
    found = measure_window(case, guess, operating)
    found.update(seed=name, cpu=sum(spent))
    return found
