#!/usr/bin/env bash
set -uo pipefail
export LC_ALL=C

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/ctrl/config.mk
sdc=$root/flow/ctrl/constraint.sdc
run=${SIGNOFF_DIR:-$root/build/flow}
design=ihp-sg13g2/ledrail_ctrl/base
threads=1

fail() {
  echo "ctrl_flow: error: $*" >&2
  exit 1
}

# TOOLS AND INPUTS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the flow folder of OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT does not hold ihp-sg13g2"
for tool in make openroad yosys klayout awk; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for file in "$config" "$sdc" "$root/rtl/ledrail_ctrl.sv"; do
  [ -f "$file" ] || fail "$file is missing"
done

mkdir -p "$run" || fail "can't create the run folder $run"
run=$(cd "$run" && pwd)
results=$run/results/$design
logs=$run/logs/$design
reports=$run/reports/$design
timing=$run/timing

# Every figure comes from this run, so the design's earlier stages are removed.
rm -rf "$run"/{logs,objects,reports,results}/ihp-sg13g2/ledrail_ctrl "$timing"
mkdir -p "$timing"

flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=$threads "$@"
}

# STOCK FLOW
echo "ctrl_flow: running OpenROAD-flow-scripts in $run on $threads thread, log $run/flow.log"
TIMEFORMAT='%R %U %S'
{ time flow_make >"$run/flow.log" 2>&1; } 2>"$run/flow.time"
status=$?
read -r wall user system <"$run/flow.time" || fail "no time was recorded for the flow"
cpu=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }')
echo "ctrl_flow: flow took $wall s wall and $cpu s CPU (user $user s, system $system s)"
if [ "$status" -ne 0 ]; then
  tail -n 20 "$run/flow.log" >&2
  fail "the flow stopped with status $status, see $run/flow.log"
fi

for file in "$results/1_2_yosys.v" "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" \
            "$logs/5_2_route.log" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# CELLS BY TYPE
count_cells() {
  awk '$1 ~ /^sg13g2_[a-z0-9_]+$/ && $3 ~ /^\(/ { count[$1]++ } END { for (cell in count) print cell, count[cell] }' "$1" | sort
}
count_cells "$results/1_2_yosys.v" >"$timing/cells_yosys.txt"
count_cells "$results/6_final.v" >"$timing/cells_final.txt"
[ -s "$timing/cells_yosys.txt" ] && [ -s "$timing/cells_final.txt" ] || fail "no cells were read from the flow's netlists"
echo "ctrl_flow: cells of the flow's synthesis (1_2_yosys.v) and of the routed netlist (6_final.v)"
join -a1 -a2 -e0 -o 0,1.2,2.2 "$timing/cells_yosys.txt" "$timing/cells_final.txt" \
  | awk '{ printf "ctrl_flow:   %-22s %3d %3d\n", $1, $2, $3; y += $2; f += $3 }
         END { printf "ctrl_flow:   %-22s %3d %3d\n", "total", y, f }'

# TIMING AT EACH CORNER
# One Liberty corner is loaded in each session. The SPEF is read again after the
# SDC, because a load set after the parasitics is timed wrongly until then.
cat >"$timing/corner.tcl" <<'EOF'
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_spef $::env(CTRL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)
set_propagated_clock [all_clocks]

if {![check_setup -verbose]} {
  puts stderr "ctrl_flow: check_setup found unconstrained or unclocked paths"
  exit 1
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

set out [open $::env(CTRL_SLACK) w]
foreach side {max min} {
  puts $out "$side [sta::time_sta_ui [sta::worst_slack_cmd $side]]"
}
close $out
EOF

declare -A setup hold
for corner in slow fast; do
  lib=$(flow_make -s "print-${corner^^}_LIB_FILES" 2>/dev/null | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ -n "$lib" ] && [ -f "$lib" ] || fail "the flow configuration names no Liberty file for the $corner corner"
  CTRL_LIB=$lib CTRL_ODB=$results/6_final.odb CTRL_SPEF=$results/6_final.spef CTRL_SDC=$sdc \
    CTRL_SLACK=$timing/$corner.slack \
    openroad -exit -no_init -threads $threads "$timing/corner.tcl" >"$timing/$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $timing/$corner.log"
  grep -q "ERROR" "$timing/$corner.log" && fail "timing at the $corner corner reported an error, see $timing/$corner.log"
  [ -f "$timing/$corner.slack" ] || fail "timing at the $corner corner wrote no slack, see $timing/$corner.log"
  while read -r side value; do
    awk -v v="$value" 'BEGIN { exit !(v ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && v > -1000 && v < 1000) }' \
      || fail "the $side slack at the $corner corner is not a finite number: '$value'"
    case $side in
      max) setup[$corner]=$value ;;
      min) hold[$corner]=$value ;;
    esac
  done <"$timing/$corner.slack"
  [ -n "${setup[$corner]:-}" ] && [ -n "${hold[$corner]:-}" ] || fail "slack lines missing for the $corner corner"
  printf 'ctrl_flow: %s corner: setup slack %.3f ns, hold slack %.3f ns (%s)\n' \
    "$corner" "${setup[$corner]}" "${hold[$corner]}" "$(basename "$lib")"
done

# ROUTE VIOLATIONS
# The route log's last count, the flow's metric and the report must agree.
logged=$(sed -n 's/.*Number of violations = \([0-9]\+\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]\+\).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
antenna=$(sed -n 's/.*"detailedroute__antenna__violating__nets": *\([0-9]\+\).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
listed=$(grep -c "^violation type:" "$reports/5_route_drc.rpt")
[ -n "$logged" ] || fail "no violation count in $logs/5_2_route.log"
[ -n "$metric" ] || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[ -n "$antenna" ] || fail "no detailedroute__antenna__violating__nets in $logs/5_2_route.json"
[ "$logged" -eq "$metric" ] && [ "$listed" -eq "$metric" ] \
  || fail "detailed-route counts disagree: log $logged, metric $metric, report $listed"
echo "ctrl_flow: detailed route left $metric rule violations and $antenna nets that break the antenna rule"

awk -v a="${setup[slow]}" -v b="${setup[fast]}" -v c="${hold[slow]}" -v d="${hold[fast]}" \
    -v drc="$metric" -v ant="$antenna" 'BEGIN {
  printf "setup_slack_ns = %.3f\n", (a < b ? a : b)
  printf "hold_slack_ns = %.3f\n", (c < d ? c : d)
  printf "route_violations = %d\n", drc + ant
}'
echo "cpu_s = $cpu"
