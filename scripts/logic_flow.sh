#!/usr/bin/env bash
# The stock OpenROAD flow on the control logic, then slack at the slow and fast Liberty
# corners with a 5 % derate, and the routed design's DRC count.
set -euo pipefail
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-build}/logic_flow")
rm -rf "$work"
mkdir -p "$work"

make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

results=$work/results/sky130hd/sram_ctrl/base
reports=$work/reports/sky130hd/sram_ctrl/base
test -f "$results/6_final.odb"
test -f "$reports/5_route_drc.rpt" || { echo "no detailed-route DRC report"; exit 1; }

# SLACK
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v40.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  cat > "$work/sta_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
extract_parasitics -ext_model_file $flow_home/platforms/sky130hd/rcx_patterns.rules
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
  openroad -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1
  setup=$(sed -n 's/^setup_slack = //p' "$work/sta_$corner.log")
  hold=$(sed -n 's/^hold_slack = //p' "$work/sta_$corner.log")
  [[ $setup =~ ^-?[0-9.]+$ && $hold =~ ^-?[0-9.]+$ ]] || { echo "no slack read at $corner"; exit 1; }
  worst=$(python3 -c "print(min($setup, $hold))")
  echo "slack_${corner}_setup_ns = $setup"
  echo "slack_${corner}_hold_ns = $hold"
  declare "slack_$corner=$worst"
done

# ROUTING
violations=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "route_violations = $violations"
