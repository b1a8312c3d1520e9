import ast
from pathlib import Path

import pytest

BENCHES_DIR = Path(__file__).resolve().parent.parent / "benches"
BENCHES = ("osc", "divider", "model_bench", "jitter", "loop", "pump")
SCRIPTS = ("make_cases", "tuning_sweep", "crossings", "run_block")


def imported(text):
    """Top-level names of every module that the text imports, in functions too."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            found.add(node.module.split(".")[0])
    return found


def benches_imported(name, folder=BENCHES_DIR):
    return imported((folder / f"{name}.py").read_text()) & set(BENCHES)


def test_imports_are_found_at_module_level_and_in_functions():
    text = ("import pump\nimport osc as oscillator\nfrom model.measure import edges\n"
            "def f():\n    from loop import steps_spanning\n    import model.pll\n    return 1\n")
    assert imported(text) == {"pump", "osc", "model", "loop"}
    assert imported("import numpy as np\n") == {"numpy"}


@pytest.mark.parametrize("bench", BENCHES)
def test_no_bench_imports_another(bench):
    assert benches_imported(bench) == set()


@pytest.mark.parametrize("name", ("measurements",) + SCRIPTS)
def test_the_measurements_and_scripts_import_no_bench(name):
    assert benches_imported(name) == set()


def test_a_bench_that_imports_another_is_caught(tmp_path):
    (tmp_path / "osc.py").write_text("import math\n\ndef f():\n    from pump import pump_deck\n")
    assert benches_imported("osc", tmp_path) == {"pump"}


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benches_imported("osc", tmp_path)
