import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ilfd_range  # noqa: E402
import loop_parameters  # noqa: E402


# Generated cases

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_case_file_reads_back_with_its_sources(corner):
    from model.pll import Parameters

    parameters = Parameters.from_json((ROOT / "tests" / "cases" / f"model_{corner}.json").read_text())
    assert parameters.corner == corner
    assert f"benches/make_cases.py {corner}" in parameters.sources["generated_by"]
    for name in ("tuning", "ilfd.ratio", "ilfd.trim_step", "pump", "filter", "reset_pulse",
                 "replica_pole", "divider_latency"):
        assert parameters.sources[name]
    assert "_range (staircase of the nominal ILFD" in parameters.sources["ilfd.lock_range"]
    assert 0.05 < parameters.ilfd.lock_lower < 0.5 and 0.05 < parameters.ilfd.lock_upper < 0.5

    # figures in their units, within a factor of about 2 of the design
    assert 50e-6 < parameters.pump.up < 200e-6 and 50e-6 < parameters.pump.down < 200e-6
    assert abs(parameters.pump.leakage) < 1e-6
    assert 300 < parameters.filter.r1 < 1200 and 100e-12 < parameters.filter.c1 < 400e-12
    assert 3e-12 < parameters.filter.c2 < 15e-12
    assert 30e-12 < parameters.reset_pulse < 200e-12
    assert 100e6 < parameters.replica_pole < 5e9
    assert 10e-12 < parameters.divider_latency < 300e-12
    assert 0.9 < parameters.ilfd.ratio < 1.1
    assert 0.004 < parameters.ilfd.trim_step < 0.03
    assert 3.5e9 < parameters.tuning.frequency(parameters.vdd / 2, 31)


def test_logic_band_is_the_model_search_at_the_preset():
    from model.pll import select_band
    from model.tuning import Tuning

    # 263 ps at band 0 and 0.35 V, 4.2 ps shorter a band code, 7 GHz between bands 28 and 29
    law = Tuning(offset=(263e-12, -3 * 263e-12), slope=(-4.2e-12, 3 * 4.2e-12), centre=0.35, low=0.1, high=0.6)
    assert loop_parameters.logic_band(law, 0.35, 7.0e9) == 29
    assert loop_parameters.logic_band(law, 0.35, 4.0e9) == 3
    assert loop_parameters.logic_band(law, 0.45, 7.0e9) < 29
    parameters = type("Held", (), {"tuning": law, "preset_v": 0.35, "reference_hz": 250e6})
    assert loop_parameters.logic_band(law, 0.35, 6.0e9) == select_band(parameters, 24)


def locking_found(outer=9.3e9):
    found = {"free": 7.0e9, "lower": 5.6e9, "upper": 9.1e9, "lower_bracket": (5.5e9, 5.7e9),
             "upper_bracket": (9.0e9, outer), "run": "model_ilfd_26_nominal_vmid_m1_range", "band": 26,
             "trim": -1, "trim_runs": ["model_ilfd_26_nominal_vmid_m4", "model_ilfd_26_nominal_vmid_p0"],
             "ring_run": "model_ilfd_osc_26", "frequency": 7.05e9}
    found["lower_fraction"], found["upper_fraction"] = ilfd_range.range_fractions(found)
    return found


def test_range_source_names_every_run():
    text = loop_parameters.range_source(locking_found())
    for name in ("model_ilfd_26_nominal_vmid_m1_range", "model_ilfd_26_nominal_vmid_m4",
                 "model_ilfd_26_nominal_vmid_p0", "model_ilfd_osc_26", "band 26", "trim -1"):
        assert name in text
    assert "bound" not in text
    assert "upper edge held lock" in loop_parameters.range_source(locking_found(outer=None))


def test_print_range_gives_both_edges_as_fractions(capsys):
    loop_parameters.print_range(locking_found(), 26)
    text = capsys.readouterr().out
    assert "lower 0.2000, upper 0.3000" in text
    assert "5.600 GHz (5.500 to 5.700)" in text and "9.100 GHz (9.000 to 9.300)" in text
    assert "model_ilfd_26_nominal_vmid_m1_range" in text and "ratio's band" not in text
    loop_parameters.print_range(locking_found(outer=None), 25)
    text = capsys.readouterr().out
    assert "(9.000 to open)" in text and "the ratio's band is 25" in text
