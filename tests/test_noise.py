import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import jitter  # noqa: E402
from model import noise  # noqa: E402
from model.linear import Loop  # noqa: E402


def loop(**changes):
    values = dict(icp=100e-6, kvco=20e9, n=28, r1=630.0, c1=215e-12, c2=7.1e-12,
                  sampling_delay=2e-9, divider_latency=50e-12, replica_pole=430e6, ilfd_pole=350e6)
    values.update(changes)
    return Loop(**values)


# Integration

def test_a_one_over_f_squared_spectrum_integrates_to_its_closed_form():
    frequency = np.logspace(4, 9, 101)
    level = 3e-15
    found = noise.integrate(frequency, level / frequency ** 2, 1e5, 125e6)
    assert found == pytest.approx(level * (1 / 1e5 - 1 / 125e6), rel=2e-3)


def test_a_flat_spectrum_integrates_to_its_width():
    frequency = np.logspace(4, 9, 51)
    assert noise.integrate(frequency, np.full(51, 2.0), 1e5, 125e6) == pytest.approx(2.0 * (125e6 - 1e5), rel=1e-3)


def test_a_spectrum_that_does_not_cover_the_band_fails():
    frequency = np.logspace(5.5, 9, 31)
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, np.ones(31), 1e5, 125e6)


def test_a_non_finite_or_negative_spectrum_fails():
    frequency = np.logspace(4, 9, 11)
    values = np.ones(11)
    values[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, values, 1e5, 1e8)
    values[3] = -1.0
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, values, 1e5, 1e8)


