import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
import spice  # noqa: E402


def test_counted_offsets_start_at_the_first_counted_edge():
    reference = 1e-9 + 4e-9 * np.arange(6)
    offsets = np.array([100.0, 100.0, 90.0, 76.0, 61.0, 47.0]) * 1e-12
    kept = loop.counted_offsets(reference, offsets, 5e-9)
    assert kept == pytest.approx(offsets[1:])
    assert loop.counted_offsets(reference, offsets, 4.9e-9) == pytest.approx(offsets[1:])
    assert loop.counted_offsets(reference, offsets, 0.5e-9) == pytest.approx(offsets)


def test_counted_offsets_refuse_bad_input():
    reference = 4e-9 * np.arange(5)
    with pytest.raises(loop.LoopError):
        loop.counted_offsets(reference, np.zeros(4), 0.0)
    with pytest.raises(loop.LoopError):
        loop.counted_offsets(reference, np.zeros(5), 30e-9)


# Settling runs over the seeds

SEEDS = ["mc1", "mc2"]


def settled(locked=True, worst=-2e-12, model_error=3.0):
    return {"locked": locked, "worst": worst, "model_error": model_error}


def whole_run(worst=1e-12, steady=True, correction=2e-4, window_up=(), window_down=()):
    offsets = np.zeros(loop.CYCLES + 1)
    offsets[loop.CYCLES - 1] = worst
    offsets[loop.CYCLES] = 20e-12
    samples = {}
    for key, cycles in (("window_up", window_up), ("window_down", window_down)):
        samples[key] = np.zeros(loop.CYCLES + 1, dtype=int)
        samples[key][list(cycles)] = 1
    return {"cycles": np.full(loop.CYCLES, loop.RATIO), "feedback_per_cycle": np.ones(loop.CYCLES),
            "correction": correction, "steady": steady, "offsets": offsets, "power": 4.4e-3, **samples}


def test_worst_run_picked_in_both_orders():
    first = {"mc1": settled(worst=-7e-12, model_error=2.0), "mc2": settled(worst=3e-12, model_error=6.5)}
    second = {"mc1": settled(worst=3e-12, model_error=6.5), "mc2": settled(worst=-7e-12, model_error=2.0)}
    for runs, seed in ((first, "mc1"), (second, "mc2")):
        rows = loop.combined(runs, SEEDS)
        assert rows["worst"] == pytest.approx(-7e-12)
        assert rows["worst_seed"] == seed
        assert rows["model_error"] == pytest.approx(6.5)
        assert rows["locked"]


def test_static_error_is_the_worst_of_runs_and_whole_deck():
    runs = {"mc1": settled(worst=4e-12), "mc2": settled(worst=-2e-12)}
    figures = loop.loop_figures(runs, SEEDS, whole_run(worst=-9e-12))
    assert figures["static_phase_error_ps"] == pytest.approx(9.0)
    assert figures["locked"] == 1.0
    assert figures["power_mw"] == pytest.approx(4.4)
    figures = loop.loop_figures(runs, SEEDS, whole_run(worst=1e-12))
    assert figures["static_phase_error_ps"] == pytest.approx(4.0)
    assert figures["model_error_pct"] == pytest.approx(3.0)


def test_one_unlocked_run_makes_the_row_zero():
    for seed in SEEDS:
        runs = {name: settled(locked=name != seed) for name in SEEDS}
        assert not loop.combined(runs, SEEDS)["locked"]
        assert loop.loop_figures(runs, SEEDS, whole_run())["locked"] == 0.0
    runs = {name: settled() for name in SEEDS}
    assert loop.loop_figures(runs, SEEDS, whole_run(steady=False))["locked"] == 0.0
    assert loop.loop_figures(runs, SEEDS, whole_run(correction=-1e-4))["locked"] == 0.0


def test_a_set_window_sample_in_the_last_cycles_unlocks_the_whole_deck():
    runs = {name: settled() for name in SEEDS}
    last = loop.CYCLES - 1
    first_kept = loop.CYCLES - loop.LAST_CYCLES
    for side in ("window_up", "window_down"):
        for cycle, locked in ((last, 0.0), (first_kept, 0.0), (first_kept - 1, 1.0), (loop.CYCLES, 1.0)):
            whole = whole_run(**{side: [cycle]})
            assert loop.loop_figures(runs, SEEDS, whole)["locked"] == locked, (side, cycle)


