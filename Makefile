# ============================================================================
# Makefile                     TELOQ build and test entry points
# ============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists check clean receive plots
all: netlists logic

include rtl/logic.mk

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\*\*\.subckt' $@ || { echo "no subcircuit in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

check: all
	python3 -m pytest -q tests

clean:
	rm -rf build/xschem build/logic

# the macro receiving PRBS7 at the typical corner
receive: all
	signoff sim signoff/teloq.toml function --corner tt --samples 0

# datasheet figures from the last sign-off run (needs matplotlib)
plots:
	python3 doc/plots.py
