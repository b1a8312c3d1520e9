import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import behavioural  # noqa: E402
from behavioural import vco_divider_text  # noqa: E402
from model.linear import Loop, second_order_error, size_filter  # noqa: E402

# 7 GHz at 0.35 V and 20 GHz/V
FIT = [(0.15, 3e9), (0.55, 11e9)]
N = 28
PHASE0 = 0.25
LATENCY = 0.5e-9
STOP = 1010e-9


def exact_edge(cycle, f0, slope=0.0):
    """Time of rise number cycle for f = f0 + slope*t, from the exact phase integral."""
    target = (cycle - PHASE0) * N
    if slope == 0:
        return target / f0 + LATENCY
    return (-f0 + math.sqrt(f0 ** 2 + 2 * slope * target)) / slope + LATENCY


def edge_lines(name, node, cycles, f0, slope=0.0):
    lines = []
    for cycle in cycles:
        lines.append(f".meas tran {name}{cycle} when v({node})=0.35 rise={cycle}")
        lines.append(f".meas tran {name}_error{cycle} param='({name}{cycle} - "
                     f"{exact_edge(cycle, f0, slope):.15e})*1e12'")
    return lines


def accuracy_deck():
    # Held at 0.36 V (7.2 GHz), ramped 0.35 to 0.37 V over 1 us, held at 0.40 V (8 GHz).
    # The settling runs step at 1.85 to 5 ps through the edges, so 2 ps steps here are
    # finer than theirs; the edges land within 0.06 ps of the exact integral at 2 ps.
    ramp = 20e9 * 0.02 / 1e-6
    lines = ["behavioural oscillator and divider accuracy",
             vco_divider_text("vco_divider", FIT, N, 0.7, latency=LATENCY, phase0=PHASE0),
             vco_divider_text("vco_divider_phase", FIT, N, 0.7, latency=LATENCY, phase0=PHASE0,
                              delay_phase=True),
             "Vdd vdd 0 0.7",
             "Vheld held 0 0.36",
             "Vramp ramped 0 PWL(0 0.35 1u 0.37 2u 0.37)",
             "Vfast fast 0 0.40",
             "Xheld held fdiv_held vdd 0 vco_divider",
             "Xramp ramped fdiv_ramp vdd 0 vco_divider",
             "Xfast fast fdiv_fast vdd 0 vco_divider",
             "Xphase ramped fdiv_phase vdd 0 vco_divider_phase",
             "Xphase_fast fast fdiv_phase_fast vdd 0 vco_divider_phase",
             "Cheld fdiv_held 0 1f",
             "Cramp fdiv_ramp 0 1f",
             "Cfast fdiv_fast 0 1f",
             "Cphase fdiv_phase 0 1f",
             "Cphase_fast fdiv_phase_fast 0 1f",
             ".option method=trap",
             f".tran 2p {STOP:.6g} 0 2p"]
    lines += edge_lines("held", "fdiv_held", (1, 2, 256, 257), 7.2e9)
    lines += edge_lines("ramp", "fdiv_ramp", (1, 2, 250, 251), 7.0e9, ramp)
    lines += edge_lines("fast", "fdiv_fast", (1, 286), 8.0e9)
    lines += edge_lines("phase", "fdiv_phase", (1, 2, 250, 251), 7.0e9, ramp)
    lines += edge_lines("phase_fast", "fdiv_phase_fast", (1, 286), 8.0e9)
    lines += [f".meas tran held_period_error param='(held257 - held1)/256*1e12 - {N / 7.2e9 * 1e12:.12f}'",
              ".meas tran held_period param='(held257 - held1)/256*1e12'",
              ".meas tran fast_period param='(fast286 - fast1)/285*1e12'",
              ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def accuracy(tmp_path_factory):
    _, found, _ = behavioural.run_deck(accuracy_deck(), tmp_path_factory.mktemp("accuracy"), "accuracy")
    return found


# ngspice checks

def test_held_edges_follow_exact_integral(accuracy):
    for cycle in (1, 2, 256, 257):
        assert abs(accuracy[f"held_error{cycle}"]) < 0.5


def test_held_period(accuracy):
    assert abs(accuracy["held_period_error"]) < 0.05
    assert accuracy["held_period"] == pytest.approx(3888.889, abs=0.05)


def test_ramped_edges_follow_exact_integral(accuracy):
    for cycle in (1, 2, 250, 251):
        assert abs(accuracy[f"ramp_error{cycle}"]) < 0.5


def test_higher_control_gives_shorter_period(accuracy):
    assert accuracy["fast_period"] == pytest.approx(N / 8.0e9 * 1e12, abs=0.05)
    assert accuracy["fast_period"] < accuracy["held_period"]
    for cycle in (1, 286):
        assert abs(accuracy[f"fast_error{cycle}"]) < 0.5


def test_delayed_phase_edges_follow_exact_integral(accuracy):
    for cycle in (1, 2, 250, 251):
        assert abs(accuracy[f"phase_error{cycle}"]) < 0.5
    for cycle in (1, 286):
        assert abs(accuracy[f"phase_fast_error{cycle}"]) < 0.5


def test_delayed_phase_matches_delayed_edges(accuracy):
    for cycle in (1, 2, 250, 251):
        assert accuracy[f"phase{cycle}"] == pytest.approx(accuracy[f"ramp{cycle}"], abs=0.05e-12)


# subcircuit text

def test_loop_deck_carries_current_subcircuit():
    text = vco_divider_text("vco_divider", [(0.15, 2.73e9), (0.55, 11.13e9)], 28, 0.7, phase0=0.109)
    assert text in behavioural.LOOP_DECK.read_text()


def test_loop_deck_filter_is_sized_for_21_ghz_per_volt():
    values = {}
    for line in behavioural.LOOP_DECK.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("R1", "C1", "C2"):
            values[fields[0]] = float(fields[3].rstrip("p")) * (1e-12 if fields[3].endswith("p") else 1.0)
    r1, c1, c2 = size_filter(21e9, 100e-6, 28)
    assert (values["R1"], values["C1"], values["C2"]) == pytest.approx((r1, c1, c2), rel=1e-3)


@pytest.mark.parametrize("fit, n, vdd", [
    ([(0.35, 7e9)], 28, 0.7),
    ([(0.55, 11e9), (0.15, 3e9)], 28, 0.7),
    ([(0.15, -3e9), (0.55, 11e9)], 28, 0.7),
    ([(0.15, 3e9), (0.95, 11e9)], 28, 0.7),
    ([(0.15, 3e9), (0.55, float("nan"))], 28, 0.7),
    (FIT, 0, 0.7),
    (FIT, 28.5, 0.7),
    (FIT, 28, -0.7),
])
def test_garbled_input_raises(fit, n, vdd):
    with pytest.raises(ValueError):
        vco_divider_text("vco_divider", fit, n, vdd)


def test_zero_latency_raises():
    with pytest.raises(ValueError):
        vco_divider_text("vco_divider", FIT, N, 0.7, latency=0.0)


# loop log and comparison

def fake_log(errors):
    lines = ["No. of Data Rows : 1"]
    lines += [f"cycle {index} {value * 1e12:.6g}" for index, value in enumerate(errors)]
    return "\n".join(lines) + "\n"


def test_cycle_errors_read_back():
    errors = np.array([100e-12, 130.5e-12, -2.25e-12])
    np.testing.assert_allclose(behavioural.cycle_errors(fake_log(errors)), errors)


def test_cycle_errors_rejects_gaps_and_empty_logs():
    with pytest.raises(ValueError):
        behavioural.cycle_errors("cycle 0 1.0\ncycle 2 3.0\n")
    with pytest.raises(ValueError):
        behavioural.cycle_errors("nothing here\n")


def test_compare_with_own_response():
    loop = Loop(100e-6, 21e9, 28, 571.35, 235e-12, 7.833e-12, replica_pole=None, ilfd_pole=None)
    times = np.arange(500) * 4e-9
    errors = loop.error_response(times, 100e-12, -0.01)
    figures = behavioural.compare(errors, loop, -0.01)
    assert figures["largest_difference_pct"] < 0.01
    assert figures["natural_mhz"] == pytest.approx(figures["linear_natural_mhz"])
    assert figures["peak_error_ps"] == pytest.approx(figures["linear_peak_error_ps"])


def test_compare_sees_a_slower_loop():
    loop = Loop(100e-6, 21e9, 28, 571.35, 235e-12, 7.833e-12, replica_pole=None, ilfd_pole=None)
    times = np.arange(500) * 4e-9
    slower = second_order_error(times, 1.5e6, 1.0, 100e-12, -0.01)
    figures = behavioural.compare(slower, loop, -0.01)
    assert figures["natural_mhz"] == pytest.approx(1.5, rel=1e-3)
    assert figures["linear_natural_mhz"] > 2.0
    assert figures["largest_difference_pct"] > 20
