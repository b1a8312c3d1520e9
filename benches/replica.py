"""Replica bias: the -3 dB point from vctrl to vbn and vbp with the ring and the divider on them."""

import math

import numpy as np

from decks import DIVIDER_CLOCK, POINTS_PER_DECADE, bias_lines, number, read_columns, wire_loads

# Small-signal sweep
REPLICA_START, REPLICA_STOP = 1e5, 1e11


def replica_deck(ctx):
    """Replica bias with the ring and the divider on vbn and vbp as in the top, AC on vctrl."""
    lines = [ctx.preamble("model replica bias response, vctrl to vbn and vbp").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}", "Venable en 0 {vdd}",
             "Vctrl vctrl 0 dc {vdd/2} ac 1"]
    lines += bias_lines()
    lines += ["Xreplica vctrl vbn vbp iamp_rep en 0 vdd 0 replica_bias",
              "Xvco vbn vbp 0 0 0 0 vdd ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco",
              "Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4", "Cclkout clkout 0 20f",
              "Xilfd ph1 vbn vbp 0 0 0 0 vdd 0 0 0 0 vdd ilfd_p ilfd_n vdd_load 0 ilfd",
              "Xilfd_buffer ilfd_p ilfd_n ilfd_clk vdd_load 0 cml2cmos scale=1",
              f"Cilfd_clk ilfd_clk 0 {DIVIDER_CLOCK}"]
    lines += wire_loads(["icp_ref", "iamp_cp", "iamp_rep", "vctrl", "vbn", "vbp", "ph0", "ph1",
                     "ph2", "ph3", "ph4", "ph5", "clkout", "ilfd_p", "ilfd_n", "ilfd_clk"])
    lines += ["", ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"ac dec {POINTS_PER_DECADE} {number(REPLICA_START)} {number(REPLICA_STOP)}",
              "let vbn_real = real(v(vbn))", "let vbn_imag = imag(v(vbn))",
              "let vbp_real = real(v(vbp))", "let vbp_imag = imag(v(vbp))",
              "wrdata replica.txt vbn_real vbn_imag vbp_real vbp_imag",
              ".endc", ".end", ""]
    return "\n".join(lines)


def corner_frequency(frequency, response):
    """Where |response| first falls 3 dB below its value at the lowest frequency.

    Interpolated in log frequency and dB. The sweep must start well below the corner.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 3:
        raise ValueError("need at least three (frequency, response) points of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))
            and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequencies must rise and values be finite")
    if magnitude[0] <= 0:
        raise ValueError("no response at the lowest frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    if level[1] < -0.1:
        raise ValueError("the sweep starts too close to the corner")
    below = np.nonzero(level <= -20 * math.log10(math.sqrt(2)))[0]
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB within the sweep")
    index = below[0]
    target = -20 * math.log10(math.sqrt(2))
    left, right = math.log10(frequency[index - 1]), math.log10(frequency[index])
    fraction = (target - level[index - 1]) / (level[index] - level[index - 1])
    return 10 ** (left + fraction * (right - left))


def measure_replica(ctx):
    name = "model_replica_pole"
    ctx.run(replica_deck(ctx), name)
    columns = read_columns(ctx.folder / name / "replica.txt",
                           ["vbn_real", "vbn_imag", "vbp_real", "vbp_imag"])
    frequency = columns["frequency"]
    result = {"run": name}
    for node in ("vbn", "vbp"):
        response = columns[f"{node}_real"] + 1j * columns[f"{node}_imag"]
        result[f"{node}_gain"] = float(np.abs(response[0]))
        result[f"{node}_corner"] = corner_frequency(frequency, response)
    return result
