import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_filter  # noqa: E402
import spice  # noqa: E402


def test_top_filter_reads_the_top():
    values = loop_filter.top_filter(loop_filter.TOP.read_text())
    assert values == pytest.approx({"r1": 630.0, "c1": 215e-12, "c2": 7.1e-12})


def test_filter_defaults_are_the_tops_values():
    header = re.search(r"^\.subckt lf .*$", (ROOT / "circuits" / "lf.sp").read_text(), re.MULTILINE)
    defaults = {key: spice.spice_number(value)
                for key, value in re.findall(r"\b(r1|c1|c2)=(\S+)", header.group(0))}
    assert defaults == pytest.approx(loop_filter.top_filter(loop_filter.TOP.read_text()))


def test_top_filter_ignores_the_comment():
    text = "Xlf vctrl vbuf preset vdd vss lf r1=1k c1=20p c2=1p   $ c2=9p\n"
    assert loop_filter.top_filter(text) == pytest.approx({"r1": 1e3, "c1": 20e-12, "c2": 1e-12})


@pytest.mark.parametrize("text", [
    "Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd vss cp\n",
    "Xlf vctrl vbuf preset vdd vss lf r1=630 c1=215p\n",
    "Xlf vctrl vbuf preset vdd vss lf r1=630 c1=215p c2=seven\n",
])
def test_top_filter_garbled_fails(text):
    with pytest.raises(ValueError):
        loop_filter.top_filter(text)

# Filter fit

FREQUENCIES = np.logspace(4, 9, 101)


@pytest.mark.parametrize("r1, c1, c2", [(630.0, 215e-12, 7.1e-12), (2.4e3, 55e-12, 1.85e-12)])
def test_fit_filter_known_answer(r1, c1, c2):
    fit = loop_filter.fit_filter(FREQUENCIES, loop_filter.filter_impedance(FREQUENCIES, r1, c1, c2))
    assert fit["r1"] == pytest.approx(r1, rel=1e-6)
    assert fit["c1"] == pytest.approx(c1, rel=1e-6)
    assert fit["c2"] == pytest.approx(c2, rel=1e-6)
    assert fit["largest_error"] < 1e-6


def test_fit_filter_tells_c1_from_c2():
    impedance = loop_filter.filter_impedance(FREQUENCIES, 630.0, 7.1e-12, 215e-12)
    fit = loop_filter.fit_filter(FREQUENCIES, impedance)
    assert fit["c1"] == pytest.approx(7.1e-12, rel=1e-6)
    assert fit["c2"] == pytest.approx(215e-12, rel=1e-6)


def test_fit_filter_reports_a_poor_fit():
    impedance = loop_filter.filter_impedance(FREQUENCIES, 630.0, 215e-12, 7.1e-12)
    impedance = impedance * (1 + 0.05 * np.sin(np.log(FREQUENCIES)))
    assert loop_filter.fit_filter(FREQUENCIES, impedance)["largest_error"] > 0.02


@pytest.mark.parametrize("frequency, impedance", [
    (FREQUENCIES[:5], loop_filter.filter_impedance(FREQUENCIES[:5], 630.0, 215e-12, 7.1e-12)),
    (FREQUENCIES, np.full(FREQUENCIES.size, 1e3 + 0j)),
    (FREQUENCIES, np.where(FREQUENCIES > 1e6, np.nan, 1.0) + 0j),
    (FREQUENCIES[:50], loop_filter.filter_impedance(FREQUENCIES, 630.0, 215e-12, 7.1e-12)),
])
def test_fit_filter_garbled_fails(frequency, impedance):
    with pytest.raises(ValueError):
        loop_filter.fit_filter(frequency, impedance)