def window_waves(up, down, vdd=0.7):
    """win_up and win_dn as steps: each level held from one reference edge (4 ns apart, the
    first at 5 ns) to the next, switching 0.2 ns after the edge."""
    time = np.linspace(0.0, 5e-9 + 4e-9 * len(up), 4001)
    edges = 5e-9 + 4e-9 * np.arange(len(up))
    data = {}
    for name, levels in (("win_up", up), ("win_dn", down)):
        index = np.searchsorted(edges + 0.2e-9, time, side="right") - 1
        value = np.where(index >= 0, np.asarray(levels)[np.clip(index, 0, None)] * vdd, 0.0)
        data[name] = (time, value)
    return data, edges


def test_window_levels_read_each_cycle_on_its_own_side():
    up, down = [0, 0, 1, 0, 1], [1, 0, 0, 0, 0]
    data, edges = window_waves(up, down)
    read_up, read_down = loop.window_levels(data, edges, 0.7)
    assert list(read_up) == up and list(read_down) == down
    swapped, _ = window_waves(down, up)
    read_up, read_down = loop.window_levels(swapped, edges, 0.7)
    assert list(read_up) == down and list(read_down) == up


def test_window_levels_refuse_a_read_beyond_the_run_or_between_rails():
    data, edges = window_waves([0, 1, 0], [0, 0, 0])
    with pytest.raises(loop.LoopError):
        loop.window_levels(data, np.append(edges, edges[-1] + 4e-9), 0.7)
    with pytest.raises(loop.LoopError):
        loop.window_levels(data, [], 0.7)
    time, value = data["win_up"]
    data["win_up"] = (time, np.where(value > 0, 0.35, value))
    with pytest.raises(loop.LoopError):
        loop.window_levels(data, edges, 0.7)
    with pytest.raises(KeyError):
        loop.window_levels({"win_up": data["win_dn"]}, edges, 0.7)


def test_missing_run_figures_fail():
    with pytest.raises(loop.LoopError):
        loop.combined({"mc1": settled()}, SEEDS)
    with pytest.raises(loop.LoopError):
        loop.combined({}, [])
    for key, value in (("worst", None), ("worst", float("nan")), ("model_error", None), ("locked", None)):
        broken = settled()
        broken[key] = value
        with pytest.raises(loop.LoopError):
            loop.combined({"mc1": settled(), "mc2": broken}, SEEDS)


def test_seeds_and_codes():
    assert list(loop.SETTLING_CODES) == list(loop.mismatch.SEEDS)
    assert sorted(loop.SETTLING_CODES.values()) == [1, 2]


# Drawn cells

CELLS = """.subckt bias a b vdd vss
Nb a b vss vss nmos_lvt nfin=4 l=100n
.ends bias
.subckt pfd ref fdiv en up upb dn dnb vdd vss
Nref1_n ref1 ref vss vss nmos_lvt nfin=2 l=21n   $ chain
Nref1_p ref1 ref vdd vdd pmos_lvt nfin=1 l=21n
Cw ref1 vss {cwire*cscale}
.ends pfd
.subckt cp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd vss
Nup_src usrc vbp vdd vdd pmos_lvt nfin=8 m=40 l=250n
Nbn_in bnload vctrl bntail vss nmos_lvt nfin=8 m=12 l=42n
.ends cp
"""


def draws(text, name):
    block = loop.mismatch.subcircuit_text(text, name)
    return [float(line.split("delvtrand=")[1].split()[0]) for line in block.splitlines() if "delvtrand=" in line]


def test_seeded_cells_draw_detector_and_pump_only():
    text = loop.seeded_netlist(CELLS, "mc1")
    assert len(draws(text, "pfd")) == 2 and len(draws(text, "cp")) == 2
    assert draws(text, "bias") == []
    assert loop.mismatch.subcircuit_text(text, "bias") == loop.mismatch.subcircuit_text(CELLS, "bias")
    assert ".subckt pfd ref fdiv" in text and ".subckt cp up upb" in text
    assert "$ chain" in text
    assert draws(loop.seeded_netlist(CELLS, "mc1"), "pfd") == draws(text, "pfd")
    assert draws(loop.seeded_netlist(CELLS, "mc2"), "pfd") != draws(text, "pfd")


