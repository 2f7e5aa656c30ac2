#!/usr/bin/env bash
# Lock detector through the stock ORFS flow on ihp-sg13g2, printing slack, routing violations and power
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
logic=$root/logic
work=$root/build/lockdetect/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
base=ihp-sg13g2/lockdetect/base
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
models=$kit/verilog

fail() { echo "lockdetect_flow: $*" >&2; exit 1; }

for tool in make yosys openroad iverilog vvp python3 awk; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
test -f "$flow_home/Makefile" || fail "no ORFS Makefile in $flow_home"
test -d "$platform" || fail "no ihp-sg13g2 platform in $flow_home"
for file in "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
  test -s "$file" || fail "missing kit file: $file"
done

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

# Netlist, parasitics and delays of the routed design
PLATFORM_DIR=$platform RESULTS_DIR=$results LOGIC_SDC=$logic/constraint.sdc \
  openroad -no_init -exit -threads 2 "$logic/export.tcl" > "$work/export.log" 2>&1 \
  || { tail -40 "$work/export.log" >&2; fail "export of the routed design failed, see $work/export.log"; }
grep -q '^\[ERROR' "$work/export.log" && fail "OpenROAD errors in $work/export.log"
for file in lockdetect_routed.v lockdetect_routed.sdf lockdetect.spef; do
  test -s "$results/$file" || fail "the export wrote no $file"
done
grep -q 'sg13g2_lgcp_1' "$results/lockdetect_routed.v" || fail "no sg13g2_lgcp_1 in the routed netlist"

# Activity in lock
# The routed netlist runs on the kit's cell models with the flow's typical cell
# delays, so the clock tree does not race the registers. The dump's time stamps
# are moved to start at 0 for read_vcd.
activity=$work/activity
mkdir -p "$activity"
python3 "$logic/icarus_sdf.py" "$results/lockdetect_routed.sdf" "$activity/routed.sdf" > "$activity/sdf.log" \
  || fail "no SDF for Icarus, see $activity/sdf.log"
awk -f "$logic/icarus_cells.awk" "$models/sg13g2_stdcell.v" > "$activity/sg13g2_stdcell_icarus.v"
iverilog -g2012 -gspecify -o "$activity/activity.vvp" "$logic/activity_tb.sv" "$results/lockdetect_routed.v" \
  "$activity/sg13g2_stdcell_icarus.v" "$models/sg13g2_udp.v" > "$activity/iverilog.log" 2>&1 \
  || { tail -20 "$activity/iverilog.log" >&2; fail "iverilog failed on the routed netlist"; }
rm -f "$activity/lock.vcd"
(cd "$activity" && vvp -n activity.vvp +sdf=routed.sdf +vcd=lock.vcd) > "$activity/vvp.log" 2>&1 \
  || { tail -20 "$activity/vvp.log" >&2; fail "the activity simulation failed, see $activity/vvp.log"; }
grep -q '\$finish called' "$activity/vvp.log" || fail "the activity simulation did not reach its end"
grep 'SDF ERROR' "$activity/vvp.log" && fail "Icarus could not annotate the SDF"
span=$(sed -n 's/^dump_span_ns = \([0-9.]*\)$/\1/p' "$activity/vvp.log")
[ "$(wc -w <<< "$span")" = 1 ] || fail "no dump span in $activity/vvp.log"
test -s "$activity/lock.vcd" || fail "the activity simulation wrote no VCD"
awk '/^#[0-9]+$/ { time = substr($0, 2) + 0; if (start == "") start = time; print "#" (time - start); next }
     { print }' "$activity/lock.vcd" > "$activity/lock_from_0.vcd"
grep -q '^#0$' "$activity/lock_from_0.vcd" || fail "the VCD has no time stamps"

# Typical library with each flip-flop's CLK power counted once
python3 "$logic/clock_power_once.py" "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  "$activity/typ_clock_once.lib" > "$activity/liberty.log" || fail "no liberty with the CLK power counted once"

# Slack and power
PLATFORM_DIR=$platform RESULTS_DIR=$results LOGIC_SDC=$logic/constraint.sdc \
  ONCE_LIBERTY=$activity/typ_clock_once.lib ACTIVITY_VCD=$activity/lock_from_0.vcd \
  openroad -no_init -exit -threads 2 "$logic/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -40 "$work/report.log" >&2; fail "timing and power report failed, see $work/report.log"; }
grep -q '^\[ERROR' "$work/report.log" && fail "OpenROAD errors in $work/report.log"

# Every pin of the netlist must take its activity from the VCD
unannotated=$(sed -n 's/^unannotated *\([0-9][0-9]*\)$/\1/p' "$work/report.log" | head -1)
[ "$(wc -w <<< "$unannotated")" = 1 ] || fail "no annotation count from read_vcd in $work/report.log"
[ "$unannotated" = 0 ] || fail "$unannotated pins without activity from the VCD, see $work/report.log"

number='-\{0,1\}[0-9][0-9]*\(\.[0-9]*\)\{0,1\}'
for figure in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
              setup_slack_ns hold_slack_ns power_vectorless_uw power_uw clock_tree_uw clock_gates_uw; do
  value=$(sed -n "s/^$figure = \($number\)$/\1/p" "$work/report.log")
  [ "$(wc -w <<< "$value")" = 1 ] || fail "no figure $figure in $work/report.log"
  echo "$figure = $value"
done
echo "route_violations = $violations"
