#!/usr/bin/env bash
# Icarus run of the control logic's self-checking bench; prints failures and reset_unknowns.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/sram_ctrl_tb" rtl/sram_ctrl.sv benches/sram_ctrl_tb.sv
vvp -n "$out/sram_ctrl_tb" | tee "$out/sram_ctrl_tb.log"
grep -q "^checks = [1-9]" "$out/sram_ctrl_tb.log"
