"""Model bench: the loop model's rows from the parameters measured at the bench's corner."""

import math
import os
import sys
from dataclasses import replace

import mismatch
import spice
from pump_currents import measured_pump

sys.path.insert(0, str(spice.ROOT / "tb"))
import lock_time as logic_lock_time  # noqa: E402
import reach as logic_reach  # noqa: E402
from model.pll import channel_ratio, linear_view, select_band  # noqa: E402

# Divide ratios of the rows
RATIOS = tuple(channel_ratio(channel) for channel in range(7))


class ModelBenchError(RuntimeError):
    pass


# Rows

def worst(table):
    """Least and largest bandwidth and least margin of rows (ratio, band, vctrl, kvco,
    bandwidth, margin), each with its ratio."""
    if not table:
        raise ValueError("no rows")
    narrow = min(table, key=lambda row: row[4])
    wide = max(table, key=lambda row: row[4])
    least = min(table, key=lambda row: row[5])
    return {"bw_min": (narrow[4], narrow[0]), "bw_max": (wide[4], wide[0]),
            "pm_min": (least[5], least[0])}


def ratio_table(parameters):
    """Rows (ratio, band, vctrl, kvco, bandwidth, margin) over the divide ratios, each on the
    band the logic picks."""
    found = []
    for ratio in RATIOS:
        band = select_band(parameters, ratio)
        vctrl = parameters.tuning.control_for(ratio * parameters.reference_hz, band)
        if vctrl is None:
            raise ModelBenchError(f"N = {ratio}: band {band} does not reach "
                                  f"{ratio * parameters.reference_hz / 1e9:.2f} GHz")
        kvco = parameters.tuning.gain(vctrl, band)
        view = linear_view(parameters, ratio, band)
        found.append((ratio, band, vctrl, kvco, view.bandwidth(), view.phase_margin()))
    return found


def with_pump(parameters, currents):
    """parameters with the pump of a pump_currents result: up, down and leakage at vdd/2."""
    return replace(parameters, pump=measured_pump(currents))


def worst_of(found, pumps):
    """The worst of each figure over the pumps {name: worst(table)}, each with its ratio and pump.

    Every pump in pumps must be there.
    """
    missing = [pump for pump in pumps if pump not in found]
    if not pumps or missing:
        raise ModelBenchError(f"no rows for pump {', '.join(missing) or '(none asked)'}")
    pick = {"bw_min": min, "bw_max": max, "pm_min": min}
    return {key: choose(((found[pump][key][0], found[pump][key][1], pump) for pump in pumps),
                        key=lambda entry: entry[0])
            for key, choose in pick.items()}


def rows(ctx, parameters, seeded):
    """Bandwidth and phase margin over the divide ratios, the worst of the nominal pump and
    each seed's {seed: pump_currents result}."""
    nominal = ratio_table(parameters)
    print(f"model {ctx.name}: linear view on the band that the search picks, nominal pump")
    print("    N  band  vctrl V  Kvco GHz/V  bandwidth MHz  margin deg")
    for ratio, band, vctrl, kvco, bandwidth, margin in nominal:
        print(f"  {ratio:3d}  {band:4d}  {vctrl:7.3f}  {kvco / 1e9:10.2f}  {bandwidth / 1e6:13.2f}  "
              f"{margin:10.1f}")

    pumps = {"nominal": parameters}
    pumps.update({seed: with_pump(parameters, currents) for seed, currents in seeded.items()})
    found = {"nominal": worst(nominal)}
    found.update({seed: worst(ratio_table(pumps[seed])) for seed in seeded})
    result = worst_of(found, ["nominal", *mismatch.SEEDS])

    print(f"model {ctx.name}: by pump, icp code 2 at vdd/2 (seeds drawn on the pump alone)")
    print("  pump      up uA  down uA  least bw MHz (N)  largest bw MHz (N)  least margin deg (N)")
    for pump, figures in found.items():
        cells = "  ".join(f"{figures[key][0] / scale:{width}.2f} ({figures[key][1]:2d})"
                          for key, scale, width in (("bw_min", 1e6, 11), ("bw_max", 1e6, 13),
                                                    ("pm_min", 1, 15)))
        print(f"  {pump:8s} {pumps[pump].pump.up * 1e6:6.2f}  {pumps[pump].pump.down * 1e6:7.2f}  {cells}")
    print(f"  least bandwidth from {result['bw_min'][2]} at N = {result['bw_min'][1]}, largest from "
          f"{result['bw_max'][2]} at N = {result['bw_max'][1]}, least margin from "
          f"{result['pm_min'][2]} at N = {result['pm_min'][1]}")
    return {"bw_min_mhz": result["bw_min"][0] / 1e6, "bw_max_mhz": result["bw_max"][0] / 1e6,
            "pm_min_deg": result["pm_min"][0]}


def children_cpu(run):
    """run() and the CPU it took, in seconds.

    cocotb and Icarus run as children, so their CPU is the children's, counted across the call.
    """
    before = os.times()
    result = run()
    after = os.times()
    return result, sum(getattr(after, key) - getattr(before, key)
                       for key in ("children_user", "children_system", "user", "system"))


def lock_time(ctx, parameters_path):
    """Reset release to lock through the logic around the model, longest over the channels (us).

    A channel that is not locked when its run ends has no lock time, and the row then
    takes the run's length, which is over the limit, so the row fails on it.
    """
    times, cpu = children_cpu(lambda: logic_lock_time.lock_time(parameters_path, ctx.folder / "model_lock_time"))
    ctx.count("model_lock_time", 0.0, cpu)
    channels = [channel for channel in times if channel != "worst"]
    print(f"model {ctx.name}: lock time from reset release through the logic, "
          f"every channel (model with this corner's parameters)")
    for channel in channels:
        value = times[channel]
        shown = f"{value:.3f} us" if math.isfinite(value) else f"not locked in {logic_lock_time.RUN_US} us"
        print(f"  channel {channel} (N = {16 + 2 * channel}): {shown}")
    worst = times["worst"]
    return worst if math.isfinite(worst) else logic_lock_time.RUN_US


def reach(ctx, parameters_path):
    """Failure counts of calibration_reach and trim_reach: runs of every channel that did
    not lock within 3 us of reset, with the oscillator and then the ILFD off its measured law."""
    cells, cpu = children_cpu(lambda: logic_reach.reach(parameters_path, ctx.folder / "model_reach"))
    ctx.count("model_reach", 0.0, cpu)
    print(f"model {ctx.name}: every channel from reset with the oscillator at 0.80 and 1.10 of its "
          f"law and the ILFD ratio 5 % either side (model with this corner's parameters)")
    print(f"  lock time in us from reset (late past {logic_reach.LIMIT_US} us), FAIL with the time "
          f"cal_fail rose, or the state after {logic_reach.RUN_US} us")
    for line in logic_reach.table(cells, logic_reach.CASES):
        print(line)
    return logic_reach.figures(cells)
