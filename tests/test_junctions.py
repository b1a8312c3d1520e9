import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import junctions  # noqa: E402


def test_regions_share_the_inner_diffusion():
    assert junctions.regions(1) == (1, 1)
    assert junctions.regions(2) == (1, 2)
    assert junctions.regions(3) == (2, 2)
    assert junctions.regions(4) == (2, 3)


def test_one_finger_known_values():
    # 4 fins: 108 nm wide, 34 nm long
    values = junctions.geometry(4, 1)
    assert values["adeo"] == pytest.approx(108e-9 * 34e-9)
    assert values["aseo"] == pytest.approx(108e-9 * 34e-9)
    assert values["pdeo"] == pytest.approx(2 * (108e-9 + 34e-9))


def test_two_fingers_put_both_ends_on_the_source():
    values = junctions.geometry(4, 2)
    assert values["aseo"] == pytest.approx(2 * values["adeo"])
    # after the model takes off the two gate edges, the drain keeps its two short sides
    assert values["pdeo"] - 2 * 4 * junctions.FIN_PITCH == pytest.approx(2 * 34e-9)


def test_parameter_sizes_give_the_same_rule():
    line = "Ntail t b 0 0 nmos_lvt nfin={fins} nf={fingers} l=42n"
    annotated = junctions.annotate(line)
    expression = annotated.split("adeo=")[1].split()[0].strip("{}")
    value = eval(expression.replace("floor", "__import__('math').floor"),
                 {"fins": 16, "fingers": 3})
    assert value == pytest.approx(junctions.geometry(16, 3)["adeo"])


def test_annotation_keeps_comment_and_replaces_old_values():
    line = "N1 d g s b nmos_lvt nfin=2 adeo=1e-12   $ pair"
    annotated = junctions.annotate(line)
    assert annotated.endswith("$ pair")
    assert annotated.count("adeo=") == 1
    assert junctions.annotate(annotated) == annotated


def test_garbled_devices_fail():
    with pytest.raises(ValueError):
        junctions.annotate("N1 d g s b nmos_lvt l=20n")
    with pytest.raises(ValueError):
        junctions.annotate("N1 d g s b nmos_lvt nfin=0")
    with pytest.raises(ValueError):
        junctions.geometry(4, 0)


def test_circuits_follow_the_rule():
    assert junctions.main(["junctions.py", "--check"]) == 0
