# ============================================================================
# Makefile                     TELOQ build and test entry points
# ============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists check clean receive plots crossings records flow
all: netlists logic layout model

include rtl/logic.mk

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\*\*\.subckt' $@ || { echo "no subcircuit in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/fe_core.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

# magic returns 0 after a script error, so the GDS is checked
$(LAYOUT_GDS): layout/fe_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	FE_CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/fe_core.log 2>&1
	@grep 'magic drc errors' $(@D)/fe_core.log
	@test -s $@ || { echo "no GDS written, see $(@D)/fe_core.log"; exit 1; }

# ----------------------------------------------------------------------------
# Channel model
# ----------------------------------------------------------------------------

MODEL_OSDI := build/model/teloq_channel.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/teloq_channel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

check: all
	python3 -m pytest -q tests

clean:
	rm -rf build/xschem build/logic build/layout build/model build/flow

# wake_seq through the OpenROAD flow, with its slack and violations
flow:
	python3 benches/logic_flow.py build/flow

# the macro receiving PRBS7 at the typical corner
receive: all
	signoff sim signoff/teloq.toml function --corner tt --samples 0

# block benches at the crossings of the ranges, and the held-code function
# at the two cold crossings, outside the sign-off
CROSSING_BENCHES  := startup slice_dac postamp latch trim_range stability wake
CROSSING_FUNCTION := ff_cold_low ss_cold_high
# A bench that fails at one crossing is printed and the others still run;
# the target fails at the end.
crossings: all
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --samples 0 --out build/crossings/$$bench \
	    >build/crossings/$$bench.txt 2>&1 || failed="$$failed $$bench"; \
	  cat build/crossings/$$bench.txt; \
	done; \
	for corner in $(CROSSING_FUNCTION); do \
	  signoff sim signoff/crossings/crossings.toml function --corner $$corner --samples 0 \
	    --out build/crossings/function_$$corner >build/crossings/function_$$corner.txt 2>&1 \
	    || failed="$$failed function_$$corner"; \
	  cat build/crossings/function_$$corner.txt; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# the channel model's long records at the typical corner, outside the sign-off
records: all
	@mkdir -p build/records
	signoff sim signoff/records/records.toml records --corner tt --samples 0 --out build/records/run \
	  >build/records/records.txt 2>&1 || { cat build/records/records.txt; exit 1; }
	cp build/records/run/spec/records/tt/command.log build/records/records.log
	grep ' = ' build/records/records.log

# datasheet figures from the last sign-off run (needs matplotlib)
plots:
	python3 doc/plots.py
