import math
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch  # noqa: E402

PAIR = """.subckt pair a b t vss
N1 a b t vss nmos_lvt nfin=4 m=5 l=100n   $ pair
N2 b a t vss nmos_lvt nfin=4 m=5 l=100n
Ntail t b vss vss nmos_lvt nfin=2
.ends pair"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines()
            if "delvtrand=" in line]


def test_sigma_law_known_values():
    assert mismatch.sigma_vt(20e-9, 1) == pytest.approx(0.030)
    assert mismatch.sigma_vt(80e-9, 1) == pytest.approx(0.015)
    assert mismatch.sigma_vt(20e-9, 4) == pytest.approx(0.015)


def test_sigma_rejects_empty_device():
    with pytest.raises(ValueError):
        mismatch.sigma_vt(0, 4)
    with pytest.raises(ValueError):
        mismatch.sigma_vt(20e-9, 0)


def test_every_device_drawn_comment_kept_and_renamed():
    text = mismatch.with_mismatch(PAIR, "mc1", "pair_mc1")
    assert text.splitlines()[0].split()[:2] == [".subckt", "pair_mc1"]
    assert text.splitlines()[-1] == ".ends"
    assert len(offsets(text)) == 3
    assert text.splitlines()[1].endswith("$ pair")


def test_same_seed_same_draw_other_seed_differs():
    assert offsets(mismatch.with_mismatch(PAIR, "mc1")) == offsets(mismatch.with_mismatch(PAIR, "mc1"))
    assert offsets(mismatch.with_mismatch(PAIR, "mc1")) != offsets(mismatch.with_mismatch(PAIR, "mc2"))


def test_spread_follows_the_law_and_sign():
    # one device of 20 fins at 100 nm: sigma = 30 mV * sqrt(20 / 2000) = 3 mV
    device = ".subckt one a\nN1 a a 0 0 nmos_lvt nfin=4 m=5 l=100n\n.ends"
    draws = [offsets(mismatch.with_mismatch(device, seed))[0] for seed in range(2000)]
    assert statistics.pstdev(draws) == pytest.approx(0.003, rel=0.06)
    # the threshold offset of seed 7 enters with the opposite sign
    import random
    expected = random.Random(7).gauss(0.0, 0.003)
    assert draws[7] == pytest.approx(-expected, rel=1e-3)


def test_named_seed_is_stable():
    assert mismatch.seed_number("mc1") == mismatch.seed_number("mc1")
    assert mismatch.seed_number("mc1") != mismatch.seed_number("mc2")
    with pytest.raises(ValueError):
        mismatch.seed_number("")


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        mismatch.with_mismatch("N1 a b c d nmos_lvt nfin=2", "mc1")
    with pytest.raises(ValueError):
        mismatch.with_mismatch(".subckt x a\nR1 a 0 1k\n.ends", "mc1")
    with pytest.raises(ValueError):
        mismatch.with_mismatch(".subckt x a\nN1 a a 0 0 nmos_lvt l=20n\n.ends", "mc1")
    with pytest.raises(ValueError):
        mismatch.with_mismatch(mismatch.with_mismatch(PAIR, "mc1"), "mc2")


def test_subcircuit_text_found_and_missing():
    netlist = "* top\n" + PAIR + "\n.subckt other a\n.ends other\n"
    assert mismatch.subcircuit_text(netlist, "pair").startswith(".subckt pair")
    with pytest.raises(ValueError):
        mismatch.subcircuit_text(netlist, "absent")
