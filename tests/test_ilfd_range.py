import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ilfd_range  # noqa: E402


# The model's locking range

def test_range_fractions_known_answer():
    lower, upper = ilfd_range.range_fractions({"free": 7.0e9, "lower": 5.6e9, "upper": 9.1e9})
    assert lower == pytest.approx(0.2) and upper == pytest.approx(0.3)


@pytest.mark.parametrize("free, lower, upper", [(7.0e9, 9.1e9, 5.6e9), (7.0e9, 7.2e9, 9.1e9),
                                                (7.0e9, 5.6e9, 6.9e9), (float("nan"), 5.6e9, 9.1e9),
                                                (7.0e9, None, 9.1e9), (0.0, 5.6e9, 9.1e9)])
def test_range_fractions_swapped_or_garbled_fails(free, lower, upper):
    with pytest.raises(ilfd_range.DividerError):
        ilfd_range.range_fractions({"free": free, "lower": lower, "upper": upper})


def test_range_fractions_without_an_edge_fails():
    with pytest.raises(KeyError):
        ilfd_range.range_fractions({"free": 7.0e9, "lower": 5.6e9})


def test_ilfd_lock_range_runs_the_nominal_divider_at_vmid(monkeypatch):
    calls = []
    ring = {"vmid": {"frequency": 7.05e9}}
    monkeypatch.setattr(ilfd_range, "operating_points", lambda ctx, bands, prefix: {bands[0]: {"vbn": 0.3}})

    def ring_points(ctx, band, guesses, points, prefix):
        calls.append(("ring", band, tuple(points), prefix, guesses(band)))
        return ring

    def trim_case(ctx, case, rings, library, prefix):
        calls.append(("trim", case["band"], library["name"], library["text"], prefix))
        return {"trim": -1, "free": {0: 3.6e9, -4: 3.45e9}}

    def locking_range(ctx, case, point, found, trim, library, prefix):
        calls.append(("range", point, found is ring["vmid"], trim, library["name"], prefix))
        return {"free": 7.0e9, "lower": 5.6e9, "upper": 9.1e9, "run": "x"}

    monkeypatch.setattr(ilfd_range, "ring_points", ring_points)
    monkeypatch.setattr(ilfd_range, "trim_case", trim_case)
    monkeypatch.setattr(ilfd_range, "locking_range", locking_range)
    found = ilfd_range.ilfd_lock_range(None, 26)
    assert calls == [("ring", 26, ("vmid",), "model_ilfd", {"vbn": 0.3}),
                     ("trim", 26, "ilfd", "", "model_ilfd"),
                     ("range", "vmid", True, -1, "ilfd", "model_ilfd")]
    assert (found["lower_fraction"], found["upper_fraction"]) == (pytest.approx(0.2), pytest.approx(0.3))
    assert found["trim_runs"] == ["model_ilfd_26_nominal_vmid_m4", "model_ilfd_26_nominal_vmid_p0"]
    assert found["ring_run"] == "model_ilfd_osc_26" and found["trim"] == -1


def test_ring_points_refuses_an_unknown_point():
    with pytest.raises(ValueError):
        ilfd_range.ring_points(None, 26, lambda band: None, ("vmid", "vtop"))


def test_oscillator_deck_needs_a_window_for_every_point():
    with pytest.raises(ValueError):
        ilfd_range.oscillator_deck(None, 26, [0.15, 0.35], windows=(2e-9,))
