"""Ring fixture: the oscillator on its bias and loads, its decks and operating points, and tuning runs."""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor

import spice
from decks import NUMERICAL_ABORT, number

# Ring fixture

KVCO_STEP = 0.025
BANDS = 32
ANCHOR_BANDS = (0, BANDS - 1)

# Crossings of ph0 - ph3 that bound the averaged periods; the first and the last period
# must agree, which shows that the start-up has died away
FIRST_RISE = 5
LAST_RISE = 8
STEPS_PER_PERIOD = 26

# Largest step whatever the period: over a longer step the clkout buffer's CMOS edges
# into 20 fF leave Newton without a solution and the run aborts
LONGEST_STEP = 10e-12

# Estimated period to simulated time, with room for a ring 8 % slower
STOP_PERIODS = (LAST_RISE + 1) * 1.08

# tuning() waits this long before its three periods instead, and steps finer, so its
# points carry little start-up or step error; the oscillator bench reads up to 1 % low
# against it, and its Kvco/f within 1 %. At 1.5 ns bands 8 and 29 at tt and ss_hot read
# at most 0.05 % above a 2.5 ns wait, for a fifth less CPU.
TUNING_SETTLE = 1.5e-9
TUNING_STEPS_PER_PERIOD = 50
TUNING_BLIND_SPAN = 4.5e-9
TUNING_STOP_PERIODS = (LAST_RISE - FIRST_RISE + 2) * 1.08

# A later point's span is counted in the period of the point before it, which is longer,
# so four of those periods reach the fourth crossing after the wait wherever the first
# one falls. The run is the same up to where it now ends, and so are its crossings.
TUNING_LATER_STOP_PERIODS = (LAST_RISE - FIRST_RISE + 1) * 1.08

# The first point of a band whose frequency is not yet known is its slowest, between
# 1 and 7.5 GHz at every corner and crossing; each later one may be faster by
# exp(FASTEST_GAIN * step). tuning() needs only four crossings after its wait.
# When the first point's period can be estimated, its span is the usual count of
# periods of that estimate at the same blind step, so the run is the same up to where
# it now ends. A run whose crossings fall beyond that end runs again blind.
BLIND_STEP = 3e-12
BLIND_STOP = 9.5e-9
FASTEST_GAIN = 3.5
SHORT_SPAN = re.compile(r"measure\s+\w+_0\s+when\(WHEN\)\s*:\s*out of interval", re.IGNORECASE)

# Checks of a measured point
# After the kick the bias loop and, at ss_hot near vhi, the ring's own amplitude take
# about a nanosecond to settle, so the first and last periods may still differ by up to
# 2 % while the average of three stays within 0.5 % of the settled value.
# The swing check (half the peak-to-peak of ph0 - ph3) catches a ring that barely
# oscillates; at ss_hot near vhi the cell's gain falls and the swing drops to about
# 0.15 V, which the clkout buffer still turns into full CMOS edges.
LEAST_SWING = 0.1
PERIOD_AGREEMENT = 0.025

# Operating points
# From zero volts Newton fails on the current-fed bias nodes and gmin stepping, with or
# without a first direct try, fails at some corner, band and vctrl. So each corner
# first finds the operating point of the anchor bands at vmid, retrying with the other
# option when one fails, and every deck then starts its Newton from that guess.
OPERATING_OPTIONS = ("method=trap", "method=trap noopiter")

# A deck that fails on a numerical abort (a time point or an operating point that
# Newton cannot solve, with every node at rest) runs again with the other operating
# point option and shorter steps; the third failure is reported.
ATTEMPTS = 3
RETRY_STEP = 0.8

# The divider loads ph1 through its injection input alone: a coupling capacitor into
# the injector's gate, held at vbn by a resistor. The fixture copies that input (values
# of circuits/ilfd.sp) rather than the whole divider, whose 150-odd devices would more than
# double the run time; the divider's gates on vbn and vbp are in the bias bench.
INJECTION_LOAD = ["Cinjection ph1 injection_gate {50f*cscale}",
                  "Rinjection vbn injection_gate {50k*rscale}",
                  "Ninjection vdd_load injection_gate 0 0 nmos_lvt nfin=56 l=42n",
                  "Cw_injection_gate injection_gate 0 {cwire*cscale}"]

# Kick that starts the ring near full swing: about 0.3 V on a node of the band's load,
# taken as the fixed part plus one unit for each idle code step
KICK_WIDTH = 40e-12
KICK_VOLTS = 0.3
NODE_FIXED = 80e-15
NODE_UNIT = 5.6e-15

