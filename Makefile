# ----------------------------------------------------------------------------
# Makefile   Netlists, benches, tests and sign-off of customquadclock
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    = $(basename $(notdir $(wildcard xschem/cqc_*.sch)))
NETLISTS = $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist layout layout-png install lock lock-corners flow test pytest signoff prescaler-twin plots tools clean

all: netlist

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------

tools:
	@for tool in xschem ngspice signoff iverilog klayout; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: PDK_ROOT='$(PDK_ROOT)' has no ihp-sg13g2 kit" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends, so they are restored.
build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Prescaler layout
# ----------------------------------------------------------------------------

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/cqc_prescaler.gds

build/layout/cqc_prescaler.gds: layout/cqc_prescaler.py | tools
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/cqc_prescaler.py -rd gds=$@

# Committed picture, drawn by KLayout from the built GDS
layout-png: doc/img/prescaler_layout.png

doc/img/prescaler_layout.png: layout/cqc_prescaler.py
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/cqc_prescaler.py -rd gds=build/layout/cqc_prescaler.gds -rd png=$@

# ----------------------------------------------------------------------------
# Whole transistor loop
# ----------------------------------------------------------------------------

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Acquisition runs of the whole core on transistors (cqc.benches.acquisition), outside sign-off,
# on the prescaler's extraction: both modes side by side at tt with the lock transient's PNG, or
# tt, ss and ff side by side (six ngspice runs) with each corner's PNG in its run folder. Each
# mode and corner takes about an hour of CPU.
build/extracted/cqc_prescaler.spice: build/layout/cqc_prescaler.gds
	signoff extract signoff/prescaler.toml cqc_prescaler --out build/run/lock/extract --to build/extracted

lock: install netlist build/extracted/cqc_prescaler.spice
	$(PYTHON) -m cqc.benches.acquisition --corner tt --dir build/run/lock/tt \
	  --extracted build/extracted/cqc_prescaler.spice --plot doc/img/lock_transient.png

lock-corners: install netlist build/extracted/cqc_prescaler.spice
	@mkdir -p build/run/lock; pids=""; for corner in tt ss ff; do \
	  $(PYTHON) -m cqc.benches.acquisition --corner $$corner --dir build/run/lock/$$corner \
	    --extracted build/extracted/cqc_prescaler.spice --plot build/run/lock/$$corner/lock_transient.png \
	    > build/run/lock/$$corner.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt ss ff; do echo "---- $$corner"; cat build/run/lock/$$corner.log; done; exit $$status

# ----------------------------------------------------------------------------
# OpenROAD flow of the logic
# ----------------------------------------------------------------------------

# About ten minutes; work folder build/flow
flow:
	$(PYTHON) -m cqc.benches.flow

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side on their shares of the cores, each line marked
# with its configuration, and their verdicts are repeated at the end. Only SIGNOFF PASS
# is signed off; SIGNOFF OPEN means every miss is pending.
CORES_customquadclock = 7
CORES_prescaler       = 2

signoff: netlist layout
	@echo "---- signoff/pending ----"; cat signoff/pending; echo "-------------------------"
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in customquadclock) cores=$(CORES_customquadclock);; prescaler) cores=$(CORES_prescaler);; \
	    *) echo "error: no core share for $$config" >&2; exit 1;; esac; \
	  echo "signoff run $$config -j $$cores"; \
	  ( set -o pipefail; signoff run $$config -j $$cores 2>&1 | tee build/logs/signoff-$$name.log | sed -u "s/^/[$$name] /" ) & \
	  pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "signoff run $$config: $$(tail -n 1 build/logs/signoff-$$name.log)"; done; \
	exit $$status

# ----------------------------------------------------------------------------
# Plots for the datasheet, from typical runs
# ----------------------------------------------------------------------------

# The prescaler bench at tt with a second run on the schematic, beside the extraction
prescaler-twin: netlist layout
	signoff extract signoff/prescaler.toml cqc_prescaler --out build/run/prescaler_twin/extract --to build/extracted
	$(PYTHON) -m cqc.benches.prescaler --corner tt --extracted build/extracted/cqc_prescaler.spice --twin --dir build/run/prescaler_twin/tt

plots: netlist
	$(PYTHON) -m cqc.benches.vco --corner tt --dir build/run/plots/vco --plot doc/img/vco_tuning.png
	$(PYTHON) -m cqc.benches.prescaler --corner tt --dir build/run/plots/prescaler --plot doc/img/prescaler_centring.png
	$(PYTHON) -m cqc.noise --corner tt --dir build/run/plots/noise --plot doc/img/phase_noise.png

clean:
	rm -rf build
