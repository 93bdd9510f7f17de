Routed sequencer
================

The access sequencer is taken through the kit's stock OpenROAD-flow-scripts on the
sky130hd platform by ``flow/run.sh``, which works in ``build/flow`` and then times
the routed design at the slow and the fast Liberty corner, each alone, with a 5%
derate. The benches simulate the synthesised netlist of ``scripts/synth_sequencer.sh``
(62 cells), so the routed one, with its clock tree, hold buffers and repaired drivers
(91 cells), was also simulated once at transistor level in place of it.

Flow
----

The flow reads ``rtl/sequencer.sv`` and ``flow/constraint.sdc``, with CORNERS = slow
fast, the kit's ``ss_n40C_1v60`` and ``ff_n40C_1v95`` Liberty, a hold margin of 0.1 ns,
OR_SEED = 7 and two cores (``flow/config.mk``). The constraints have clk at 10 ns and
phase_clk at 2.5 ns, both propagated once the tree is built. OpenSTA times clk where
the two slot flip-flops sample it as data, against the phase_clk fall 1.25 ns from
either clk edge. The latch clock gates are timed at their latches and by a data check
from each slot gate's clock pin to its enable. Two further checks hold the pulse
hand-overs (word_second_gate must open before word_first_gate closes, sense_second_gate
before sense_first_gate). Row, select and precharge outputs are timed against wl_en as a
clock forwarded from the phase_clk fall, 0.2 ns ahead of it, and the write data against
wen0 and wen1, which the write drivers take after the data. Each output carries the load of
its line in the macro, the wire estimate of ``cells/array.spice`` or ``cells/macro.spice``
plus the gates it drives. access_q is cleared at 5.0 ns in every access, so it only rises
at a clk edge, and its clock-to-output fall is no path. ``flow/timing.tcl`` reads the
flow's SPEF of the routed wires and stops if any driver is left without it
(``doc/failures/flow_wires_not_read.rst``). The RC rules are the platform's own, the same
at both corners, so the RC corners of sign-off are not applied.

Three settings depart from the stock flow, each for a failure met on the way:

- The clock tree is built on clk alone, of clkbuf_4 in one cluster, because a tree on
  phase_clk reversed the order of phase_clk and phase_n at the slot gates
  (``doc/failures/phase_clock_tree.rst``).
- The RTL's own phase inverters, slot gates and line drivers are dont_touch, because
  repair removed pre_driver and row_driver and cloned phase_inverter.
- Only the inputs get port buffers, of buf_2, because a buffer on each output stood in
  front of the RTL's line drivers (``doc/failures/flow_port_buffers.rst``).

``flow/run.sh`` (the ``flow`` bench, ``signoff sim signoff/nunvex.toml flow --corner tt``)
printed:

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss_n40C_1v60)
     - fast (ff_n40C_1v95)
     - limit
   * - setup slack, 5% derate (ns)
     - -0.749
     - 0.572
     - at least 0
   * - hold slack, 5% derate (ns)
     - 0.048
     - -0.014
     - at least 0
   * - violations after detailed routing
     - 0
     -
     - 0

The run took 73 CPU seconds. Both slack rows are missed. At the slow corner the slot
flip-flop clk_sample_late (dfstp_1, 1.3 ns clock to Q) is too slow for its 1.25 ns paths to
clear_gate, sense_first_gate and word_second_gate. At the fast corner the two hand-overs,
which the RTL gives one inverter delay of overlap, miss the 0.05 ns margin by 0.01 to
0.02 ns. Three attempts on the RTL met both, but each took the supply current of the power
bench at tt over its 260 uA row, so the RTL is unchanged and both rows stand in
``signoff/pending`` (``doc/failures/slot_flop_setup.rst``).

The routed netlist (``build/flow/results/sky130hd/sequencer/base/6_final.v``) passes the
logic testbench at gate level with no failure and no unknown output after reset
(``benches/logic.sh gates build/flow/results/sky130hd/sequencer/base/6_final.v``).

Against the synthesised netlist (62 cells) it has 91 cells:

.. list-table::
   :header-rows: 1

   * - cells
     - count
     - from
   * - buf_2
     - 16
     - input port buffers
   * - clkbuf_4
     - 3
     - clk tree
   * - dlygate4sd3_1
     - 8
     - hold repair
   * - buf_4 (2), inv_2 (8), and2_2, and3_2, or2_2 and nor3b_2 (1 each)
     - 14
     - setup repair, in place of smaller cells or added

Transistor runs
---------------

``scripts/synth_sequencer.sh routed
build/flow/results/sky130hd/sequencer/base/6_final.v build/routed`` wrote the routed
netlist's transistor netlist as the synthesis does for its own. In a copy of the
project the files ``build/routed/sequencer.spice`` and ``build/routed/kitcells.spice``
were copied over ``build/sequencer.spice`` and ``build/kitcells.spice``, and the two
benches were run there. As in CI, the column and the sense amplifier are their Magic
extractions and the decoder and output latches are schematics. The sequencer's cells are
the kit's transistor netlists, which signoff runs without junction areas
(``doc/failures/kit_cell_junctions_dropped.rst``), and the routed wires' own capacitance is
not included.

.. list-table::
   :header-rows: 1

   * - row
     - command, in the copy
     - CI, synthesised sequencer
     - routed sequencer
     - limit
   * - read_access at ss (ns)
     - ``signoff sim signoff/nunvex.toml read --corner ss --out build/routed_read``
     - 3.68
     - 3.64 to 3.72 (3.718)
     - at most 4.5
   * - supply_current at tt (uA)
     - ``signoff sim signoff/nunvex.toml power --corner tt --out build/routed_power``
     - 256.3
     - 279.4
     - at most 260

Read access still meets its row, 41 ps slower than in CI. The supply current misses the
260 uA limit with the routed sequencer, which is finding P6 of the design review come true,
and ``signoff/pending`` lists it as routed_sequencer_supply. Most of the added current comes
from the cells that the flow adds on lines that switch every cycle: 16 input buffers, the
clk tree and the hold buffers. The run does not split it among them.

Earlier routed netlists fared worse and show where the current and the delay come from. With
the stock tree on both clocks (160 cells, ten clkbuf_8 on phase_clk) the power run gave
595.2 uA and the read run 5.23 to 35.2 ns. With the tree on clk alone but a buf_2 on every
output (139 cells) they gave 336.8 uA and 4.82 to 4.90 ns. With a flat 20 fF load on every
output (98 cells, nine buf_6 on the outputs) they gave 288.4 uA and 3.64 to 3.72 ns. The
netlist of the first attempt of ``doc/failures/slot_flop_setup.rst``, with its stronger
drivers and clkbuf_8 and clkbuf_16 tree, gave 310.4 uA.
