#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh               wake_seq testbenches in Icarus
# ============================================================================
set -euo pipefail
out="${SIGNOFF_DIR:?not run by signoff}"

iverilog -g2012 -o "$out/sequence.vvp" rtl/wake_seq.sv tb/wake_seq_tb.sv
vvp -n "$out/sequence.vvp"

iverilog -g2012 -o "$out/reset.vvp" rtl/wake_seq.sv tb/wake_seq_reset_tb.sv
vvp -n "$out/reset.vvp"
