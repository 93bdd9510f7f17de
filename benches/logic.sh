#!/bin/sh
# Runs the logic testbench in Icarus on the model with the sequencer RTL, or with "gates [NETLIST]"
# on a gate netlist (the routed build/routed/sequencer.v by default).
set -eu

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# The kit's functional models have no delays. The netlist run gives its flip-flops and
# latches 50 ps, so that they settle after the clock-gate latches close, and widens
# the edge tolerance and the word line's close against precharge to match.
if [ "${1:-rtl}" = gates ]; then
  design=${2:-build/routed/sequencer.v}
  options="-DUNIT_DELAY=#0.05 -Plogic_tb.TOLERANCE=0.2 -Plogic_tb.REGISTER_DELAY=0.05"
  name=logic_gates
else
  design=rtl/sequencer.sv
  options="-DUNIT_DELAY="
  name=logic
fi

for file in "$design" model/nunvex_model.sv benches/logic_tb.sv tests/cases/model_budget.params; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done

# shellcheck disable=SC2086
iverilog -g2012 -DFUNCTIONAL $options -s logic_tb -o "$work/$name.vvp" \
  "$KIT/primitives.v" "$KIT/sky130_fd_sc_hd.v" "$design" model/nunvex_model.sv benches/logic_tb.sv

status=0
vvp -n "$work/$name.vvp" +params=tests/cases/model_budget.params > "$work/$name.log" 2>&1 || status=$?
cat "$work/$name.log"
if [ "$status" -ne 0 ] || ! grep -q '^failures = [0-9]*$' "$work/$name.log" \
   || ! grep -q '^reset_unknown = [0-9]*$' "$work/$name.log"; then
  echo "logic: the simulation did not finish" >&2
  exit 1
fi
