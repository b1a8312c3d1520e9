CORNER ?= tt
CONFIG := signoff/hurtleclk.toml
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: signoff test osc loop block wires plots clean

# only PASS and OPEN land; OPEN means every miss is on signoff/pending
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.log
	tail -1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test:
	$(PYTHON) -m pytest -q tests

osc loop:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

block:
	$(PYTHON) benches/run_block.py $(B) $(CORNER)

# every row again with doubled wire loads, standing in for layout
wires:
	mkdir -p build
	HURTLECLK_CWIRE=0.30f signoff run $(CONFIG) --only spec -v | tee build/wires.log

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
