#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
export FLOW_HOME PDK_ROOT
export TMPDIR=/tmp

config=$root/flow/achquad_bist/config.mk
work=build/bist_flow
results=$work/results/sky130hd/achquad_bist/base
logs=$work/logs/sky130hd/achquad_bist/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make yosys openroad sta; do
  command -v "$tool" > /dev/null || { echo "bist_flow: $tool is not on PATH" >&2; exit 1; }
done

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME=. \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "bist_flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.v 6_final.sdc 6_final.spef 6_final.odb; do
  [ -s "$results/$file" ] || { echo "bist_flow: $results/$file is missing" >&2; exit 1; }
done

# ROUTE VIOLATIONS
# The router's own count, plus the nets that still break the antenna rule after its repair
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
) || { echo "bist_flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }

# SIGN-OFF TIMING
# One OpenSTA run for each Liberty corner, with a 5 % derate on every delay
slack() {
  local corner=$1 lib=$2
  cat > "$work/sta_$corner.tcl" <<TCL
read_liberty $lib
read_verilog $results/6_final.v
link_design achquad_bist
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
  sta -no_init -no_splash -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 || {
    echo "bist_flow: OpenSTA failed at $corner, see $work/sta_$corner.log" >&2
    exit 1
  }
}

figure() {
  local value
  value=$(awk -v key="$2" '$1 == key && $2 ~ /^-?[0-9.]+$/ { print $2 }' "$work/sta_$1.log" | tail -n 1)
  [ -n "$value" ] || { echo "bist_flow: no $2 in $work/sta_$1.log" >&2; exit 1; }
  echo "$value"
}

slack slow "$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib"
slack fast "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"
setup_slow=$(figure slow setup_slack)
hold_slow=$(figure slow hold_slack)
setup_fast=$(figure fast setup_slack)
hold_fast=$(figure fast hold_slack)

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
