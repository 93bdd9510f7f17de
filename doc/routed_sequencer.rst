Routed sequencer
================

The access sequencer is taken through the kit's stock OpenROAD-flow-scripts on the
sky130hd platform by ``flow/run.sh``, which works in ``build/flow`` and then times
the routed design at the slow and the fast Liberty corner, each alone, with a 5%
derate. Every transistor bench simulates the routed netlist with the router's wire
capacitance (below, Netlist of the benches); the synthesised netlist (62 cells) is no
longer simulated.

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

The routed netlist (``6_final.v``, copied to ``build/routed/sequencer.v``) passes the
logic testbench at gate level with no failure and no unknown output after reset
(``benches/logic.sh gates build/routed/sequencer.v``).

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

Netlist of the benches
----------------------

``make`` (its default target, on which ``make check`` and ``make macro`` depend) runs
``flow/run.sh`` whenever the RTL or ``flow/`` changes and copies the routed netlist, SPEF and
DEF (``6_final.v``, ``6_final.spef``, ``6_final.def``) to ``build/routed/sequencer.{v,spef,def}``.
The flow bench of ``signoff run`` empties ``build/flow`` and runs the flow again, so nothing
that a bench reads lives there. ``scripts/synth_sequencer.sh`` reads the copied netlist with
Yosys and ``scripts/sequencer_spice.py`` writes ``build/sequencer.spice`` (and
``build/kitcells.spice``) from it:

- the 91 cells of the routed netlist, each a kit subcircuit;
- the placed cells that the gate netlist leaves out, read from the DEF: the 233 without devices
  (27 tapvpwrvgnd_1 and 206 fill_1 to fill_8) are dropped and counted in the file's header, and
  decap cells, which have devices, would be kept on the supplies (this flow places none);
- a capacitor to vss on each of the 109 routed nets, port nets included on the sequencer's side,
  of the net's total capacitance in the SPEF (its unit from ``*C_UNIT``, names through
  ``*NAME_MAP``): 187.3 fF in all, 132.9 fF of it to ground and the rest coupling between nets,
  each side grounded.

The writer stops on a missing or garbled SPEF, a SPEF net that the netlist lacks, a pin that the
SPEF puts on another net than the netlist, and a routed net (two or more pins and ports) without
capacitance (``tests/test_routed_netlist.py``). The gate-level logic test runs the same copied
netlist (``benches/logic.sh gates build/routed/sequencer.v`` in ``tests/test_sequencer.py``), and
passes with no failure and no unknown output after reset.

Transistor runs
---------------

With ``build/sequencer.spice`` the routed one, the benches were run through signoff as CI runs
them (column and sense amplifier extracted, decoder and output latches schematic, the kit cells
from the kit's own netlists without junction areas):

.. list-table::
   :header-rows: 1

   * - row
     - command
     - CI, synthesised sequencer
     - routed sequencer with its wires
     - limit
   * - read_access, worst of three reads (ns)
     - ``signoff sim signoff/nunvex.toml read write --corner tt,ss,ff,fs,sf -j 5 --out build/runs/readwrite``
     - 3.24, 3.68, 3.07, 3.43, 3.38 (tt, ss, ff, fs, sf)
     - 3.28, 3.72, 3.13, 3.43, 3.42
     - at most 4.5
   * - write_time (ns)
     - the same
     - 0.127, 0.199, 0.108, 0.178, 0.135
     - 0.130, 0.205, 0.108, 0.183, 0.139
     - at most 1.2
   * - supply_current at tt (uA)
     - ``make power-breakdown`` (its signoff run)
     - 256.3
     - 293.8
     - at most 260
   * - model at ss: t_wl, t_sae, t_sense, t_out, t_write (ns)
     - ``signoff sim signoff/nunvex.toml model --corner ss``
     - 2.046, 3.063, 0.344, 0.298, 0.277
     - 2.184, 3.125, 0.344, 0.298, 0.277
     - 2.45, 3.3, 0.35, 0.45, 0.9
   * - model_agreement (%), tt and ss
     - ``signoff sim signoff/nunvex.toml model --corner tt`` and ``--corner ss``
     - 0.47, 0.15
     - 1.20, 0.11
     - at most 10

The model bench characterises t_wl and t_sae from ``build/sequencer.spice``, so from the routed
sequencer: the word line comes 138 ps later at ss and sense enable 62 ps later, both inside their
budget. Read access meets its row at every corner, 40 ps slower at ss than in CI. The supply
current misses the 260 uA row by 33.8 uA, and by 58.0 uA the 250 uA budget of the new design with
the kit cells' junctions (308.0 uA). ``doc/power_breakdown.rst`` (``make power-breakdown``) splits
it among the blocks with a 0 V source in each feed: the sequencer draws 171.5 uA of 293.2 uA
(185.1 of 308.0 uA with junctions), 73.6 uA of it in the line drivers that drive its output ports.

An earlier run outside CI, with the routed cells but without their wires, gave 3.64 to 3.72 ns
at ss and 279.4 uA, so the wires add about 14 uA.

Earlier routed netlists fared worse and show where the current and the delay come from. With
the stock tree on both clocks (160 cells, ten clkbuf_8 on phase_clk) the power run gave
595.2 uA and the read run 5.23 to 35.2 ns. With the tree on clk alone but a buf_2 on every
output (139 cells) they gave 336.8 uA and 4.82 to 4.90 ns. With a flat 20 fF load on every
output (98 cells, nine buf_6 on the outputs) they gave 288.4 uA and 3.64 to 3.72 ns. The
netlist of the first attempt of ``doc/failures/slot_flop_setup.rst``, with its stronger
drivers and clkbuf_8 and clkbuf_16 tree, gave 310.4 uA.
