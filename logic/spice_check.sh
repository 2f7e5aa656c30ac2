#!/usr/bin/env bash
# The flow's in-lock power checked once on transistors, outside CI: ngspice on the
# routed netlist with the kit's cell netlists and the SPEF's wire capacitance at tt
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
results=$root/build/lockdetect/flow/results/ihp-sg13g2/lockdetect/base
work=$root/build/lockdetect/spice
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
cells=$pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

fail() { echo "spice_check: $*" >&2; exit 1; }

for tool in ngspice python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in "$results/lockdetect_routed.v" "$results/lockdetect.spef" "$cells"; do
  test -s "$file" || fail "missing $file (run logic/flow.sh first)"
done
mkdir -p "$work"
cp "$pdk/libs.tech/ngspice/.spiceinit" "$work/"

python3 "$root/logic/spice_check.py" "$results/lockdetect_routed.v" "$results/lockdetect.spef" "$cells" \
  "$work/lockdetect.sp" --models "$pdk/libs.tech/ngspice/models/cornerMOSlv.lib"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b lockdetect.sp) > "$work/ngspice.log" 2>&1 \
  || { tail -20 "$work/ngspice.log" >&2; fail "ngspice failed, see $work/ngspice.log"; }

power=$(sed -n 's/^power_uw *= *\([-0-9.e+]*\)$/\1/p' "$work/ngspice.log")
lock_low=$(sed -n 's/^lock_low *= *\([-0-9.e+]*\)$/\1/p' "$work/ngspice.log")
[ "$(wc -w <<< "$power")" = 1 ] && [ "$(wc -w <<< "$lock_low")" = 1 ] || fail "no power or lock reading in $work/ngspice.log"
awk -v v="$lock_low" 'BEGIN { exit !(v > 1.0) }' || fail "lock was not high over the whole window ($lock_low V)"
echo "spice_power_uw = $power"