def test_seeded_cells_refuse_missing_or_doubled_blocks():
    with pytest.raises(loop.LoopError):
        loop.seeded_netlist(CELLS.replace(".subckt cp ", ".subckt cq "), "mc1")
    doubled = CELLS + CELLS[CELLS.index(".subckt pfd"):CELLS.index(".subckt cp")]
    with pytest.raises(loop.LoopError):
        loop.seeded_netlist(doubled, "mc1")


# Model of a settling run

def test_band_tuning_recovers_a_known_law():
    def period(vctrl):
        x = vctrl - 0.35
        return 1.4e-10 - 2.0e-10 * x + 1.5e-10 * x ** 2 - 0.8e-10 * x ** 3

    points = [(vctrl, 1 / period(vctrl)) for vctrl in np.linspace(0.15, 0.55, 9)]
    law = loop.band_tuning(points, 0.7)
    for band in (0, 26):
        assert law.frequency(0.3, band) == pytest.approx(1 / period(0.3), rel=1e-9)
    gain = (1 / period(0.301) - 1 / period(0.299)) / 0.002
    assert law.gain(0.3, 26) == pytest.approx(gain, rel=1e-4)
    assert law.frequency(0.7, 26) == pytest.approx(1 / period(0.55), rel=1e-9)


def test_band_tuning_refuses_bad_points():
    points = [(vctrl, 5e9 + 2e10 * vctrl) for vctrl in np.linspace(0.15, 0.55, 9)]
    with pytest.raises(loop.LoopError):
        loop.band_tuning(points[:4], 0.7)
    with pytest.raises(loop.LoopError):
        loop.band_tuning(points[::-1], 0.7)
    with pytest.raises(loop.LoopError):
        loop.band_tuning(points[:-1] + [(0.6, -1.0)], 0.7)


class Corner:
    name = "tt"
    vdd = 0.7
    corner = {"process": "tt"}


def parameters_at(code, up, down):
    law = loop.band_tuning([(vctrl, 2e9 + 2e10 * vctrl) for vctrl in np.linspace(0.15, 0.55, 9)], 0.7)
    currents = {"icp": code, "up_ua": [0.0, up, 0.0], "down_ua": [0.0, down, 0.0], "leak_na": [0.0, -0.5, 0.0]}
    filtered = {"fit": {"r1": 630.0, "c1": 215e-12, "c2": 7.1e-12}, "run": "model_filter"}
    replica = {"vbn_corner": 434e6, "vbp_corner": 578e6, "run": "model_replica_pole"}
    detector = {"together": 70e-12, "late": 80e-12, "run": "model_detector_reset"}
    return loop.settling_parameters(Corner, law, currents, filtered, replica, detector, 0.5e-9)


def test_pump_currents_given_at_code_two():
    assert [loop.code_share(code) for code in (0, 1, 2, 3)] == pytest.approx([0.5, 0.75, 1.0, 1.25])
    with pytest.raises(ValueError):
        loop.code_share(4)
    lowest = parameters_at(1, 75.0, 81.0)
    assert lowest.pump.up == pytest.approx(100e-6)
    assert lowest.pump.down == pytest.approx(108e-6)
    assert lowest.pump.leakage == pytest.approx(-0.5e-9)
    reset = parameters_at(2, 75.0, 81.0)
    assert reset.pump.up == pytest.approx(75e-6)
    assert reset.reset_pulse == pytest.approx(75e-12)
    assert reset.replica_pole == pytest.approx(434e6)
    assert reset.divider_latency == pytest.approx(0.5e-9)
    assert reset.ilfd.ratio == 1.0