# Nodes of the guess: sources and measurement vectors are left out, and a bank's plate
# is taken from the anchor whose bit agrees (near vss while idle, at vdd in use)
FIXED_NODES = {"vdd", "vdd_load", "en", "vctrl", "band0", "band1", "band2", "band3", "band4"}
MEASURED = re.compile(r"^[a-z]+_\d+$")
PLATE = re.compile(r"\.plate(\d)_[pn]$")


class OscillatorError(RuntimeError):
    pass


def _band_level(vdd, band, bit):
    return vdd if (band >> bit) & 1 else 0.0


def _has_subckt(netlist_text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist_text,
                     re.IGNORECASE | re.MULTILINE) is not None


def replica_reference(netlist):
    """The replica bias's reference: the bias block with its other outputs into their loads
    when the cells hold it, else the 10 uA it would give."""
    if _has_subckt(netlist, "bias"):
        return ["Xbias en icp_ref iamp_cp ibias vdd_load 0 bias",
                "Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n",
                "Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n"]
    return ["Ibias vdd_load ibias 10u"]


def ring_fixture(ctx, band):
    """Supply, bias, ring on one band and its loads as at the top level."""
    netlist = ctx.netlist.read_text()

    # The ring and its replica bias draw from vdd alone, so its current is their power.
    lines = ["Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", "Venable en 0 {vdd}",
             "Vctrl vctrl 0 {vdd/2}"]
    lines += [f"Vband{bit} band{bit} 0 {number(_band_level(ctx.vdd, band, bit))}"
              for bit in range(5)]

    lines += replica_reference(netlist)

    lines += ["Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias",
              "Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco"]

    # clkout buffer on ph0/ph3
    lines += ["Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4", "Cclkout clkout 0 20f"]

    # divider's injection on ph1; ph4 is left as at the top level
    lines += INJECTION_LOAD
    return lines


def kick(ctx, band, name, source, sink):
    """Current pulse from source into sink that starts a ring of the band near full swing."""
    cscale = float(ctx.corner.get("params", {}).get("cscale", 1.0))
    charge = KICK_VOLTS * (NODE_FIXED + NODE_UNIT * (BANDS - 1 - band)) * cscale
    return f"{name} {source} {sink} pulse(0 {number(charge / KICK_WIDTH)} 0 5p 5p {number(KICK_WIDTH)})"


def operating_options(attempt, guess):
    lines = [".option " + OPERATING_OPTIONS[attempt % len(OPERATING_OPTIONS)]]
    if guess:
        lines.insert(0, ".nodeset " + " ".join(f"v({node})={value:.4f}"
                                               for node, value in guess.items()))
    return lines


