"""Model bench: the loop model's rows from the parameters measured at the bench's corner."""

import math
import os
import sys

import spice

sys.path.insert(0, str(spice.ROOT / "tb"))
import lock_time as logic_lock_time  # noqa: E402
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


def rows(ctx, parameters):
    """Bandwidth and phase margin over the divide ratios, each on the band the logic picks."""
    table = []
    for ratio in RATIOS:
        band = select_band(parameters, ratio)
        vctrl = parameters.tuning.control_for(ratio * parameters.reference_hz, band)
        if vctrl is None:
            raise ModelBenchError(f"N = {ratio}: band {band} does not reach "
                                  f"{ratio * parameters.reference_hz / 1e9:.2f} GHz")
        kvco = parameters.tuning.gain(vctrl, band)
        view = linear_view(parameters, ratio, band)
        table.append((ratio, band, vctrl, kvco, view.bandwidth(), view.phase_margin()))

    print(f"model {ctx.name}: linear view on the band that the search picks")
    print("    N  band  vctrl V  Kvco GHz/V  bandwidth MHz  margin deg")
    for ratio, band, vctrl, kvco, bandwidth, margin in table:
        print(f"  {ratio:3d}  {band:4d}  {vctrl:7.3f}  {kvco / 1e9:10.2f}  {bandwidth / 1e6:13.2f}  "
              f"{margin:10.1f}")
    found = worst(table)
    print(f"  least bandwidth at N = {found['bw_min'][1]}, largest at N = {found['bw_max'][1]}, "
          f"least margin at N = {found['pm_min'][1]}")
    return {"bw_min_mhz": found["bw_min"][0] / 1e6, "bw_max_mhz": found["bw_max"][0] / 1e6,
            "pm_min_deg": found["pm_min"][0]}


def lock_time(ctx, parameters_path):
    """Reset release to lock through the logic around the model, longest over the channels (us).

    A channel that is not locked when its run ends has no lock time, and the row then
    takes the run's length, which is over the limit, so the row fails on it.
    """
    # cocotb and Icarus run as children, so their CPU is the children's, counted across the call
    before = os.times()
    times = logic_lock_time.lock_time(parameters_path, ctx.folder / "model_lock_time")
    after = os.times()
    ctx.count("model_lock_time", 0.0, sum(getattr(after, key) - getattr(before, key)
                                           for key in ("children_user", "children_system", "user", "system")))
    channels = [channel for channel in times if channel != "worst"]
    print(f"model {ctx.name}: lock time from reset release through the logic, "
          f"every channel (model with this corner's parameters)")
    for channel in channels:
        value = times[channel]
        shown = f"{value:.3f} us" if math.isfinite(value) else f"not locked in {logic_lock_time.RUN_US} us"
        print(f"  channel {channel} (N = {16 + 2 * channel}): {shown}")
    worst = times["worst"]
    return worst if math.isfinite(worst) else logic_lock_time.RUN_US
