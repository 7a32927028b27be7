SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit signoff pending flow layout extracted crossings

# signoff sim shows a command bench's output only when it ends, so sim_progress.py prints the reference cycles
# of the loop runs from their run folders meanwhile, and exits with signoff's status
sim: extracted
	$(PYTHON) model/sim_progress.py signoff sim signoff/catch_step.toml loop --corner tt_25C_1v20 \
	  --out build/signoff/catch_step

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s rtl-test

# the configurations run side by side, since the transistor loop sets the time of the whole run
signoff: layout extracted | build
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	for config in $(CONFIGS); do \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

flow:
	flow/run.sh

# outside CI: one run at a time, about 80 minutes, most of it the phase bench
crossings: layout extracted | build
	rm -rf build/crossings
	OMP_NUM_THREADS=1 $(PYTHON) crossings/run.py

layout: build/layout/dco_ring.gds build/layout/dco_coarse_dac.gds build/layout/dco_ring.sp build/layout/dco_coarse_dac.sp

build/layout/%.sp: spice/%.sp layout/schematic.py
	$(PYTHON) layout/schematic.py $*

build/layout/%.gds: layout/%.py layout/drawing.py
	$${PYTHON_EXE:?PYTHON_EXE must name the python with the klayout module} $<

# the drawn cells as signoff/catch_step.toml simulates them, with Magic's parallel fingers merged
extracted: build/reduced/dco_ring.spice build/reduced/dco_coarse_dac.spice

.PRECIOUS: build/extracted/%.spice
build/extracted/%.spice: build/layout/%.gds build/layout/%.sp signoff/dco_core.toml
	signoff extract signoff/dco_core.toml $*

build/reduced/%.spice: build/extracted/%.spice layout/reduce_netlist.py
	$(PYTHON) layout/reduce_netlist.py $< $@

-include rtl/Makefile.inc

build:
	mkdir -p build
