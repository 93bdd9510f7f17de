#!/bin/sh
# Synthesises the sequencer to sky130_fd_sc_hd and writes its transistor netlist.
# With "routed NETLIST FOLDER" it writes the transistor netlist of a routed gate netlist instead.
set -eu

cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
LIB=$KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
mkdir -p build

# Routed netlist, read as it is
if [ "${1:-}" = routed ]; then
  routed=${2:?routed needs the gate netlist}
  folder=${3:?routed needs an output folder}
  [ -f "$routed" ] || { echo "synth_sequencer: $routed is missing" >&2; exit 1; }
  mkdir -p "$folder"
  TMPDIR=/tmp yosys -q -l "$folder/sequencer_routed.log" -p "
    read_liberty -lib $LIB
    read_verilog $routed
    hierarchy -check -top sequencer
    check -assert -noinit
    write_json $folder/sequencer.json
  "
  python3 scripts/sequencer_spice.py --json "$folder/sequencer.json" \
    --kit "$KIT/spice/sky130_fd_sc_hd.spice" \
    --netlist "$folder/sequencer.spice" --cells "$folder/kitcells.spice" \
    --source "scripts/synth_sequencer.sh routed from $routed"
  exit 0
fi

# Clock inverters and buffers are kept for the instantiated clock tree, and the
# lpflow and zero-drive cells are left out of the random logic.
TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -p "
  read_liberty -lib $LIB
  read_slang rtl/sequencer.sv
  hierarchy -check -top sequencer
  synth -top sequencer -flatten
  dfflibmap -liberty $LIB
  abc -liberty $LIB -dont_use *lpflow* -dont_use *_0 -dont_use *clkinv* -dont_use *clkbuf* -dont_use *dlygate* -dont_use *probe*
  opt_clean -purge
  check -assert -noinit
  stat -liberty $LIB
  write_verilog -noattr build/sequencer.v
  write_json build/sequencer.json
"

python3 scripts/sequencer_spice.py --json build/sequencer.json \
  --kit "$KIT/spice/sky130_fd_sc_hd.spice" \
  --netlist build/sequencer.spice --cells build/kitcells.spice
