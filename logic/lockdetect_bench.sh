#!/usr/bin/env bash
# Lock detector bench around the real-number model in Icarus, printing failures = N
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/lockdetect/bench}
include=$root/tests/cases/model_tt

fail() { echo "lockdetect_bench: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
test -s "$include/nostarve_params.svh" || fail "missing model include: $include/nostarve_params.svh"
mkdir -p "$work"

iverilog -g2012 -I"$include" -o "$work/bench.vvp" "$root/model/lockdetect_bench.sv" \
  "$root/model/nostarve_model.sv" "$root/rtl/lockdetect.sv" || fail "iverilog failed"
vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1 \
  || { cat "$work/bench.log" >&2; fail "vvp failed"; }
cat "$work/bench.log"

# The bench's last word is its failure count; a run that ends without it failed
count=$(awk '/^failures = [0-9]+$/ { n = $3 } END { if (n != "") print n }' "$work/bench.log")
test -n "$count" || fail "no failure count in $work/bench.log"
grep -q '\$finish called' "$work/bench.log" || fail "the bench did not reach its end"
