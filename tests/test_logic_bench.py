import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

from logic_bench import SWEEP_CASE, parse_unknown_outputs, selected_cases, slowest, summary  # noqa: E402
from model.pll import Parameters  # noqa: E402
from plant import Plant, Sample, entries, flag_edges  # noqa: E402
from simulate import BenchError, case_names, read_results  # noqa: E402
from test_logic import Bench, locked_off_channel, raised, timeouts  # noqa: E402


def icarus(tmp_path, *sources, plusargs=()):
    image = tmp_path / "image.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True,
                          text=True).stdout


# results of the cocotb run

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_logic">
<testcase classname="test_logic" name="channel_0" time="1.0"><properties /></testcase>
<testcase classname="test_logic" name="channel_1" time="1.0">
<failure message="no lock within 3.0 us: state ACQUIRE&#10;assert None is not None" type="AssertionError" />
</testcase>
<testcase classname="test_logic" name="stray" time="1.0" />
</testsuite></testsuites>
"""


def test_results_pass_fail_and_missing(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    results = read_results(path, ["channel_0", "channel_1", "channel_2"])
    assert results["channel_0"] is None
    assert results["channel_1"] == "no lock within 3.0 us: state ACQUIRE"
    assert results["channel_2"].startswith("not run")
    assert results["stray"] == "not expected by the bench"


def test_results_order_does_not_matter(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    forward = read_results(path, ["channel_0", "channel_1"])
    backward = read_results(path, ["channel_1", "channel_0"])
    assert forward == backward


def test_results_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(BenchError):
        read_results(path, ["channel_0"])
    with pytest.raises(BenchError):
        read_results(tmp_path / "absent.xml", ["channel_0"])


# reset test output

def test_unknown_outputs_line():
    assert parse_unknown_outputs("reset test: 56 output bits\nunknown_outputs = 3\n") == 3
    assert parse_unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"])
def test_unknown_outputs_garbled(text):
    with pytest.raises(BenchError):
        parse_unknown_outputs(text)


# case list

def test_case_names_of_the_bench():
    names = case_names(ROOT / "tb" / "test_logic.py")
    assert names[:7] == [f"channel_{channel}" for channel in range(7)]
    assert "band_out_of_reach" in names and len(names) == len(set(names))


def test_sweep_left_out_of_the_bench():
    names = case_names(ROOT / "tb" / "test_logic.py")
    cases = selected_cases(names, sweep=False)
    assert SWEEP_CASE in names and SWEEP_CASE not in cases and len(cases) == len(names) - 1
    assert selected_cases(names, sweep=True) == [SWEEP_CASE]
    with pytest.raises(BenchError):
        selected_cases(["channel_0"], sweep=False)


def test_case_names_none(tmp_path):
    path = tmp_path / "empty.py"
    path.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(BenchError):
        case_names(path)


# Icarus benches with known answers

STUB = """
module hurtleclk_ctrl (
    input  logic ref_clk, rst_n, fdiv, cnt_tap, win_up, win_dn, psel, penable, pwrite,
    input  logic [7:0] paddr, input logic [31:0] pwdata,
    output logic [31:0] prdata, output logic pready, pslverr, irq, en,
    output logic [4:0] band, output logic [3:0] trim, output logic [2:0] p, output logic [1:0] icp,
    output logic inj_en, preset, div_rst, pfd_en, locked, cal_fail);
    // band is never reset or loaded, so it stays unknown
    always_ff @(posedge ref_clk) band <= band;
    assign {prdata, pready, pslverr, irq, en, trim, p, icp, inj_en, preset, div_rst, pfd_en,
            locked, cal_fail} = '0;
endmodule
"""


def test_reset_test_finds_unknown_bits(tmp_path):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB)
    assert parse_unknown_outputs(icarus(tmp_path, ROOT / "tb" / "reset_test.sv", stub)) == 5


def test_reset_test_on_the_rtl(tmp_path):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources
    assert parse_unknown_outputs(icarus(tmp_path, ROOT / "tb" / "reset_test.sv", *sources)) == 0


def run_counter(tmp_path, tap_ps, *plusargs, source=ROOT / "rtl" / "freq_counter.sv"):
    """Each window's count as the reference reads it, and the tap edges while the gate was open."""
    output = icarus(tmp_path, ROOT / "tb" / "counter_test.sv", source,
                    plusargs=[f"+tap_ps={tap_ps}", *plusargs])
    found = [int(value) for value in re.findall(r"^count = (\d+)$", output, re.MULTILINE)]
    edges = [int(value) for value in re.findall(r"^edges = (\d+)$", output, re.MULTILINE)]
    held = [int(value) for value in re.findall(r"^held = (\d+)$", output, re.MULTILINE)]
    assert found, "counter test printed no count"
    assert len(edges) == len(found)
    assert held == found, "count still moving four cycles after the read"
    return found, edges