def test_model_comparison_takes_the_run_code():
    parameters = parameters_at(1, 75.0, 75.0)
    start = parameters.tuning.control_for(loop.CHANNEL_GHZ * 1e9, 26)
    offsets = loop.step_response(parameters, 26, start, loop.PHASE_ERROR, 80, icp=1, p=loop.RATIO // 2 - 8)
    reference = loop.SETTLE_FIRST_EDGE + loop.EDGE / 2 + loop.REFERENCE * np.arange(80)
    run = {"reference": reference, "offsets": offsets, "code": 1}
    assert loop.model_comparison(parameters, 26, run) == pytest.approx(0.0, abs=1e-9)
    assert loop.model_comparison(parameters, 26, dict(run, code=2)) > 1.0


# Settled offsets of a settling run

def square(rises, width=20e-12, high=0.7, invert=False, stop=120e-9):
    """Samples of a clock with 50 % duty that rises at `rises` (falls there if invert)."""
    low, top = (high, 0.0) if invert else (0.0, high)
    points = [(0.0, low)]
    for rise in rises:
        fall = rise + loop.REFERENCE / 2
        points += [(rise - width / 2, low), (rise + width / 2, top), (fall - width / 2, top), (fall + width / 2, low)]
    points.append((stop, low))
    time, value = np.array(points).T
    return time, value


def waves(lag, chain_skew):
    rises = 5.01e-9 + loop.REFERENCE * np.arange(26)
    return {"ref": square(rises), "fdiv": square(rises + lag),
            "refn": square(rises + 12e-12, invert=True),
            "fdivn": square(rises + lag + 12e-12 + chain_skew, invert=True),
            "vctrl": (np.array([0.0, 120e-9]), np.array([0.34, 0.34])),
            "up": (np.array([0.0, 120e-9]), np.zeros(2)), "dn": (np.array([0.0, 120e-9]), np.zeros(2))}


def test_settled_offsets_at_the_detector_inputs():
    for lag, skew in ((2e-12, 1.5e-12), (-3e-12, -0.5e-12)):
        figures = loop.settled_figures(waves(lag, skew), 0.35)
        assert figures["locked"]
        assert figures["worst"] == pytest.approx(lag, abs=1e-15)
        assert figures["chained_worst"] == pytest.approx(lag + skew, abs=1e-15)
        assert figures["offsets"].size == 26


def test_settled_offsets_refuse_a_missing_wave():
    data = waves(2e-12, 0.0)
    del data["fdiv"]
    with pytest.raises(KeyError):
        loop.settled_figures(data, 0.35)
    data = waves(2e-12, 0.0)
    data["ref"] = (data["ref"][0][:10], data["ref"][1][:10])
    with pytest.raises(loop.measure.MeasurementError):
        loop.settled_figures(data, 0.35)


# Fit and whole deck

def test_fit_points_centre_on_half_the_supply():
    assert loop.fit_points(0.7) == pytest.approx([0.32, 0.335, 0.35, 0.365, 0.38])
    assert loop.fit_points(0.665) == pytest.approx([0.3025, 0.3175, 0.3325, 0.3475, 0.3625])


LAST_VALUES = """last values
V1 in 0 1
R1 in out 1k
C1 out 0 1p
X1 in 0 divider
.subckt divider top bottom
Rtop top mid 1k
Rbottom mid bottom 3k
.ends divider
.ic v(out)=0
.control
tran 1p 3n
{final}
.endc
.end
"""


def test_final_state_reads_each_node_last_value(tmp_path):
    names = ["out", "x1.mid", "in"]
    deck = LAST_VALUES.format(final="\n".join(loop.final_lines(names)))
    found, _ = spice.run(deck, tmp_path, "last", devices=False)
    final = loop.final_state(found, names, "last")
    assert final["out"] == pytest.approx(1 - np.exp(-3.0), rel=1e-4)
    assert final["x1.mid"] == pytest.approx(0.75, rel=1e-6)
    assert final["in"] == pytest.approx(1.0, rel=1e-6)


def test_final_state_refuses_a_missing_value():
    names = ["xtop.ph0", "xtop.ph3"]
    assert loop.final_state({"state_0": 0.61, "state_1": 0.39}, names, "probe") == {"xtop.ph0": 0.61, "xtop.ph3": 0.39}
    with pytest.raises(loop.LoopError):
        loop.final_state({"state_0": 0.61}, names, "probe")
    with pytest.raises(loop.LoopError):
        loop.final_state({}, names, "probe")
    assert loop.final_lines([]) == []


def initial_values(lines):
    values = {}
    for line in lines:
        assert line.startswith((".ic ", "+ "))
        for item in line.split()[1:]:
            name, value = item.split("=")
            values[name[2:-1]] = float(value)
    return values


def test_continued_state_moves_only_the_filter_and_resets_the_logic():
    final = {"xtop.vctrl": 0.3452, "xtop.xlf.vc1": 0.3451, "xtop.ph0": 0.6123, "xtop.ph3": 0.4011,
             "xtop.xpdiv.out0": 0.7, "xtop.xpfd.ulatch": 0.0, "clkout": 0.05}
    values = initial_values(loop.continued_lines(Corner, final, 0.3461))
    assert values["xtop.vctrl"] == pytest.approx(0.3461)
    assert values["xtop.xlf.vc1"] == pytest.approx(0.3461)
    assert values["xtop.ph0"] == pytest.approx(0.6123) and values["xtop.ph3"] == pytest.approx(0.4011)
    assert values["clkout"] == pytest.approx(0.05)
    assert values["xtop.xpdiv.out0"] == 0.0 and values["xtop.xpdiv.reset"] == pytest.approx(0.7)
    assert values["xtop.xpfd.ulatch"] == pytest.approx(0.7) and values["xtop.xpfd.ulatchb"] == 0.0


class Deck(Corner):
    def __init__(self, folder):
        self.folder = folder

    def preamble(self, title, replaced=None):
        return f"{title}\n" + "".join(f".include {path}\n" for path in (replaced or {}).values())


def test_main_deck_releases_the_divider_and_prints_the_saved_nodes(tmp_path):
    deck = loop.main_deck(Deck(tmp_path), 26, [".ic v(xtop.ph0)=0.6"], None, 5e-9, "probe", 2e-9, ["xtop.ph0", "clkout"])
    assert "PWL(0 {vdd} 2e-09 {vdd} 2.02e-09 0)" in deck
    assert "let state_0 = v(xtop.ph0)[last]" in deck and "let state_1 = v(clkout)[last]" in deck
    assert "print state_0 state_1" in deck
    assert deck.index(".ic v(xtop.ph0)=0.6") < deck.index(".control")
    plain = loop.main_deck(Deck(tmp_path), 26, [], None, 5e-9, "locked")
    assert f"PWL(0 {{vdd}} {loop.RELEASE:.9g} {{vdd}}" in plain and "state_0" not in plain


class FastDeck(Deck):
    corner = {"process": "ff"}


def test_main_deck_steps_finer_at_ff(tmp_path):
    assert "tran 1.05e-12 5e-09 0 4.2e-12" in loop.main_deck(Deck(tmp_path), 26, [], None, 5e-9, "locked")
    assert "tran 8.75e-13 5e-09 0 3.5e-12" in loop.main_deck(FastDeck(tmp_path), 26, [], None, 5e-9, "locked")


# Supply by block

CASES = Path(__file__).resolve().parent / "cases"


def split_case():
    return (CASES / "split_top.sp").read_text()


def test_split_feeds_each_instance_through_its_own_source():
    text, blocks = loop.split_supply(split_case())
    assert blocks == ["first", "second"]
    assert text == (CASES / "split_top_expected.sp").read_text()


@pytest.mark.parametrize("old, new", [
    ("Xfirst in mid vdd vss", "Xfirst in mid vss vss"),
    ("Xfirst in mid vdd vss", "Xfirst in vdd vdd vss"),
    ("+ vdd vss", "+ vss"),
    (".ends hurtleclk", ""),
    ("Xsecond mid", "Xfirst mid"),
    ("Cw_mid mid", "Cw_mid vdd_first"),
])
def test_split_refuses_a_top_it_cannot_read(old, new):
    text = split_case()
    assert old in text
    with pytest.raises(loop.LoopError):
        loop.split_supply(text.replace(old, new))


def test_split_refuses_text_without_the_top():
    with pytest.raises(loop.LoopError):
        loop.split_supply("Xfirst in mid vdd vss buffer\n.end\n")
    with pytest.raises(loop.LoopError):
        loop.split_supply(split_case().replace("hurtleclk", "other"))
    with pytest.raises(loop.LoopError):
        loop.split_supply(".subckt hurtleclk in out vdd vss\nRleak out vdd 1meg\n.ends\n")


def test_the_top_splits_into_its_eleven_blocks():
    assert loop.supply_blocks() == ["bias", "replica", "vco", "clkout", "ilfd", "ilfd_buffer",
                                    "pdiv", "pfd", "cp", "lf", "window"]


def test_main_deck_includes_the_split_top_and_writes_each_current(tmp_path):
    deck = loop.main_deck(Deck(tmp_path), 26, [], None, 5e-9, "locked")
    assert f".include {tmp_path / loop.SPLIT_TOP}" in deck
    assert "i(vdd) i(v.xtop.vdd_bias) i(v.xtop.vdd_replica)" in deck
    assert deck.count("i(v.xtop.vdd_") == 11
    assert "Xtop ref clkout fdiv cnt_tap win_up win_dn en band0" in deck
    assert "v(win_up) v(win_dn) i(vdd)" in deck
    written = (tmp_path / loop.SPLIT_TOP).read_text()
    assert "Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd_vco vss vco" in written
    assert "Vdd_lf vdd_lf vdd 0" in written


def supply_waves(currents, total=None):
    """Constant supply currents {block: A, negative while drawn} over 0 to 20 ns, and i(vdd)."""
    time = np.linspace(0.0, 20e-9, 201)
    data = {f"supply_{block}": (time, np.full(time.size, value)) for block, value in currents.items()}
    data["supply"] = (time, np.full(time.size, sum(currents.values()) if total is None else total))
    return data


def test_block_power_is_each_current_times_vdd():
    currents = {"vco": -4e-3, "pfd": -2e-3, "lf": 0.0}
    data = supply_waves(currents)
    total = loop.measure.supply_power(*data["supply"], 0.7, 4e-9, 16e-9)
    power = loop.block_power(data, list(currents), 0.7, 4e-9, 16e-9, total)
    assert total == pytest.approx(4.2e-3)
    assert power["vco"] == pytest.approx(2.8e-3)
    assert power["pfd"] == pytest.approx(1.4e-3)
    assert power["lf"] == pytest.approx(0.0, abs=1e-12)


def test_block_power_takes_only_the_window():
    data = supply_waves({"vco": -4e-3})
    time = data["supply_vco"][0]
    current = np.where(time < 10e-9, -4e-3, -2e-3)
    data["supply_vco"] = data["supply"] = (time, current)
    assert loop.block_power(data, ["vco"], 0.7, 12e-9, 18e-9, 1.4e-3)["vco"] == pytest.approx(1.4e-3)
    with pytest.raises(loop.LoopError):
        loop.block_power(data, ["vco"], 0.7, 12e-9, 18e-9, 2.8e-3)


def test_block_power_refuses_a_missing_current():
    data = supply_waves({"vco": -4e-3, "pfd": -2e-3})
    del data["supply_pfd"]
    with pytest.raises(loop.LoopError, match="pfd"):
        loop.block_power(data, ["vco", "pfd"], 0.7, 4e-9, 16e-9, 4.2e-3)
    with pytest.raises(loop.LoopError):
        loop.block_power(data, [], 0.7, 4e-9, 16e-9, 4.2e-3)


def test_block_power_refuses_a_sum_off_the_total():
    currents = {"vco": -4e-3, "pfd": -2e-3}
    for total in (-6.01e-3, -5.99e-3):
        data = supply_waves(currents, total)
        with pytest.raises(loop.LoopError):
            loop.block_power(data, list(currents), 0.7, 4e-9, 16e-9, -0.7 * total)
    data = supply_waves(currents, -6.0002e-3)
    assert sum(loop.block_power(data, list(currents), 0.7, 4e-9, 16e-9, 0.7 * 6.0002e-3).values()) \
        == pytest.approx(4.2e-3)


def test_block_power_refuses_a_window_outside_the_wave():
    data = supply_waves({"vco": -4e-3})
    with pytest.raises(loop.LoopError):
        loop.block_power(data, ["vco"], 0.7, 4e-9, 30e-9, 2.8e-3)
