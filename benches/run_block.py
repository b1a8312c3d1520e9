"""Run one block deck of benches/blocks at one corner: python3 benches/run_block.py NAME [CORNER]."""

import os
import sys
import time

import spice

BLOCKS = spice.ROOT / "benches" / "blocks"


@spice.answered
def main(argv):
    if len(argv) not in (2, 3):
        raise spice.InputError("usage: run_block.py NAME [CORNER]")
    name = spice.choose("block", argv[1], sorted(path.stem for path in BLOCKS.glob("*.sp")))
    corner = argv[2] if len(argv) == 3 else "tt"
    header = spice.header_text(corner, os.environ.get("HURTLECLK_CWIRE", "0.15f"))
    folder = spice.ROOT / "build" / "blocks" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(spice.cells_text())
    start = time.time()
    try:
        found, cpu = spice.run((BLOCKS / f"{name}.sp").read_text(), folder, name)
    except spice.InputError:
        raise
    except spice.SimulationError as error:
        print(f"{name} {corner}: {error}")
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"{name} {corner}: cpu {cpu:.1f} s, wall {time.time() - start:.1f} s, log {folder / name}.log")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
