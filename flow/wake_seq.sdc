# ============================================================================
# wake_seq.sdc                 wake_seq constraints at 50 MHz
# ============================================================================

current_design wake_seq

set period     20.0
set output_pct 0.2

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Each output drives an analog switch through a kit buffer
set_output_delay {*}$outside [expr {$output_pct * $period}] [all_outputs]

# pd and bias_ok are asynchronous. They reach the clock gate's latch and the
# synchroniser's reset, so only their delay into the block is bounded.
set asynchronous [get_ports {pd bias_ok}]
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
