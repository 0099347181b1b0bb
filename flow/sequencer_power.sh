#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sequencer_power.sh    Early power estimate of the synthesised sequencer
# ----------------------------------------------------------------------------
#
# Usage: flow/sequencer_power.sh [REVISION]
# REVISION names a commit whose rtl/ is estimated instead of the working tree.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
revision=${1:-}
build="$root/build/seq_power/${revision:-work}"

fail() { echo "sequencer_power: $*" >&2; exit 1; }

for tool in yosys iverilog vvp sta; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
models="$cells/verilog"
for file in "$liberty" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || fail "missing $file"
done

rm -rf "$build"
mkdir -p "$build"

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

if [ -n "$revision" ]; then
  git -C "$root" archive "$revision" rtl | tar -x -C "$build" || fail "no rtl/ at $revision"
  sources=("$build"/rtl/*.sv)
else
  sources=("$root"/rtl/*.sv)
fi

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# Only the kit's clock gates may hold latches, and they come in as cells.
cat > "$build/synth.ys" << EOF
read_liberty -lib $liberty
read_slang -D SYNTHESIS ${sources[*]} --top tdc_sequencer
synth -flatten -top tdc_sequencer
select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$dlatch t:\$adlatch t:\$dlatchsr
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
tee -o $build/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $build/tdc_sequencer.v
EOF
yosys -q -l "$build/synth.log" "$build/synth.ys" > /dev/null || fail "synthesis failed, see $build/synth.log"

# ----------------------------------------------------------------------------
# Activity
# ----------------------------------------------------------------------------

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s sequencer_activity -o "$build/activity.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$build/tdc_sequencer.v" \
  "$root/flow/sequencer_activity.sv" 2> "$build/activity_build.log" \
  || fail "netlist simulation did not build, see $build/activity_build.log"
(cd "$build" && vvp -n activity.vvp > activity.log) || fail "netlist simulation failed, see $build/activity.log"
grep -q '^activity window' "$build/activity.log" || fail "netlist simulation ended early"
[ -s "$build/sequencer_activity.vcd" ] || fail "no activity file"

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

LIBERTY="$liberty" NETLIST="$build/tdc_sequencer.v" VCD="$build/sequencer_activity.vcd" \
  sta -no_init -no_splash -exit "$root/flow/sequencer_power.tcl" > "$build/power.log" 2>&1 \
  || fail "power analysis failed, see $build/power.log"
grep -q '^sequencer total' "$build/power.log" || fail "no power figure, see $build/power.log"

echo "revision        ${revision:-working tree}"
grep '^activity window' "$build/activity.log"
grep -E '^(flip-flops|clock gates|power |sequencer total)' "$build/power.log"
