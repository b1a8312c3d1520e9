import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402


# Readers

def write(path, text):
    path.write_text(text)
    return path


def test_read_columns_known_file(tmp_path):
    path = write(tmp_path / "wave.txt", " time up_v down_v\n 0 0 0.7\n 1e-12 0.1 0.6\n 2e-12 0.2 0.5\n")
    columns = decks.read_columns(path, ["up_v", "down_v"])
    assert list(columns) == ["time", "up_v", "down_v"]
    assert columns["time"][1] == pytest.approx(1e-12)
    assert columns["up_v"][2] == pytest.approx(0.2)
    assert columns["down_v"][0] == pytest.approx(0.7)


@pytest.mark.parametrize("text", [
    " time up_v down_v\n 0 0 0.7\n 1e-12 0.1 x\n 2e-12 0.2 0.5\n",
    " time up_v down_v\n 0 0 0.7\n 1e-12 0.1\n 2e-12 0.2 0.5\n",
    " time down_v up_v\n 0 0 0.7\n 1e-12 0.1 0.6\n 2e-12 0.2 0.5\n",
    " time up_v down_v\n 0 0 0.7\n 2e-12 0.1 0.6\n 1e-12 0.2 0.5\n",
    " time up_v down_v\n 0 0 0.7\n 1e-12 nan 0.6\n 2e-12 0.2 0.5\n",
    " time up_v down_v\n 0 0 0.7\n",
    "",
])
def test_read_columns_garbled_fails(tmp_path, text):
    with pytest.raises(decks.BlockError):
        decks.read_columns(write(tmp_path / "wave.txt", text), ["up_v", "down_v"])


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(decks.BlockError):
        decks.read_columns(tmp_path / "none.txt", ["up_v"])
