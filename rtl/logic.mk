# ============================================================================
# logic.mk                     wake_seq image for ngspice d_cosim
# ============================================================================

LOGIC_MK  := $(lastword $(MAKEFILE_LIST))
LOGIC_DIR := build/logic
LOGIC_RTL := rtl/wake_seq.sv

.PHONY: logic
logic: $(LOGIC_DIR)/wake_seq.vvp

# ivlng maps the d_cosim vectors onto the ports of the top module in their
# declared order, inputs first, so the top is named here
$(LOGIC_DIR)/wake_seq.vvp: $(LOGIC_RTL) $(LOGIC_MK)
	@mkdir -p $(@D)
	iverilog -g2012 -s wake_seq -o $@ $(LOGIC_RTL)
