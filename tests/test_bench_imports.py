import ast
from pathlib import Path

import pytest

BENCHES_DIR = Path(__file__).resolve().parent.parent / "benches"
BENCHES = ("osc", "divider", "model_bench", "jitter", "loop", "pump")
MEASUREMENTS = ("decks", "ring", "band_search", "loop_filter", "pump_currents", "detector", "lock_window",
                "replica", "latency", "ilfd", "trim", "ilfd_range", "loop_parameters")
SCRIPTS = ("make_cases", "tuning_sweep", "crossings", "run_block", "wires", "area", "window_seeds")
HELPERS = ("spice", "mismatch", "junctions", "behavioural")

# The bench script runs every bench by its mode, so it alone imports them.
BENCH_SCRIPT = "hurtleclk_bench"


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
    return imported((folder / f"{name}.py").read_text()) & (set(BENCHES) | {BENCH_SCRIPT})


def measurement_graph(folder=BENCHES_DIR, names=MEASUREMENTS):
    """{measurement module: the measurement modules it imports}."""
    return {name: imported((folder / f"{name}.py").read_text()) & set(names) - {name} for name in names}


def cycle(graph):
    """One import cycle of the graph as a list of modules, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for child in sorted(graph.get(name, ())):
            if state.get(child) == "open":
                return path[path.index(child):] + [child]
            if child not in state:
                found = visit(child, path + [child])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_imports_are_found_at_module_level_and_in_functions():
    text = ("import pump\nimport osc as oscillator\nfrom model.measure import edges\n"
            "def f():\n    from loop import steps_spanning\n    import model.pll\n    return 1\n")
    assert imported(text) == {"pump", "osc", "model", "loop"}
    assert imported("import numpy as np\n") == {"numpy"}


def test_every_module_of_the_benches_is_sorted():
    found = {path.stem for path in BENCHES_DIR.glob("*.py")}
    assert found == set(BENCHES + MEASUREMENTS + SCRIPTS + HELPERS) | {BENCH_SCRIPT}


@pytest.mark.parametrize("bench", BENCHES)
def test_no_bench_imports_another(bench):
    assert benches_imported(bench) == set()


@pytest.mark.parametrize("name", MEASUREMENTS + SCRIPTS + HELPERS)
def test_the_measurements_scripts_and_helpers_import_no_bench(name):
    assert benches_imported(name) == set()


def test_the_measurements_import_one_another_without_a_cycle():
    graph = measurement_graph()
    assert cycle(graph) is None
    assert graph["decks"] == set()
    assert "ring" in graph["ilfd_range"] and "ilfd_range" in graph["loop_parameters"]


def test_a_bench_that_imports_another_is_caught(tmp_path):
    (tmp_path / "osc.py").write_text("import math\n\ndef f():\n    from pump import pump_deck\n")
    assert benches_imported("osc", tmp_path) == {"pump"}


def test_a_measurement_that_imports_a_bench_is_caught(tmp_path):
    (tmp_path / "ilfd_range.py").write_text("import math\n\nfrom divider import band_search\n")
    (tmp_path / "ring.py").write_text("def f():\n    import hurtleclk_bench\n")
    assert benches_imported("ilfd_range", tmp_path) == {"divider"}
    assert benches_imported("ring", tmp_path) == {"hurtleclk_bench"}


def test_a_cycle_among_the_measurements_is_caught(tmp_path):
    (tmp_path / "decks.py").write_text("import math\n")
    (tmp_path / "ring.py").write_text("from decks import number\n")
    (tmp_path / "ilfd.py").write_text("def f():\n    from ring import kick\n")
    graph = measurement_graph(tmp_path, ("decks", "ring", "ilfd"))
    assert cycle(graph) is None
    (tmp_path / "decks.py").write_text("import math\nimport ilfd\n")
    graph = measurement_graph(tmp_path, ("decks", "ring", "ilfd"))
    assert cycle(graph) == ["decks", "ilfd", "ring", "decks"]
    assert cycle({"ring": {"ring"}}) == ["ring", "ring"]


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benches_imported("osc", tmp_path)
