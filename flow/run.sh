#!/bin/sh
# Takes the sequencer through the kit's OpenROAD flow in build/flow/ and times the routed design.
set -eu

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# Stock flow, two cores, fixed seed. A caller's make -j (make check runs the configurations side by
# side) would reach the flow's own make through MAKEFLAGS and race its rules, so it gets none.
unset MAKEFLAGS MFLAGS GNUMAKEFLAGS MAKELEVEL
cd "$work"
status=0
TMPDIR=/tmp NUNVEX_ROOT=$root make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -30 flow.log >&2
  echo "flow: the OpenROAD flow failed (build/flow/flow.log)" >&2
  exit 1
fi

# Sign-off timing, one corner at a time
results=$work/results/sky130hd/sequencer/base
for corner in slow fast; do
  NUNVEX_ROOT=$root NUNVEX_CORNER=$corner NUNVEX_RESULTS=$results \
    openroad -exit -no_splash "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 || {
      tail -20 "timing_$corner.log" >&2
      echo "flow: timing at $corner failed" >&2
      exit 1
    }
done

python3 "$root/flow/figures.py" timing_slow.log timing_fast.log \
  "$work/reports/sky130hd/sequencer/base/5_route_drc.rpt" "$work/logs/sky130hd/sequencer/base/5_2_route.log"