def counts(tmp_path, tap_ps, *plusargs):
    """Each window's count, checked against the bench's own edge tally."""
    found, edges = run_counter(tmp_path, tap_ps, *plusargs)
    assert found == [min(edge, 1023) for edge in edges]
    return found


# 2170 ps is the slowest trial's tap, which must stop within the 1.5 cycles to the read
@pytest.mark.parametrize("tap_ps", [440, 571, 1000, 2170])
def test_counter_counts_a_known_tap(tmp_path, tap_ps):
    # the bench's half period is tap_ps // 2, so its period is that doubled
    expected = 32 * 4000 / (2 * (tap_ps // 2))
    (count,) = counts(tmp_path, tap_ps)
    assert abs(count - expected) <= 1


# Taps near 1 ns put the count on each side of the low half's first two wraps, the high half's
# last step and saturation. The edge tallies were read from the bench and agree with the gate's
# length over the tap period to within one edge.
EXACT = [(1030, 8, 31, 31), (1000, 8, 32, 32), (980, 8, 33, 33), (1002, 16, 63, 63),
         (1000, 16, 64, 64), (980, 16, 65, 65), (1000, 248, 992, 992), (1000, 255, 1020, 1020),
         (1002, 256, 1022, 1022), (1004, 257, 1023, 1023), (1000, 256, 1024, 1023),
         (980, 251, 1025, 1023)]


@pytest.mark.parametrize("tap_ps, window, edges, expected", EXACT)
def test_counter_exact_count(tmp_path, tap_ps, window, edges, expected):
    assert abs(edges - window * 4000 / (2 * (tap_ps // 2))) <= 1
    assert run_counter(tmp_path, tap_ps, f"+window={window}") == ([expected], [edges])


def test_counter_just_below_saturation(tmp_path):
    (count,) = counts(tmp_path, 1000, "+window=255")
    assert abs(count - 1020) <= 1


@pytest.mark.parametrize("window", [256, 300, 520, 600])
def test_counter_saturates(tmp_path, window):
    # from 1024 edges to past the second wrap of both halves at 2048
    assert counts(tmp_path, 1000, f"+window={window}") == [1023]


def test_counter_restarts_after_saturation(tmp_path):
    first, second = counts(tmp_path, 1000, "+window=600", "+restart=32")
    assert first == 1023
    assert abs(second - 128) <= 1


# planted counter bugs, each with a known answer it must spoil

MUTANTS = {
    "counter_carry_late": (1000, ["+window=8"], [32]),
    "counter_full_never_set": (1000, ["+window=300"], [1023]),
    "counter_full_kept_on_load": (1000, ["+window=600", "+restart=32"], [1023, 128]),
    "counter_load_zero": (1030, ["+window=8"], [31]),
}


def mutant_source(tmp_path, name):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "freq_counter.sv", copy / "rtl")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / f"{name}.patch")], cwd=copy,
                   check=True, capture_output=True, text=True)
    return copy / "rtl" / "freq_counter.sv"


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_counter_mutant_is_caught(tmp_path, name):
    tap_ps, plusargs, expected = MUTANTS[name]
    assert counts(tmp_path, tap_ps, *plusargs) == expected
    found, _ = run_counter(tmp_path, tap_ps, *plusargs, source=mutant_source(tmp_path, name))
    assert found != expected


def test_counter_mutant_missing_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        mutant_source(tmp_path, "counter_absent")


# samples of the plant: state entries, flag edges and release to lock

def samples(states, locked=None):
    locked = locked or [False] * len(states)
    return [Sample(4000 * index, state, None, True, flag, False, None, None, None, 0, 0)
            for index, (state, flag) in enumerate(zip(states, locked))]


def test_entries_of_a_state():
    run = samples([0, 1, 1, 8, 8, 9, 8, 12, 12])
    assert entries(run, 8) == [12000, 24000]
    assert entries(run, 12) == [28000]
    assert entries(run, 0) == [0]
    assert entries(run, 4) == []


def test_flag_edges():
    run = samples([8] * 7, [False, True, True, False, False, True, True])
    assert flag_edges(run) == ([4000, 20000], [12000])
    assert flag_edges(samples([8] * 3)) == ([], [])
    falling = samples([8] * 3, [True, False, False])
    assert flag_edges(falling) == ([0], [4000])


class FakePlant:
    def __init__(self, run):
        self.samples = run


def test_acquisition_from_the_last_release():
    # released at 12000 ps and again at 40000 ps
    run = samples([5, 7, 7, 8, 8, 8, 1, 5, 7, 7, 8, 8, 9, 9])
    bench = Bench(dut=None, plant=FakePlant(run), apb=None, parameters=None)
    assert bench.acquisition_us(20000) == pytest.approx(0.008)
    assert bench.acquisition_us(48000) == pytest.approx(0.008)
    assert bench.acquisition_us(52000) == pytest.approx(0.012)
    assert bench.acquisition_us(8000) is None


def test_timeouts_are_exits_from_acquire_other_than_lock():
    # ACQUIRE left for POWER_UP, LOCKED, HOLD, REPRESET and FAIL in turn
    run = samples([7, 8, 8, 1, 5, 7, 8, 9, 8, 10, 8, 11, 8, 12])
    assert timeouts(run) == [12000, 36000, 52000]
    assert timeouts(samples([8, 8, 9, 9])) == []


def locked_at(offsets, target=7e9):
    """Samples locked with the oscillator at target (1 + offset); None leaves locked low at 5 % off."""
    return [Sample(4000 * index, 9, None, True, offset is not None, False,
                   target * (1 + (0.05 if offset is None else offset)), True, 0.3, 1, 7)
            for index, offset in enumerate(offsets)]


def test_locked_off_channel_at_the_limit():
    run = locked_at([0.0, 0.0009, -0.0009, 0.0011, None, -0.0011, -0.002, 0.0005])
    assert locked_off_channel(run, 7e9) == [12000, 20000, 24000]
    assert locked_off_channel(locked_at([0.0011]), 7.0077e9) == []


def test_locked_off_channel_skips_a_cycle_without_the_loop():
    run = locked_at([0.01]) + [Sample(4000, 9, None, False, True, False, None, None, None, 0, 0)]
    assert locked_off_channel(run, 7e9) == [0]


def test_raised_flags():
    status = {"locked": 0, "lock_lost": 1, "cal_fail": 0, "acquire_timeout": 1, "channel_error": 1}
    assert raised(status) == ["lock_lost", "acquire_timeout"]
    assert raised(dict.fromkeys(status, 0)) == []


def test_plant_without_a_window_fails():
    parameters = Parameters.from_json((ROOT / "tests" / "cases" / "model_tt.json").read_text())
    for changes in ({"window_up": None, "window_down": None}, {"window_down": None}):
        with pytest.raises(ValueError, match="no lock window"):
            Plant(None, replace(parameters, **changes))


# the sweep's slowest acquisition

def row(acquire, corner="tt", channel=0, releases=1):
    return {"corner": corner, "disturbance": "nominal", "channel": channel, "state": "LOCKED",
            "acquire_us": acquire, "releases": releases}


def test_slowest_in_either_order():
    fast, slow = row(0.28, channel=1), row(0.54, "ss_hot", 6)
    assert slowest([fast, slow]) is slow
    assert slowest([slow, fast]) is slow


@pytest.mark.parametrize("rows", [[], [row(0.28), row(None)], [row("0.5")], [row(float("nan"))], [row(True)],
                                  [row(0.28), row(0.30, releases=2)], [{"corner": "tt"}]])
def test_slowest_refuses_a_missed_or_garbled_run(rows):
    with pytest.raises(BenchError):
        slowest(rows)


def test_summary_line():
    line = summary("case", {"lock_us": 2.03, "state": "HOLD", "locked_rose_us": [2.03, 2.794], "other": 1})
    assert line == "  case: lock_us 2.030, state HOLD, locked_rose_us [2.030 2.794]"
