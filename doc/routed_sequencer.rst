Routed sequencer
================

The access sequencer is taken through the kit's stock OpenROAD-flow-scripts on the
sky130hd platform by ``flow/run.sh``, which works in ``build/flow`` and then times
the routed design at the slow and the fast Liberty corner, each alone, with a 5%
derate. Every transistor bench simulates the routed netlist with the router's wire
capacitance (below, Netlist of the benches). The synthesised netlist is no longer simulated.

Flow
----

The flow reads ``rtl/sequencer.sv`` and ``flow/constraint.sdc``, with CORNERS = slow fast, the
kit's ``ss_n40C_1v60`` and ``ff_n40C_1v95`` Liberty, OR_SEED = 7, two cores and a 44 by 44 um die
placed at a density of 0.7 (``flow/config.mk``). The constraints have clk at 10 ns and phase_clk
at 2.5 ns, propagated once the tree is built, with 0.1 ns of skew between the two pins either
way on top of 0.05 ns of jitter. The two clock gates are timed by their own Liberty checks. Row,
select and precharge release are timed against wl_en as a clock forwarded from the phase_clk
fall, 0.2 ns ahead of it, and the write data by a data check against the rise of wen0 and wen1.
Two more data checks hold the write window shut before the row latches reopen at the clk fall
and the write column ahead of the window. Each exception in the file says which case makes it
safe. Each output carries the load of its line in the macro. ``flow/timing.tcl`` reads the
flow's SPEF and stops if any driver is left without it (``doc/failures/flow_wires_not_read.rst``).
The RC rules are the platform's own, the same at both corners.

The settings that depart from the stock flow:

- There is no clock tree. clk reaches its sinks from the RTL's own clkbuf_4, so the clk pin has
  one sink and the CTS step skips it (``doc/failures/clk_tree_dont_touch.rst``). phase_clk
  reaches its cells directly and through the RTL's phase inverter.
- The RTL's kit cells (clock gates, slot flip-flops, latches, line drivers) are dont_touch, and
  so is the clk_b net, because repair would otherwise resize or buffer them.
- No port is buffered (``DONT_BUFFER_PORTS``), and the hold margin of repair is 0, so repair adds
  no hold buffers where the hold is met.

``flow/run.sh`` (the ``flow`` bench, ``signoff sim signoff/nunvex.toml flow --corner tt``)
printed, at commit a71968b and in the CI run of b83eec8:

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss_n40C_1v60)
     - fast (ff_n40C_1v95)
     - limit
   * - worst setup slack, 5% derate (ns)
     - 0.000
     - 0.000
     - at least 0
   * - failing setup endpoints, total negative setup slack (ns)
     - 0, 0
     - 0, 0
     -
   * - worst hold slack, 5% derate (ns)
     - 0.274
     - 0.144
     - at least 0
   * - failing hold endpoints, total negative hold slack (ns)
     - 0, 0
     - 0, 0
     -
   * - violations after detailed routing
     - 0
     -
     - 0

The worst setup slack of 0.000 ns is the input latches borrowing time, as OpenSTA reports a
latch whose data arrives while it is open. The worst path that ends at a flip-flop, a gate or a
port has 0.024 ns at the slow corner (read1_flop to sel1, against the word-line pulse), and the
write data keep 0.17 ns against their enables there. At the fast corner the worst is 0.044 ns
(we into write_latch). The routed netlist has 52 cells: 8 dfrbp_1 for the write data, 6 dlxtn_1
latches, 5 dfrtp_1 and dfxtp_1 flip-flops, 2 dlclkp_1 clock gates, the line drivers, a few
gates and two buffers that placement repair put on the run_n and access_l fanouts.

Netlist of the benches
----------------------

``make`` (its default target, on which ``make check`` and ``make macro`` depend) runs
``flow/run.sh`` whenever the RTL or ``flow/`` changes and copies the routed netlist, SPEF and
DEF (``6_final.v``, ``6_final.spef``, ``6_final.def``) to ``build/routed/sequencer.{v,spef,def}``.
The flow bench of ``signoff run`` empties ``build/flow`` and runs the flow again, so nothing
that a bench reads lives there. ``scripts/synth_sequencer.sh`` reads the copied netlist with
Yosys and ``scripts/sequencer_spice.py`` writes ``build/sequencer.spice`` (and
``build/kitcells.spice``) from it:

- the 52 cells of the routed netlist, each a kit subcircuit;
- the placed cells that the gate netlist leaves out, read from the DEF: the 87 without devices
  (14 tapvpwrvgnd_1 and 73 fill_1 to fill_8) are dropped and counted in the file's header, and
  decap cells, which have devices, would be kept on the supplies (this flow places none);
- a capacitor to vss on each of the 78 routed nets, port nets included on the sequencer's side,
  of the net's total capacitance in the SPEF (its unit from ``*C_UNIT``, names through
  ``*NAME_MAP``): 176.7 fF in all, the coupling between nets grounded on each side.

The writer stops on a missing or garbled SPEF, a SPEF net that the netlist lacks, a pin that the
SPEF puts on another net than the netlist, and a routed net (two or more pins and ports) without
capacitance (``tests/test_routed_netlist.py``). The gate-level logic test runs the same copied
netlist (``benches/logic.sh gates build/routed/sequencer.v`` in ``tests/test_sequencer.py``), and
passes with no failure and no unknown output after reset.

Transistor runs
---------------

Every transistor bench of CI runs the routed netlist, so the rows of ``README.md`` and
``doc/datasheet.rst`` are its figures. Every kit cell of the netlist is simulated as Magic
extracts it from the kit's layout. The power bench at tt then gives 312.4 uA, against 249.9 uA
with the kit's plain cell netlists (``make power-breakdown``, ``doc/power_breakdown.rst``,
``doc/failures/supply_kit_layout.rst``).
The model bench characterises t_wl and t_sae from ``build/sequencer.spice``, so from the routed
sequencer.
