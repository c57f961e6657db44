# dewmix: I/Q downconversion Gilbert micromixer, IHP SG13G2.
#   make          the whole mixer at typical: conversion gain, phase error, isolation (schematic)
#   make mc       the same over the 20-sample mismatch set at typical (phase_err_mc, lo_rf_iso_mc)
#   make band     the mismatch set at the corners of the LO's band and drive, both modes (outside CI)
#   make band-sweep  nominal runs across the LO band and drive, both modes, and their plot
#   make test     measurement tests, generated-file check, and signoff run on each configuration
#   make blocks   every block bench at the three corners (design aid, not sign-off)
#   make chain    product of the block figures against conv's gain at typical (the plan, Gain chain)
#   make crossings  block benches, bias, loop and startup at the corner crossings (outside CI)
#   make layout   the drawn cores and coupler, build/layout/dewmix_core.gds, dewmix_core_qrf.gds, dewmix_hybrid.gds
#   make model    both model benches (dewmix, qrf) at the three corners: block runs, the model in Verilator and Icarus
#   make datasheet  the datasheet's plots in doc/ (model, s11, level and LO-band sweeps; about 20 minutes)
#   make em       EM solve of the drawn coupler and its loops against the cell's model (Palace on 4 ranks, about 40 minutes, outside CI)
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# the model tests each build and run both simulators, so the unit tests run four at a time
UNIT_JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,slow_cold,fast_hot
BLOCKS  := $(patsubst benches/blocks/%.sp,block_%,$(filter-out %/quad_phase.sp,$(wildcard benches/blocks/*.sp))) quad_phase

.PHONY: all mixer mc band band-sweep test unit probes signoff blocks chain crossings layout layout-png model datasheet em clean

all: mixer

mixer: layout
	signoff sim signoff/dewmix.toml conv --corner tt --samples 0

mc: layout
	signoff sim signoff/dewmix.toml conv --corner tt --samples 20

band: layout
	$(PYTHON) tools/band.py --mode dewmix --out build/band -j $(or $(JOBS),$(shell nproc))
	$(PYTHON) tools/band.py --mode qrf --out build/band -j $(or $(JOBS),$(shell nproc))

band-sweep: layout
	$(PYTHON) tools/band.py --mode dewmix --sweep --out build/band -j $(or $(JOBS),$(shell nproc))
	$(PYTHON) tools/band.py --mode qrf --sweep --out build/band -j $(or $(JOBS),$(shell nproc))
	$(PYTHON) tools/band.py --plot doc/datasheet_band.png --out build/band

# each phase of make test prints its wall time
TIMED = (t0=$$(date +%s); status=0; $(1) || status=$$?; echo "== $(2) took $$(( $$(date +%s) - t0 )) s"; exit $$status)

test: unit probes signoff

unit:
	@$(call TIMED,$(PYTHON) -m pytest -q -n $(UNIT_JOBS) --dist worksteal tests,unit tests)

probes:
	@$(call TIMED,$(PYTHON) tools/stack_probes.py --check,probe check)

# Every configuration, whole; the pending list is printed; SIGNOFF FAIL or ERROR fails the target.
signoff: layout
	@echo "== signoff/pending (open items, printed by CI):"; cat signoff/pending; echo
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(call TIMED,signoff run $$c,signoff run $$c); done

blocks: layout
	signoff sim signoff/dewmix.toml $(BLOCKS) --corner $(CORNERS) --out build/blocks

chain: layout
	$(PYTHON) tools/chain.py

crossings: layout
	bash crossings/run.sh 2

layout:
	mkdir -p build/layout
	rm -f build/layout/dewmix_core.gds build/layout/dewmix_core_qrf.gds build/layout/dewmix_hybrid.gds
	$(KLAYOUT_PYTHON) layout/dewmix_core.py build/layout/dewmix_core.gds
	$(KLAYOUT_PYTHON) layout/dewmix_core_qrf.py build/layout/dewmix_core_qrf.gds
	$(KLAYOUT_PYTHON) layout/dewmix_hybrid.py build/layout/dewmix_hybrid.gds

model: layout
	signoff sim signoff/dewmix.toml model model_qrf --corner $(CORNERS) --out build/model

datasheet: layout-png band-sweep
	$(PYTHON) tools/datasheet.py --out build/datasheet

# Palace runs on EM_RANKS MPI ranks (at most 8)
em: layout
	$(PYTHON) tools/em.py --gds build/layout/dewmix_hybrid.gds --out build/em --np $(or $(EM_RANKS),4)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/png.py build/layout/dewmix_core.gds doc/dewmix_core.png 900
	$(KLAYOUT_PYTHON) layout/png.py build/layout/dewmix_core_qrf.gds doc/dewmix_core_qrf.png 900
	$(KLAYOUT_PYTHON) layout/png.py build/layout/dewmix_hybrid.gds doc/dewmix_hybrid.png 900

clean:
	rm -rf build
