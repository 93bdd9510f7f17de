#!/bin/sh
# Runs the sequencer testbench in Icarus on the RTL, or with "gates" on build/sequencer.v.
set -eu

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p build

# The kit's functional models have no delays. The netlist run gives its flip-flops and
# latches 50 ps, so that they settle after the clock-gate latches close, and widens
# the edge tolerance to match.
if [ "${1:-rtl}" = gates ]; then
  design=build/sequencer.v
  options="-DUNIT_DELAY=#0.05 -Psequencer_tb.TOLERANCE=0.2"
  name=sequencer_gates_tb
else
  design=rtl/sequencer.sv
  options="-DUNIT_DELAY="
  name=sequencer_tb
fi

[ -f "$design" ] || { echo "test_sequencer: $design is missing" >&2; exit 1; }

# shellcheck disable=SC2086
iverilog -g2012 -DFUNCTIONAL $options -o "build/$name.vvp" \
  "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v" "$design" tests/sequencer_tb.sv

status=0
vvp -n "build/$name.vvp" > "build/$name.log" || status=$?
cat "build/$name.log"
if [ "$status" -ne 0 ] || ! grep -q '^failures = ' "build/$name.log" \
   || ! grep -q '^reset_unknown = ' "build/$name.log"; then
  echo "test_sequencer: the simulation did not finish" >&2
  exit 1
fi