def test_on_grid_follows_a_power_law_exactly_and_refuses_to_extrapolate():
    frequency = np.logspace(4, 10, 25)
    grid = np.logspace(5, 9, 7)
    assert noise.on_grid(frequency, 1e-10 / frequency ** 2, grid) == pytest.approx(1e-10 / grid ** 2, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.on_grid(frequency, 1 / frequency, np.array([1e3, 1e5]))


# ISF arithmetic

def sinusoid(count=240, amplitude=800.0, offset=50.0):
    phases = np.arange(count) / count
    return phases, amplitude * np.cos(2 * math.pi * phases) + offset


def test_a_sinusoidal_isf_has_its_known_rms_and_dc():
    phases, h = sinusoid()
    period, charge = 1 / 7e9, 14e-15
    scale = 2 * math.pi * charge / period
    found = noise.isf_summary(h, period, charge)
    assert found["rms"] == pytest.approx(scale * math.sqrt(800.0 ** 2 / 2 + 50.0 ** 2), rel=1e-9)
    assert found["dc"] == pytest.approx(scale * 50.0, rel=1e-9)
    assert noise.isf_summary(-h, period, charge)["dc"] == pytest.approx(-scale * 50.0, rel=1e-9)


def test_white_noise_sees_the_mean_square_and_flicker_the_mean_of_the_isf():
    phases, h = sinusoid()
    frequency = np.array([1e5, 1e6, 1e7])
    white = np.full(h.size, 4e-22)
    flicker = np.tile(1e-20 * 1e6 / frequency, (h.size, 1))
    found = noise.timing_psd(frequency, h, white, flicker)
    expected = ((800.0 ** 2 / 2 + 50.0 ** 2) * 4e-22 + 50.0 ** 2 * 1e-20 * 1e6 / frequency) \
        / (2 * math.pi * frequency) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_flicker_through_an_isf_of_no_dc_vanishes_whatever_its_sign():
    phases, h = sinusoid(offset=0.0)
    frequency = np.array([1e5, 1e6])
    flicker = np.ones((h.size, 2)) * 1e-18
    for sign in (1, -1):
        found = noise.timing_psd(frequency, sign * h, np.zeros(h.size), flicker)
        assert np.all(found < 1e-12 * 1e-18 * 800.0 ** 2 / (2 * math.pi * frequency) ** 2)


def test_timing_psd_refuses_garbled_inputs():
    phases, h = sinusoid(count=12)
    frequency = np.array([1e6])
    with pytest.raises(noise.NoiseError):
        noise.timing_psd(frequency, h, np.ones(11))
    with pytest.raises(noise.NoiseError):
        noise.timing_psd(frequency, h, -np.ones(12))
    with pytest.raises(noise.NoiseError):
        noise.timing_psd(frequency, h, np.ones(12), np.ones((12, 2)))
    bad = h.copy()
    bad[0] = np.inf
    with pytest.raises(noise.NoiseError):
        noise.timing_psd(frequency, bad, np.ones(12))


def test_periodic_interpolation_wraps_and_refuses_shared_phases():
    phases = np.array([0.1, 0.35, 0.6, 0.85])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert noise.periodic(phases, values, [0.975, 0.225]) == pytest.approx([2.5, 1.5])
    with pytest.raises(noise.NoiseError):
        noise.periodic([0.1, 0.1, 0.5, 0.7], values, [0.2])
    with pytest.raises(noise.NoiseError):
        noise.periodic(phases[:3], values[:3], [0.2])


def test_kick_phases_are_read_from_the_latest_rising_crossing():
    rises = np.array([0.0, 10.0, 20.0, 30.0])
    assert noise.kick_phases([12.5, 27.5], rises, 10.0) == pytest.approx([0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases([-1.0], rises, 10.0)


def steps(first, second, period=1.0):
    """Crossings every half period with a shift that steps by first and then by second,
    each settling over two periods."""
    times = np.arange(0, 40, 0.5) * period
    kicks = np.array([5.2, 17.2]) * period
    shift = np.zeros_like(times)
    for kick, value in zip(kicks, (first, second)):
        after = times > kick
        shift[after] += value * (1 - 0.6 * np.exp(-(times[after] - kick) / (0.7 * period)))
    return times, shift, kicks


@pytest.mark.parametrize("first, second", [(300e-15, -120e-15), (-120e-15, 300e-15)])
def test_lasting_shifts_are_read_after_settling_in_both_orders(first, second):
    times, shift, kicks = steps(first, second)
    found = noise.lasting_shifts(times, shift, kicks, 1.0, settle=5.0)
    assert found == pytest.approx([first, second], rel=2e-3)


def test_lasting_shifts_need_settled_crossings_after_every_kick():
    times, shift, kicks = steps(1e-13, 2e-13)
    with pytest.raises(noise.NoiseError):
        noise.lasting_shifts(times, shift, np.array([5.2, 9.2]), 1.0, settle=5.0)
    with pytest.raises(noise.NoiseError):
        noise.lasting_shifts(times[:5], shift[:5], kicks, 1.0)


# Cell devices

def test_pair_weights_split_by_source_conductance():
    alpha_p, alpha_n = noise.pair_weights([3e-3, 0.0], [1e-3, 2e-3])
    assert alpha_p == pytest.approx([0.75, 0.0])
    assert alpha_n == pytest.approx([0.25, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.pair_weights([-1e-3], [1e-3])
    with pytest.raises(noise.NoiseError):
        noise.pair_weights([0.0], [0.0])


def test_a_pair_device_reaches_the_outputs_only_through_the_other_side():
    h_outp, h_outn = np.array([500.0]), np.array([-200.0])
    found = noise.cell_isfs(h_outp, h_outn, np.array([0.9]), np.array([0.1]))
    assert found["pair_p"] == pytest.approx([0.1 * 700.0])
    assert found["pair_n"] == pytest.approx([-0.9 * 700.0])
    assert found["tail"] == pytest.approx([-(0.9 * -200.0 + 0.1 * 500.0)])
    assert found["load_p"] == pytest.approx(h_outp)
    assert found["load_n"] == pytest.approx(h_outn)


def test_a_tail_under_a_balanced_pair_sees_only_the_common_mode():
    found = noise.cell_isfs(np.array([400.0]), np.array([-400.0]), np.array([0.5]), np.array([0.5]))
    assert found["tail"] == pytest.approx([0.0], abs=1e-12)


# Phase noise figures

def test_ssb_and_figure_of_merit_of_a_known_spectrum():
    carrier = 1e9
    timing = 2 * 1e-8 / (2 * math.pi * carrier) ** 2
    assert noise.ssb_dbc(np.array([timing]), carrier)[0] == pytest.approx(-80.0)
    assert noise.figure_of_merit(-80.0, 1e6, carrier, 1e-3) == pytest.approx(-140.0)
    assert noise.figure_of_merit(-80.0, 1e6, carrier, 2e-3) == pytest.approx(-140.0 + 10 * math.log10(2))
    with pytest.raises(noise.NoiseError):
        noise.figure_of_merit(-80.0, 0.0, carrier, 1e-3)


# Loop shaping

def test_a_flat_source_through_a_first_order_high_pass_integrates_to_its_closed_form():
    frequency = np.logspace(4, 9, 2001)
    level, corner = 1e-26, 20e6
    shaped = noise.injection_filtered(frequency, np.full(frequency.size, level), corner)
    found = noise.integrate(frequency, shaped, 1e5, 125e6)
    expected = level * ((125e6 - 1e5) - corner * (math.atan(125e6 / corner) - math.atan(1e5 / corner)))
    assert found == pytest.approx(expected, rel=2e-3)


def test_a_flat_source_through_the_closed_loop_matches_the_loop_model():
    view = loop()
    frequency = np.logspace(4, 9, 2001)
    found = noise.integrate(frequency, noise.reference_transfer(view, frequency), 1e5, 125e6)
    direct = np.abs(view.closed_loop(frequency)) ** 2
    assert found == pytest.approx(noise.integrate(frequency, direct, 1e5, 125e6), rel=1e-12)

    # in band the output follows the input, out of band it is removed
    assert noise.reference_transfer(view, 1e5) == pytest.approx(1.0, rel=0.01)
    assert noise.vco_transfer(view, 1e9) == pytest.approx(1.0, rel=0.01)
    assert noise.vco_transfer(view, 1e5) < 1e-3


def test_vctrl_noise_reaches_the_output_as_the_oscillator_gain_beyond_the_loop():
    view = loop()
    frequency = np.array([2e8])
    s = 2j * math.pi * frequency
    open_loop = (view.kvco / 7e9 / s) / (1 + s / (2 * math.pi * view.replica_pole))
    expected = np.abs(open_loop / (1 + view.gain(frequency))) ** 2
    assert noise.vctrl_timing(view, frequency, 7e9) == pytest.approx(expected, rel=1e-12)
    assert noise.vctrl_timing(view, frequency, 7e9)[0] == pytest.approx(
        (view.kvco / 7e9) ** 2 / (2 * math.pi * 2e8) ** 2, rel=0.2)


def test_pump_noise_is_referred_by_its_duty_and_mean_current():
    view = loop()
    found = noise.pump_timing(view, np.array([4e-24]), 0.02)
    assert found[0] == pytest.approx(4e-24 * 0.02 / (100e-6 * 250e6) ** 2, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.pump_timing(view, np.array([4e-24]), 0.0)


def test_r1_noise_at_low_frequency_is_divided_by_the_capacitors():
    view = loop()
    found = noise.resistor_vctrl(view, np.array([10.0]), 300.0)
    expected = 4 * noise.BOLTZMANN * 300.0 * view.r1 * (view.c1 / (view.c1 + view.c2)) ** 2
    assert found[0] == pytest.approx(expected, rel=1e-6)


def test_edge_timing_of_white_noise_is_flat_with_the_known_level():
    frequency = np.array([1e5, 1e7])
    found = noise.edge_timing(frequency, 6e-24, np.zeros(2), 100e-6, 60e-12, 6, 250e6)
    assert found == pytest.approx(np.full(2, 6e-24 * 60e-12 / (100e-6 ** 2 * 250e6)), rel=1e-12)
    flicker = noise.edge_timing(frequency, 6e-24, np.array([1e-21, 0.0]), 100e-6, 60e-12, 6, 250e6)
    assert flicker[0] - found[0] == pytest.approx(1e-21 * (60e-12 / 100e-6) ** 2 / 6, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(frequency, 6e-24, np.zeros(2), 0.0, 60e-12, 6, 250e6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_shares_sum_in_power_whatever_the_order(order):
    variances = {order[0]: 9e-24, order[1]: 16e-24}
    parts, total = noise.shares(variances)
    assert total == pytest.approx(5e-12)
    assert parts[order[0]] == pytest.approx((3e-12, 36.0))
    assert parts[order[1]] == pytest.approx((4e-12, 64.0))


def test_shares_refuse_no_source_a_silent_set_or_a_bad_variance():
    with pytest.raises(noise.NoiseError):
        noise.shares({})
    with pytest.raises(noise.NoiseError):
        noise.shares({"a": 0.0})
    with pytest.raises(noise.NoiseError):
        noise.shares({"a": 1e-24, "b": float("nan")})


# Bench readers and plan

def test_the_kicks_cover_the_cycle_even_with_the_period_a_little_off():
    period = 1 / 7e9
    for error in (0.97, 1.0, 1.03):
        plan = jitter.kick_plan(period * error)
        ring = [centre for node, centre in plan if node == "ph0"]
        rises = np.arange(0, ring[-1] + period, period)
        phases = noise.kick_phases(ring, rises, period)
        assert noise.largest_gap(phases) < jitter.LARGEST_PHASE_GAP


def test_cell_devices_reads_the_ring_cell_and_fails_on_a_missing_device():
    text = (ROOT / "circuits" / "vco_cell.sp").read_text()
    devices = jitter.cell_devices(text)
    assert devices["Npair_p"][:5] == ("outn", "inp", "tail", "vss", "nmos_lvt")
    assert "$" not in devices["Npair_p"][5]
    with pytest.raises(jitter.JitterError):
        jitter.cell_devices(text.replace("Ntail ", "Xtail "))


class DeckContext:
    def preamble(self, title):
        return f"{title}\n"


def test_a_device_deck_probes_sources_only_when_it_holds_a_pair():
    voltages = {"outn": 0.5, "inp": 0.45, "tail": 0.2, "vss": 0.0}
    pair = ("outn", "inp", "tail", "vss", "nmos_lvt", "nfin=4")
    with_pair = jitter.device_deck(DeckContext(), {"Npair_p_0": (pair, voltages)}, {})
    gates_only = jitter.device_deck(DeckContext(), {}, jitter.gate_devices(0.7))
    assert with_pair.count("\nac lin 1 ") == 1 and "print source_Npair_p_0" in with_pair
    assert "Vs_Npair_p_0 s_Npair_p_0 0 dc 0.2 ac 1" in with_pair
    assert "ac lin" not in gates_only and "source_" not in gates_only
    assert gates_only.count("\nnoise v(d_") == 2
    assert "setplot noise1\n" in gates_only and "setplot noise3\n" in gates_only


def test_a_spectrum_file_must_be_whole(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {10 ** k:e} 1e-12\n" for k in range(4, 11)))
    frequency, psd = jitter.read_spectrum(path)
    assert psd == pytest.approx(np.full(7, 1e-24))
    path.write_text(" frequency onoise_spectrum\n 1e4 1e-12\n 1e5 garbled\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "missing.txt")


def test_a_wave_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time diff supply\n 0 0 0\n 1e-12 0.1 0\n 2e-12 0.2 0\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_wave(path)


def test_a_figure_missing_from_the_log_fails():
    assert jitter.printed({"current_a": 1.0}, "current", ["a"]) == {"a": 1.0}
    with pytest.raises(jitter.JitterError):
        jitter.printed({"current_a": 1.0}, "current", ["a", "b"])
    with pytest.raises(jitter.JitterError):
        jitter.printed({"current_a": float("nan")}, "current", ["a"])


def test_split_spectrum_takes_white_from_the_top_of_the_sweep():
    frequency = np.logspace(4, 10, 7)
    psd = 1e-24 + 1e-18 / frequency
    white, flicker = jitter.split_spectrum(frequency, psd)
    assert white == pytest.approx(psd[-1])
    assert flicker[0] == pytest.approx(psd[0] - psd[-1])
    with pytest.raises(jitter.JitterError):
        jitter.split_spectrum(frequency[:4], psd[:4])


# Plot input

def phase_noise_data(points=12):
    frequency = [1e4 * 10 ** (index / 2) for index in range(points)]
    curve = [-80.0 - index for index in range(points)]
    return {"generated": "test", "corner": "tt", "carrier_hz": 7e9, "band_hz": [1e5, 125e6],
            "frequency_hz": frequency, "ssb_dbc": {"vco": curve, "r1": curve}, "total_dbc": curve,
            "ring_free_dbc": curve, "jitter_ps": {"vco": 1.0, "r1": 0.5}, "total_ps": 1.12}


def test_the_phase_noise_plot_reads_a_whole_file_and_refuses_a_garbled_one(tmp_path):
    import json
    sys.path.insert(0, str(ROOT / "doc"))
    import plots

    path = tmp_path / "phase_noise.json"
    path.write_text(json.dumps(phase_noise_data()))
    assert plots.read_phase_noise(path)["total_ps"] == pytest.approx(1.12)
    plots.phase_noise(path, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000

    for change in ({"total_dbc": [-80.0] * 11}, {"jitter_ps": {"vco": 1.0}},
                   {"ssb_dbc": {"vco": [-80.0] * 11 + [float("nan")], "r1": [-80.0] * 12}}):
        data = phase_noise_data()
        data.update(change)
        path.write_text(json.dumps(data))
        with pytest.raises(plots.PhaseNoiseError):
            plots.read_phase_noise(path)
    data = phase_noise_data()
    del data["carrier_hz"]
    path.write_text(json.dumps(data))
    with pytest.raises(plots.PhaseNoiseError):
        plots.read_phase_noise(path)
    path.write_text("{not json")
    with pytest.raises(plots.PhaseNoiseError):
        plots.read_phase_noise(path)
