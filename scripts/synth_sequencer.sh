#!/bin/sh
# Writes the transistor netlist of the routed sequencer and its kit cells.
#
#   scripts/synth_sequencer.sh [ROUTED [OUT]]
#
# ROUTED (default build/routed) holds the routed result of flow/run.sh, copied out of
# build/flow by the Makefile: sequencer.v (6_final.v), sequencer.spef and sequencer.def.
# OUT (default build) gets sequencer.spice, with every routed net's SPEF capacitance to vss
# and the placed cells without devices dropped, and kitcells.spice.
set -eu

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
LIB=$KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
routed=${1:-build/routed}
out=${2:-build}

for file in sequencer.v sequencer.spef sequencer.def; do
  [ -f "$routed/$file" ] || { echo "synth_sequencer: $routed/$file is missing (make runs flow/run.sh)" >&2; exit 1; }
done
mkdir -p "$out"

# The gate netlist is read as it is, against the kit's Liberty
TMPDIR=/tmp yosys -q -l "$routed/sequencer_read.log" -p "
  read_liberty -lib $LIB
  read_verilog $routed/sequencer.v
  hierarchy -check -top sequencer
  check -assert -noinit
  write_json $routed/sequencer.json
"

python3 scripts/sequencer_spice.py --json "$routed/sequencer.json" \
  --spef "$routed/sequencer.spef" --def "$routed/sequencer.def" \
  --kit "$KIT/spice/sky130_fd_sc_hd.spice" \
  --netlist "$out/sequencer.spice" --cells "$out/kitcells.spice" \
  --source "scripts/synth_sequencer.sh from the routed netlist of flow/run.sh ($routed/sequencer.v, .spef and .def)"
