#!/usr/bin/env bash
# Icarus run of the control logic's self-checking bench; prints failures and reset_unknowns.
# The clock gate is the kit's cell, simulated from the kit's own functional model.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
test -f "$cells/sky130_fd_sc_hd.v" || { echo "error: no sky130_fd_sc_hd Verilog under $cells"; exit 1; }
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/sram_ctrl_tb" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" rtl/sram_ctrl.sv benches/sram_ctrl_tb.sv
vvp -n "$out/sram_ctrl_tb" | tee "$out/sram_ctrl_tb.log"
grep -q "^checks = [1-9]" "$out/sram_ctrl_tb.log"
