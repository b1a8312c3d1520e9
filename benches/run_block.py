"""Run one block deck of benches/blocks at one corner: python3 benches/run_block.py NAME [CORNER]."""

import os
import sys
import time
from pathlib import Path

import spice


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: run_block.py NAME [CORNER]")
    name = argv[1]
    corner = argv[2] if len(argv) == 3 else "tt"
    deck = spice.ROOT / "benches" / "blocks" / f"{name}.sp"
    folder = spice.ROOT / "build" / "blocks" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header_text(corner, os.environ.get("HURTLECLK_CWIRE", "0.15f")))
    (folder / "cells.spice").write_text(spice.cells_text())
    start = time.time()
    try:
        found, cpu = spice.run(deck.read_text(), folder, name)
    except spice.SimulationError as error:
        print(f"{name} {corner}: {error}")
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"{name} {corner}: cpu {cpu:.1f} s, wall {time.time() - start:.1f} s, log {folder / name}.log")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
