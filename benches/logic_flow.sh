#!/usr/bin/env bash
# Bench logic_flow: titlo_ctrl through the stock OpenROAD-flow-scripts flow ($FLOW_HOME, platform
# sky130hd, flow/config.mk and flow/titlo_ctrl.sdc), up to its final report (routed, filled,
# extracted by OpenRCX into 6_final.spef; no GDS, which nothing here reads), then timed with
# OpenSTA on the routed netlist and that extraction (the platform's one set of RC rules: the same
# wires at both corners), one session a corner:
#   slow  ss_n40C_1v60: ss at the bottom of the supply range (1.60 V, just under 1.62 V) and
#         -40 C: at this supply cold is slower than hot (setup slack 7.266 ns here, 7.571 with
#         ss_100C_1v60, on the routed result of the committed sources), so it binds setup
#   fast  ff_n40C_1v95: ff at the kit's highest characterised supply (none at 1.98 V) and -40 C:
#         at this supply cold is faster than hot (hold slack 0.167 ns here, 0.182 with
#         ff_100C_1v95, same result), so it binds hold
# each with the project's SDC and a 5% derate, early and late (set_timing_derate).
# Prints, as "name = number":
#   setup_slack_ns     worst setup slack (recovery included) over both corners (row logic_setup_slack)
#   hold_slack_ns      worst hold slack over both corners (row logic_hold_slack)
#   route_violations   violations left by the detailed router (row logic_route): its last
#                      iteration's count in the route log, and the entries of 5_route_drc.rpt
#   setup_slack_<corner>_ns, hold_slack_<corner>_ns, cells, flow_wall_s, flow_cpu_s  (records)
# Works in $SIGNOFF_DIR (build/logic_flow by hand); exits non-zero on anything it cannot read.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic_flow}
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners=(slow:sky130_fd_sc_hd__ss_n40C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95)

fail() { echo "logic_flow: $*" >&2; exit 1; }
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
for t in make openroad yosys sta; do command -v "$t" >/dev/null || fail "missing tool: $t"; done

orfs=$work/orfs
results=$orfs/results/sky130hd/titlo_ctrl/base
logs=$orfs/logs/sky130hd/titlo_ctrl/base
reports=$orfs/reports/sky130hd/titlo_ctrl/base
rm -rf "$orfs"
mkdir -p "$orfs"

# The flow, timed: bash's time counts the CPU of every process that make waits for.
TIMEFORMAT='%R %U %S'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    "$results/6_final.v" >"$work/flow.log" 2>&1; } 2>"$work/flow_time.txt" ||
  { tail -30 "$work/flow.log"; fail "the flow failed (log: $work/flow.log)"; }
read -r wall user sys <"$work/flow_time.txt" || fail "no time for the flow"
for f in 6_final.v 6_final.spef; do [ -s "$results/$f" ] || fail "the flow wrote no $f"; done

# Detailed routing: the last iteration's count, and the report's entries (empty when clean).
route_log=$logs/5_2_route.log
drt=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -1 | grep -o '[0-9]*$') ||
  fail "no violation count in $route_log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
rpt=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
route_violations=$((drt > rpt ? drt : rpt))

# One OpenSTA session a corner. It fails if any driver lacks extracted parasitics or if
# check_setup finds an unconstrained or unclocked path.
setup_worst='' hold_worst=''
for c in "${corners[@]}"; do
  name=${c%%:*} lib=$lib_dir/${c#*:}.lib
  [ -f "$lib" ] || fail "no $lib"
  cat >"$work/sta_$name.tcl" <<EOF
read_liberty $lib
read_verilog $results/6_final.v
link_design titlo_ctrl
read_spef $results/6_final.spef
read_sdc $root/flow/titlo_ctrl.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation
if {![check_setup -verbose]} { puts "STA_ERROR check_setup"; exit 1 }
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "STA_CELLS [llength [get_cells *]]"
puts "STA_SETUP [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "STA_HOLD [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
EOF
  sta -no_init -no_splash -exit "$work/sta_$name.tcl" >"$work/sta_$name.log" 2>&1 ||
    { tail -20 "$work/sta_$name.log"; fail "OpenSTA failed at $name"; }
  grep -q '^Found 0 unannotated drivers' "$work/sta_$name.log" ||
    fail "unannotated drivers at $name ($work/sta_$name.log)"
  grep -qi '^Error' "$work/sta_$name.log" && fail "OpenSTA errors at $name ($work/sta_$name.log)"
  cells=$(awk '/^STA_CELLS /{print $2}' "$work/sta_$name.log")
  setup=$(awk '/^STA_SETUP /{print $2}' "$work/sta_$name.log")
  hold=$(awk '/^STA_HOLD /{print $2}' "$work/sta_$name.log")
  # No path at all reads as a huge slack: that is a missing constraint, not a pass.
  for v in "$setup" "$hold"; do
    awk -v v="$v" 'BEGIN { exit !(v ~ /^-?[0-9.]+$/ && v > -1e3 && v < 1e3) }' ||
      fail "no slack read at $name ($work/sta_$name.log)"
  done
  echo "setup_slack_${name}_ns = $setup"
  echo "hold_slack_${name}_ns = $hold"
  setup_worst=$(awk -v a="$setup" -v b="${setup_worst:-$setup}" 'BEGIN { print (a < b ? a : b) }')
  hold_worst=$(awk -v a="$hold" -v b="${hold_worst:-$hold}" 'BEGIN { print (a < b ? a : b) }')
done

echo "cells = $cells"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(awk -v u="$user" -v s="$sys" 'BEGIN { printf "%.1f", u + s }')"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "route_violations = $route_violations"
