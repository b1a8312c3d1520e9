CORNER ?= tt
WORKERS ?= 2
SEEDS ?= mc1 mc2 mc3 mc4 mc5
CONFIG := signoff/hurtleclk.toml
SPEC := build/signoff/hurtleclk/spec
BASE ?= build/signoff_base
WIRES := build/wires
VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
SHELL := /bin/bash

# the benches run as python3, which must be the environment's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup signoff test osc divider divider-sweep model jitter loop pump logic flow flow-plot block wires wires-base wires-table keep crossings tuning window-seeds plots clean

# the project's Python packages, in a virtual environment of their own
setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt

# only PASS and OPEN land; OPEN means every miss is on signoff/pending
signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; test $${PIPESTATUS[0]} -le 1
	$(MAKE) --no-print-directory keep KEEP=$(BASE)
	tail -1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# four workers, each taking whole files, so that a module's fixture runs once
test:
	@test -x $(PYTHON) || { echo "no $(PYTHON): run make setup first" >&2; exit 1; }
	$(PYTHON) -m pytest -q -n 4 --dist loadfile tests

osc divider model loop pump:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The jitter bench has no sign-off row of its own (the model bench prints the locked one),
# so it runs outside signoff in a folder of its own.
jitter:
	$(PYTHON) -u benches/hurtleclk_bench.py jitter $(CORNER) build/jitter/$(CORNER)

# every band and seeds mc1 to mc5 (or SEEDS) at one corner, WORKERS runs at once, kept out of CI
divider-sweep:
	mkdir -p build
	$(PYTHON) -u benches/divider.py sweep $(CORNER) doc/divider_sweep_$(CORNER).txt build/divider_sweep_$(CORNER) \
		$(WORKERS) $(SEEDS)

logic:
	$(PYTHON) -u tb/logic_bench.py

# the logic through ORFS into build/flow, outside signoff
flow:
	$(PYTHON) -u flow/flow_bench.py build/flow

# the routed logic from the last make flow, drawn by KLayout
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is unset: it names the Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) flow/plot_routed.py build/flow/orfs/results/asap7/hurtleclk_ctrl/base/6_final.gds doc/routed_logic.png

block:
	$(PYTHON) benches/run_block.py "$(B)" $(CORNER)

# Every row again with doubled wire loads, standing in for layout, against the base run's values
# in BASE, which make signoff or make wires-base leaves there. A missed row or a failed bench ends
# a run with FAIL (exit 1), and its values are kept all the same; a configuration that can't be
# read (exit 2) stops it.
wires:
	mkdir -p build
	HURTLECLK_CWIRE=0.30f signoff run $(CONFIG) --only spec -v | tee build/wires.log; test $${PIPESTATUS[0]} -le 1
	$(MAKE) --no-print-directory keep KEEP=$(WIRES)
	$(MAKE) --no-print-directory wires-table

# the spec rows alone at the usual wire load
wires-base:
	mkdir -p build
	signoff run $(CONFIG) --only spec -v | tee build/wires_base.log; test $${PIPESTATUS[0]} -le 1
	$(MAKE) --no-print-directory keep KEEP=$(BASE)

wires-table:
	$(PYTHON) benches/wires.py $(BASE) $(WIRES) doc/wires.rst

# signoff empties its folder on every run, so a run's values are copied out with the commit
keep:
	rm -rf $(KEEP)
	mkdir -p $(KEEP)
	cp $(SPEC)/values.csv build/signoff/hurtleclk/report.json $(KEEP)/
	git describe --always --dirty > $(KEEP)/commit

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) -u benches/crossings.py doc/crossings.json

# the lock window's edges nominal and with seeds mc1 and mc2 on the detector and the window,
# at tt, ss_hot and ff_cold, kept out of CI
window-seeds:
	mkdir -p build
	$(PYTHON) -u benches/window_seeds.py doc/window_seeds.txt build/window_seeds

# nine points a band at tt for the tuning plot, about 18 CPU-minutes, kept out of CI
tuning:
	$(PYTHON) benches/tuning_sweep.py tt doc/tuning_tt.json
	$(PYTHON) doc/plots.py tuning

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
