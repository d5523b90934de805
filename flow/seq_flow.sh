#!/usr/bin/env bash
# Trim sequencer through the OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/nilsa_trimseq/base
logs=$work/logs/ihp-sg13g2/nilsa_trimseq/base

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# Clear the last run so that no stale result is reused
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow from synthesis to the routed design
# make runs in the work folder, because the final report writes a scratch file into the current folder.
echo "seq_flow: running ORFS in $work"
start=$(date +%s)
(
  cd "$work"
  make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish
) >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
}
echo "seq_flow: flow finished in $(($(date +%s) - start)) s"
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# Time each corner in its own session
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "seq_flow: timing the $corner corner"
  CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/nilsa_trimseq.sdc \
    openroad -no_init -threads 2 -exit "$root/flow/corner_sta.tcl" >"$work/sta_$corner.log" 2>&1 ||
    fail "timing at $corner failed, see $work/sta_$corner.log"
done

# Read one figure from a log, never defaulting to zero
figure() {
  local value
  value=$(awk -v name="$2" '$1 == "figure" && $2 == name { value = $3 } END { print value }' "$1")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $1"
  echo "$value"
}

# Count routing DRC from the detailed router's metrics
drc=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PYTHON
) || fail "no DRC count in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "DRC count '$drc' is not a number"

setup=$(figure "$work/sta_slow.log" setup_slack_ns)
hold=$(figure "$work/sta_fast.log" hold_slack_ns)
antenna=$(figure "$work/sta_slow.log" antenna_nets)
electrical_slow=$(figure "$work/sta_slow.log" electrical_violations)
electrical_fast=$(figure "$work/sta_fast.log" electrical_violations)
echo "seq_flow: $drc routing DRC, $antenna antenna nets, $electrical_slow slow and $electrical_fast fast slew, capacitance and fanout violations"

# Sum the routing DRC of the last router pass, the nets that fail the antenna
# check on the final design, and the slew, capacitance and fanout violations at both corners.
echo "violations = $((drc + antenna + electrical_slow + electrical_fast))"
echo "setup_slack_slow_ns = $setup"
echo "hold_slack_fast_ns = $hold"
