# dewmix: I/Q downconversion Gilbert micromixer, IHP SG13G2.
#   make          the whole mixer at typical: conversion gain, phase error, isolation (schematic)
#   make test     measurement tests, generated-file check, and signoff run on each configuration
#   make blocks   every block bench at the three corners (design aid, not sign-off)
#   make chain    product of the block figures against conv's gain at typical (the plan, Gain chain)
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot
BLOCKS  := $(wildcard benches/blocks/*.sp)

.PHONY: all mixer test unit probes signoff blocks chain clean

all: mixer

mixer:
	signoff sim signoff/dewmix.toml conv --corner tt

test: unit probes signoff

unit:
	$(PYTHON) -m pytest -q tests

probes:
	$(PYTHON) tools/stack_probes.py --check

# Every configuration, whole; the pending list is printed; SIGNOFF FAIL or ERROR fails the target.
signoff:
	@echo "== signoff/pending (open items, printed by CI):"; cat signoff/pending; echo
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

blocks:
	@set -e; for d in $(BLOCKS); do for c in $(CORNERS); do \
	  echo "== $$d at $$c"; $(PYTHON) tools/blockrun.py $$d --corner $$c; done; done

chain:
	$(PYTHON) tools/chain.py

clean:
	rm -rf build
