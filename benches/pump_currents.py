"""Pump: up and down currents and the leakage at vctrl, nominal and with a seed drawn on the pump."""

import sys

import spice
from decks import ICP, NUMERICAL_ABORT, code_levels, control_points, number
from loop_filter import TOP, top_filter
from mismatch import seeded_cells, seeded_context

sys.path.insert(0, str(spice.ROOT))
from model.measure import worst_magnitude  # noqa: E402
from model.pll import Pump  # noqa: E402

# Load of the replica bias's reference input, standing in for that block
REPLICA_BIAS_LOAD = "Nreplica_load iamp_rep iamp_rep 0 0 nmos_lvt nfin=2 l=84n"

STATES = {"up": (1, 0), "down": (0, 1), "off": (0, 0), "both": (1, 1)}

# The shunt and the tighter reltol help the operating points converge at -40 C, but with
# seed mc1 drawn on a pump whose base segment had half its units, ff_cold's leakage deck
# found no operating point at vdd/2 at 1e-4 and did at the default 1e-3. A deck that
# finds none is therefore run once more at the default.
PUMP_RELTOLS = (1e-4, 1e-3)


def pump_deck(ctx, title, icp, pump="cp", loop_filter=False, hold_dummy=False, reltol=PUMP_RELTOLS[0]):
    """Bias and pump with vctrl forced by a source, switches set by alter.

    loop_filter adds the filter with preset low. hold_dummy holds the dummy node at
    vctrl, as the buffer and its capacitor do through a short pulse; without it a
    switch held on drains the dummy node to a rail. The hold goes through Rhold, which
    a deck can raise (alter rhold = 1e12) to release it.
    """
    vdd = ctx.vdd
    icp0, icp1 = code_levels(icp, vdd)
    filter_lines = ""
    if loop_filter:
        values = top_filter(TOP.read_text())
        filter_lines = (f"Vpreset preset 0 0\nXlf vctrl vbuf preset vdd 0 lf r1={number(values['r1'])} "
                        f"c1={number(values['c1'])} c2={number(values['c2'])}\n")
    if hold_dummy:
        filter_lines += "Ehold hold 0 vctrl 0 1\nRhold hold vbuf 1 noisy=0\n"
    return f"""{ctx.preamble(title)}
Vdd vdd 0 {vdd}
Xbias vdd icp_ref iamp iamp_rep vdd 0 bias
{REPLICA_BIAS_LOAD}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 {icp0}
Vicp1 icp1 0 {icp1}
Vctrl vctrl 0 {vdd / 2}
Xcp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd 0 {pump}
{filter_lines}
.option rshunt=1e12 reltol={reltol:g}
"""


def pump_state(state, vdd):
    up, down = STATES[state]
    return (f"alter vup dc = {up * vdd}\nalter vupb dc = {(1 - up) * vdd}\n"
            f"alter vdn dc = {down * vdd}\nalter vdnb dc = {(1 - down) * vdd}\n")


def pump_currents(ctx, icp=2):
    """Up and down currents at vctrl = 0.15 V, vdd/2 and vdd - 0.15 V, switches held on,
    and the leakage into vctrl with both off, with the bias feeding the pump at the corner.

    Currents are positive out of the pump: the up current flows into vctrl and the
    down current out of it. Leakage is signed, positive into vctrl, and includes the
    filter's preset switches.
    """
    points = control_points(ctx.vdd)
    found = {}
    for loop_filter, states in ((False, ("up", "down")), (True, ("off",))):
        lines = [".control"]
        for index, vctrl in enumerate(points):
            lines.append(f"alter vctrl dc = {vctrl}")
            for state in states:
                lines.append(pump_state(state, ctx.vdd).rstrip())
                lines.append("op")
                lines.append(f"let pump_{state}_{index} = i(vctrl)")
                lines.append(f"print pump_{state}_{index}")
        lines += [".endc", ".end"]
        name = f"pump_{'leakage' if loop_filter else 'currents'}_icp{icp}"
        for attempt, reltol in enumerate(PUMP_RELTOLS):
            deck = (pump_deck(ctx, f"pump {name}", icp, loop_filter=loop_filter,
                              hold_dummy=not loop_filter, reltol=reltol) + "\n".join(lines) + "\n")
            try:
                found.update(ctx.run(deck, name))
                break
            except spice.SimulationError:
                log = ctx.folder / name / f"{name}.log"
                if attempt + 1 == len(PUMP_RELTOLS) or not (
                        log.exists() and NUMERICAL_ABORT.search(log.read_text(errors="replace"))):
                    raise
                print(f"  run {name}: no operating point at reltol {reltol:g}, "
                      f"again at {PUMP_RELTOLS[attempt + 1]:g}", flush=True)

    def value(state, index):
        key = f"pump_{state}_{index}"
        if key not in found:
            raise RuntimeError(f"pump currents: {key} missing from the log")
        return found[key]

    up = [value("up", index) * 1e6 for index in range(3)]
    down = [-value("down", index) * 1e6 for index in range(3)]
    leak = [value("off", index) * 1e9 for index in range(3)]
    for current in up + down:
        if current <= 0:
            raise RuntimeError(f"pump currents: a held-on switch gave {current:.3g} uA")
    return {
        "corner": ctx.name,
        "icp": icp,
        "vctrl_v": points,
        "up_ua": up,
        "down_ua": down,
        "mismatch_pct": [100 * (a - b) / ((a + b) / 2) for a, b in zip(up, down)],
        "leak_na": leak,
        "leak_worst_na": worst_magnitude(leak),
    }


def measured_pump(currents):
    """The model's pump from a pump_currents result: up, down and leakage at vdd/2."""
    return Pump(up=currents["up_ua"][1] * 1e-6, down=currents["down_ua"][1] * 1e-6,
                leakage=currents["leak_na"][1] * 1e-9)


def seeded_pump_netlist(text, seed):
    """The cells with the pump's thresholds drawn for one seed, as the loop bench draws them."""
    return seeded_cells(text, seed, ["cp"])


def seeded_pump_currents(ctx, seed, icp=ICP):
    """pump_currents with the seed's draw on the pump."""
    cells = seeded_pump_netlist(ctx.netlist.read_text(), seed)
    return pump_currents(seeded_context(ctx, seed, cells, "pump"), icp)
