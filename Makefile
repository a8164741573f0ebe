# ----------------------------------------------------------------------------
# Makefile   Netlists, benches, tests and sign-off of customquadclock
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    = $(basename $(notdir $(wildcard xschem/cqc_*.sch)))
NETLISTS = $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist layout layout-png install lock lock-corners flow test pytest signoff plots tools clean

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

lock: install netlist
	$(PYTHON) -m cqc.benches.loop --stage whole --corner tt --dir build/run/lock/tt --plot doc/img/lock_transient.png

# About an hour of CPU a corner
lock-corners: install netlist
	for corner in tt ss ff; do \
	  $(PYTHON) -m cqc.benches.loop --stage whole --corner $$corner --dir build/run/lock/$$corner || exit 1; done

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

# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is pending.
signoff: netlist layout
	@echo "---- signoff/pending ----"; cat signoff/pending; echo "-------------------------"
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Plots for the datasheet, from typical runs
# ----------------------------------------------------------------------------

plots: netlist
	$(PYTHON) -m cqc.benches.vco --corner tt --dir build/run/plots/vco --plot doc/img/vco_tuning.png
	$(PYTHON) -m cqc.benches.prescaler --corner tt --dir build/run/plots/prescaler --plot doc/img/prescaler_centring.png
	$(PYTHON) -m cqc.noise --corner tt --dir build/run/plots/noise --plot doc/img/phase_noise.png

clean:
	rm -rf build
