SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test unit signoff pending layout

sim:
	signoff sim signoff/catch_step.toml loop --corner tt_25C_1v20

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s rtl-test

signoff: | build
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

layout: build/layout/dco_ring.gds build/layout/dco_coarse_dac.gds

build/layout/%.gds: layout/%.py
	$${PYTHON_EXE:?PYTHON_EXE must name the python with the klayout module} $<

-include rtl/Makefile.inc

build:
	mkdir -p build
