#!/usr/bin/env bash
# Lock detector through the stock ORFS flow on ihp-sg13g2, printing slack, routing violations and power
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
logic=$root/logic
work=$root/build/lockdetect/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
base=ihp-sg13g2/lockdetect/base

fail() { echo "lockdetect_flow: $*" >&2; exit 1; }

for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
test -f "$flow_home/Makefile" || fail "no ORFS Makefile in $flow_home"
test -d "$platform" || fail "no ihp-sg13g2 platform in $flow_home"

# Flow
# Every result, log and report goes under build/, so FLOW_HOME stays untouched.
# NUM_CORES caps the threads of each tool at two.
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$logic/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "ORFS flow failed, see $work/flow.log"; }

results=$work/results/$base
test -s "$results/5_route.odb" || fail "the flow wrote no routed database"

# Routing violations
# The detailed router's own count after its last iteration
metrics=$work/logs/$base/5_2_route.json
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors":[[:space:]]*\([0-9][0-9]*\),\{0,1\}$/\1/p' "$metrics" 2>/dev/null || true)
[ "$(wc -w <<< "$violations")" = 1 ] || fail "no routing violation count in $metrics"

# Slack and power
PLATFORM_DIR=$platform RESULTS_DIR=$results LOGIC_SDC=$logic/constraint.sdc \
  openroad -no_init -exit -threads 2 "$logic/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -40 "$work/report.log" >&2; fail "timing and power report failed, see $work/report.log"; }
grep -q '^\[ERROR' "$work/report.log" && fail "OpenROAD errors in $work/report.log"

number='-\{0,1\}[0-9][0-9]*\(\.[0-9]*\)\{0,1\}'
for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
              setup_slack_ns hold_slack_ns power_uw; do
  value=$(sed -n "s/^$figure = \($number\)$/\1/p" "$work/report.log")
  [ "$(wc -w <<< "$value")" = 1 ] || fail "no figure $figure in $work/report.log"
  echo "$figure = $value"
done
echo "route_violations = $violations"