def operating_deck(ctx, band, attempt=0):
    """One band's operating point at vmid, every node voltage printed."""
    lines = [ctx.preamble(f"osc operating point band {band}").rstrip("\n")]
    lines += ring_fixture(ctx, band)
    lines += [""] + operating_options(attempt, None)
    lines += ["", ".control", f"alter vctrl = {number(ctx.vdd / 2)}", "op", "print all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def first_span(settle=None, first_period=None):
    """Simulated time after the wait of a band's first point when no periods are given.

    Blind without first_period, else that estimated period (s) times the stop's count
    of periods, never longer than blind.
    """
    span = BLIND_STOP if settle is None else TUNING_BLIND_SPAN
    if first_period is None:
        return span
    if isinstance(first_period, bool) or not isinstance(first_period, (int, float)) \
            or not math.isfinite(first_period) or first_period <= 0:
        raise ValueError(f"bad estimated period {first_period!r}")
    stop_periods = STOP_PERIODS if settle is None else TUNING_STOP_PERIODS
    return min(span, first_period * stop_periods)


def ring_deck(ctx, band, points, periods=None, attempt=0, guess=None, settle=None, first_period=None):
    """One band, one transient per control point.

    periods holds an estimated period (s) for each point; without it the first
    point runs blind and each later one is sized from the one before, so the
    points must then rise. A later attempt shortens every largest step and swaps the
    operating point option. guess holds node voltages {node: V} that start each
    operating point. With settle (s) the periods are taken after that time rather
    than after a count of them. first_period, an estimate of the first point's period
    (s), sizes that point's span without periods; its step stays the blind one.
    """
    lines = [ctx.preamble(f"osc band {band}").rstrip("\n")]
    lines += ring_fixture(ctx, band)

    lines.append(kick(ctx, band, "Ikick", "ph3", "ph0"))
    lines += [""] + operating_options(attempt, guess) + ["", ".control"]

    scale = RETRY_STEP ** attempt
    stop_periods = STOP_PERIODS if settle is None else TUNING_STOP_PERIODS
    later_periods = STOP_PERIODS if settle is None else TUNING_LATER_STOP_PERIODS
    wait = 0.0 if settle is None else settle
    density = STEPS_PER_PERIOD if settle is None else TUNING_STEPS_PER_PERIOD
    for index, vctrl in enumerate(points):
        lines.append(f"alter vctrl = {number(vctrl)}")
        if periods is not None:
            step = min(periods[index] / density, LONGEST_STEP) * scale
            stop = wait + periods[index] * stop_periods
            lines.append(f"tran {number(step / 4)} {number(stop)} 0 {number(step)}")
        elif index == 0:
            step = BLIND_STEP * scale
            span = first_span(settle, first_period)
            lines.append(f"tran {number(step / 4)} {number(wait + span)} 0 {number(step)}")
        else:
            # the previous period bounds this one from above
            growth = math.exp(FASTEST_GAIN * (vctrl - points[index - 1]))
            lines += [f"let step = period_{index - 1} * {number(scale / (density * growth))}",
                      f"if step > {number(LONGEST_STEP * scale)}",
                      f"  let step = {number(LONGEST_STEP * scale)}",
                      "end",
                      f"let stop = {number(wait)} + period_{index - 1} * {number(later_periods)}",
                      "let first = step / 4",
                      "tran $&first $&stop 0 $&step"]
        lines += _measure_lines(index, settle)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _measure_lines(index, settle=None):
    first, last, delay = FIRST_RISE, LAST_RISE, ""
    if settle is not None:
        first, last, delay = 1, 1 + LAST_RISE - FIRST_RISE, f" td={number(settle)}"
    return [
        "let diff = v(ph0) - v(ph3)",
        f"meas tran first_{index} when diff=0 rise={first}{delay}",
        f"meas tran second_{index} when diff=0 rise={first + 1}{delay}",
        f"meas tran before_{index} when diff=0 rise={last - 1}{delay}",
        f"meas tran last_{index} when diff=0 rise={last}{delay}",
        f"meas tran high_{index} max diff from=$&first_{index} to=$&last_{index}",
        f"meas tran low_{index} min diff from=$&first_{index} to=$&last_{index}",
        f"let period_{index} = (last_{index} - first_{index}) / {last - first}",
        f"let early_{index} = second_{index} - first_{index}",
        f"let late_{index} = last_{index} - before_{index}",
        f"let swing_{index} = (high_{index} - low_{index}) / 2",
        f"let supply_{index} = -i(vdd)",
        f"meas tran current_{index} avg supply_{index} from=$&first_{index} to=$&last_{index}",
        f"meas tran clock_high_{index} max v(clkout) from=$&first_{index} to=$&last_{index}",
        f"meas tran clock_low_{index} min v(clkout) from=$&first_{index} to=$&last_{index}",
        f"let clock_{index} = clock_high_{index} - clock_low_{index}",
        f"print period_{index} early_{index} late_{index} swing_{index} current_{index} clock_{index}",
    ]


def period_points(found, band, count):
    """Measured (period in s, supply current in A, clkout swing in V) of each point, checked."""
    result = []
    for index in range(count):
        keys = [f"{name}_{index}" for name in ("period", "early", "late", "swing", "current", "clock")]
        missing = [key for key in keys if key not in found]
        if missing:
            raise OscillatorError(f"band {band}: no {', '.join(missing)} in the log")
        period, early, late, swing, current, clock = (found[key] for key in keys)
        if not (math.isfinite(period) and period > 0):
            raise OscillatorError(f"band {band}, point {index}: no oscillation")
        if swing < LEAST_SWING:
            raise OscillatorError(f"band {band}, point {index}: swing {swing:.3f} V is too small")
        if abs(early - late) > PERIOD_AGREEMENT * period:
            raise OscillatorError(f"band {band}, point {index}: period not settled "
                                  f"({early * 1e12:.2f} ps then {late * 1e12:.2f} ps)")
        result.append((period, current, clock))
    return result


# Running

def run_retried(ctx, name, make, aborted=None):
    """Run make(attempt) in its own folder; returns its figures, CPU seconds and folder.

    A numerical abort is tried again, up to ATTEMPTS in all, and aborted(name, seconds)
    is told the wall time of each aborted attempt; any other failure raises at once.
    """
    folder = ctx.folder / name
    for attempt in range(ATTEMPTS):
        start = time.monotonic()
        try:
            found, cpu = spice.run(make(attempt), folder, name)
        except spice.SimulationError:
            log = folder / f"{name}.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if attempt + 1 < ATTEMPTS and NUMERICAL_ABORT.search(text):
                if aborted:
                    aborted(name, time.monotonic() - start)
                continue
            raise
        return found, cpu, folder


def run_decks(ctx, requests):
    """requests: [(name, make(attempt) -> deck, simulated ns)]; logs' figures in order.

    Decks run in parallel, one ngspice thread each. A numerical abort is tried again
    up to ATTEMPTS in all; any other failure raises at once.
    """
    def one(request):
        name, make, simulated_ns = request
        found, cpu, _ = run_retried(ctx, name, make)
        ctx.count(name, simulated_ns, cpu)
        return found

    with ThreadPoolExecutor(ctx.workers) as pool:
        futures = [pool.submit(one, request) for request in requests]
        return [future.result() for future in futures]


def run_sized(ctx, request, first_period, settle=None):
    """Figures of request(first_period), a deck whose first span is sized from that
    period, run again blind with request(None) when its crossings fall beyond that span."""
    name = request(first_period)[0]
    try:
        found, = run_decks(ctx, [request(first_period)])
    except spice.SimulationError:
        log = ctx.folder / name / f"{name}.log"
        if first_period is None or not (log.exists() and SHORT_SPAN.search(log.read_text(errors="replace"))):
            raise
        print(f"  run {name}: the first point's crossings fall beyond "
              f"{((settle or 0.0) + first_span(settle, first_period)) * 1e9:.2f} ns, so it runs again blind",
              flush=True)
        found, = run_decks(ctx, [request(None)])
    return found


def operating_points(ctx, bands, prefix):
    """{band: node voltages at vmid} of the given bands."""
    requests = [(f"{prefix}_operating_{band}",
                 lambda attempt, band=band: operating_deck(ctx, band, attempt), 0.0)
                for band in bands]
    found = {}
    for band, figures in zip(bands, run_decks(ctx, requests)):
        nodes = {node: value for node, value in figures.items()
                 if not MEASURED.match(node) and node not in FIXED_NODES}
        if "vbp" not in nodes or "vbn" not in nodes:
            raise OscillatorError(f"band {band}: no operating point in the log")
        found[band] = nodes
    return found


def operating_guess(operating, band):
    """Operating point guess for a band from the anchors' node voltages."""
    if band in operating:
        return dict(operating[band])
    low, high = (operating[anchor] for anchor in ANCHOR_BANDS)
    guess = {}
    for node, value in low.items():
        if node not in high:
            continue
        plate = PLATE.search(node)
        if plate and (band >> int(plate.group(1))) & 1:
            value = high[node]
        guess[node] = value
    return guess


def interpolated_periods(anchors, band):
    """Periods of a band from the anchor bands, linear in the code (load capacitance)."""
    codes = sorted(anchors)
    for left, right in zip(codes, codes[1:]):
        if left <= band <= right:
            weight = (band - left) / (right - left)
            return [(1 - weight) * low[0] + weight * high[0]
                    for low, high in zip(anchors[left], anchors[right])]
    raise ValueError(f"band {band} lies outside the anchors {codes}")


def tuning(ctx, band, points, slowest=None):
    """[(vctrl, f in GHz)] of one band at the given control voltages.

    slowest, an estimate of the period at the lowest point (s), sizes that point's
    span in place of the blind one.
    """
    if not points:
        raise ValueError("no control points")
    order = sorted(range(len(points)), key=lambda index: points[index])
    rising = [points[index] for index in order]
    guess = operating_guess(operating_points(ctx, [band], "osc_tuning"), band)
    name = f"osc_tuning_{band}"

    def request(first_period):
        span = first_span(TUNING_SETTLE, first_period)
        return (name, lambda attempt: ring_deck(ctx, band, rising, None, attempt, guess, TUNING_SETTLE,
                                                first_period),
                (TUNING_SETTLE * len(rising) + span + TUNING_BLIND_SPAN * (len(rising) - 1)) * 1e9)

    found = run_sized(ctx, request, slowest, TUNING_SETTLE)
    measured = period_points(found, band, len(rising))
    frequency = {index: 1e-9 / point[0] for index, point in zip(order, measured)}
    return [(points[index], frequency[index]) for index in range(len(points))]
