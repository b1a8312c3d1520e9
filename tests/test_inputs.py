"""Wrong names on the command line get one line that names the choices."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def answer(*argv, environment=None):
    done = subprocess.run([sys.executable, *map(str, argv)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **(environment or {})}, timeout=120)
    return done.returncode, done.stdout, done.stderr.strip().splitlines()


def one_line(argv, *names, environment=None):
    status, out, lines = answer(*argv, environment=environment)
    assert status == 2, (out, lines)
    assert len(lines) == 1, lines
    for name in names:
        assert name in lines[0]
    return lines[0]


def test_wrong_block():
    line = one_line([BENCHES / "run_block.py", "nokit", "tt"], "'nokit'", "pfd", "vco_startup")
    assert line.startswith("run_block.py: no block")


def test_wrong_corner_of_a_block():
    one_line([BENCHES / "run_block.py", "pfd", "nocorner"], "'nocorner'", "tt", "ss_hot", "ff_cold")


def test_wrong_mode(tmp_path):
    one_line([BENCHES / "hurtleclk_bench.py", "nomode", "tt", tmp_path], "'nomode'", "osc", "jitter", "loop")


def test_wrong_corner_of_a_bench(tmp_path):
    one_line([BENCHES / "hurtleclk_bench.py", "osc", "nocorner", tmp_path], "'nocorner'", "tt", "slow_cold")


def test_bench_outside_signoff_without_a_corner():
    environment = {name: "" for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    one_line([BENCHES / "hurtleclk_bench.py", "pump"], "SIGNOFF_CORNER", "CORNER FOLDER",
             environment=environment)


def test_missing_pdk_root(tmp_path):
    one_line([BENCHES / "hurtleclk_bench.py", "pump", "tt", tmp_path], "PDK_ROOT", environment={"PDK_ROOT": ""})
    one_line([BENCHES / "run_block.py", "pfd", "tt"], "PDK_ROOT", environment={"PDK_ROOT": ""})


def test_pdk_root_without_the_kit(tmp_path):
    one_line([BENCHES / "hurtleclk_bench.py", "pump", "tt", tmp_path / "run"], "bsimcmg.osdi", "asap7",
             environment={"PDK_ROOT": str(tmp_path / "nokit")})


def test_wrong_corner_of_the_sweeps(tmp_path):
    one_line([BENCHES / "tuning_sweep.py", "nocorner", tmp_path / "out.json"], "'nocorner'", "ff_cold")
    one_line([BENCHES / "make_cases.py", "nocorner"], "'nocorner'", "ss_hot")


def test_wrong_bench_of_the_crossings(tmp_path):
    one_line([BENCHES / "crossings.py", tmp_path / "out.json", "nobench"], "'nobench'", "osc", "divider",
             "pump", "model")
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("variables", [["B=nokit"], ["B=pfd", "CORNER=nocorner"]])
def test_make_block_answers_without_a_traceback(variables):
    done = subprocess.run(["make", "-s", "block", f"PYTHON={sys.executable}", *variables], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "Traceback" not in done.stderr + done.stdout
    assert "run_block.py: no " in done.stderr


def test_wrong_seed_and_worker_count_of_the_divider_sweep(tmp_path):
    sweep = [BENCHES / "divider.py", "sweep", "tt", tmp_path / "out.txt", tmp_path / "run"]
    one_line(sweep + ["2", "mc1", "mc9"], "'mc9'", "mc1", "mc5")
    one_line(sweep + ["two"], "'two'")
    one_line(sweep[:2] + ["nocorner"] + sweep[3:] + ["2"], "'nocorner'", "tt")
    assert not (tmp_path / "out.txt").exists()
