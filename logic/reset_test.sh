#!/usr/bin/env bash
# Lock detector reset test on its synthesised netlist, printing unknowns = N
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/lockdetect/reset}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
models=$kit/verilog

fail() { echo "reset_test: $*" >&2; exit 1; }

for tool in yosys iverilog vvp awk; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in "$liberty" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
  test -s "$file" || fail "missing kit file: $file"
done
mkdir -p "$work"
cd "$work"

# Synthesis
# The kit's cells are read as blackboxes first, so that the RTL's clock gates
# become sg13g2_lgcp_1 as in the flow. The platform's dont-use register is kept
# out, as in the flow. The asserts stop the test if any generic cell is left
# unmapped or a clock gate is missing.
yosys -q -l yosys.log -p "
  read_liberty -lib $liberty
  read_slang -D SYNTHESIS $root/rtl/lockdetect.sv --top lockdetect
  synth -top lockdetect -flatten
  dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
  abc -liberty $liberty
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean -purge
  select -assert-none t:\$*
  select -assert-min 1 t:sg13g2_lgcp_1
  write_verilog -noattr -noexpr lockdetect_gates.v
" > /dev/null || fail "yosys failed, see $work/yosys.log"

# Cell models
awk -f "$root/logic/icarus_cells.awk" "$models/sg13g2_stdcell.v" > sg13g2_stdcell_icarus.v

# Simulation
iverilog -g2012 -o reset_tb.vvp "$root/tests/lockdetect_reset_tb.sv" lockdetect_gates.v \
  sg13g2_stdcell_icarus.v "$models/sg13g2_udp.v" > iverilog.log 2>&1 \
  || { cat iverilog.log >&2; fail "iverilog failed"; }
vvp -n reset_tb.vvp > vvp.log 2>&1 || { cat vvp.log >&2; fail "vvp failed"; }

# Figures
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' vvp.log)
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' vvp.log)
[ "$(wc -w <<< "$unknowns")" = 1 ] && [ "$(wc -w <<< "$failures")" = 1 ] \
  || { cat vvp.log >&2; fail "no unknowns or failures line in the simulation log"; }
grep '^unknown output\|^FAIL' vvp.log || true
[ "$failures" = 0 ] || fail "$failures checks of the test itself failed, so the unknown count means nothing"
echo "unknowns = $unknowns"
