Supply current over the row with the kit cells extracted
========================================================

Case
----

Once signoff simulates the kit cells as Magic extracts them from the kit's layout (every kit cell
of ``signoff/nunvex.toml`` has ``parasitics = "c"``), the power bench at tt gives 312.4 uA against
the specification's 260 uA (``signoff sim signoff/nunvex.toml power --corner tt``). The same deck
with the kit's plain netlists gave 249.9 uA, and with the estimated junctions of
``build/kitcells.spice`` 259.7 uA. All ten reads of the bench come out right either way.

A copy of that deck (as signoff writes it for the configuration of commit b1e4e8c) with a 0 V
source in the feed of each of the sequencer's cells, and a second copy with the kit's plain
netlists, run by plain ngspice with signoff's ``.spiceinit`` (one thread each), show where the
62 uA went. The sources move the totals by at most 0.5 uA. This split is finer than the generated
one of ``doc/power_breakdown.rst``, which counts every cell that drives an output port, the data
flops and row latches among them, as a line driver. The macro's own
blocks hardly move; the sequencer's cells go from 129.8 to 192.0 uA.

.. list-table::
   :header-rows: 1

   * - consumer
     - kit's plain netlists (uA)
     - extracted from the kit's layout (uA)
   * - cells on the 400 MHz phase clock (clk_sample 15.2, window_flop 14.6, phase inverter 9.7,
       sense gate 7.9, word gate 7.7 extracted)
     - 29.2
     - 55.1
   * - line drivers (sense enable 15.1, precharge 14.4, word line 6.1, selects 8.3, write enables 5.9)
     - 46.9
     - 49.8
   * - write data: 8 data flops, column flop and data clock gate
     - 20.7
     - 32.6
   * - input latches (access, write, four row latches)
     - 8.1
     - 15.0
   * - request and reset flip-flops on clk (read, read0, read1, run)
     - 7.7
     - 15.9
   * - clk buffer
     - 8.0
     - 10.6
   * - the rest of the sequencer (glue gates, sense hold, write gate)
     - 9.2
     - 12.9
   * - bitline restore, decoder, sense amplifiers, output latches, cells
     - 120.6
     - 120.6
   * - total
     - 250.4
     - 312.6

Cause
-----

A flip-flop's clock pin and its inner clock nets carry diffusion and wiring that the kit's plain
netlists leave out. A dfxtp_1 clocked at 400 MHz drew 15.2 uA, against 7.9 uA in the plain
netlist. The second sequencer's budget was set on the plain netlists and on our junction estimate,
which adds the diffusion but not the wiring inside the cells, so it had no room for this. The
cells that are clocked on every edge (the five on the phase clock, the clk buffer and the clk
flip-flops and latches) took most of the rise.

Attempts
--------

Each attempt was measured on a copy of the same deck (extracted kit cells, tt), with the
sequencer's or the macro's netlist edited by hand and run by plain ngspice, one thread. None was
routed or timed, and every one read all ten words right. None reaches 260 uA, so none was built.

.. list-table::
   :header-rows: 1

   * - attempt
     - supply (uA)
   * - 1. Smaller cells where the timing has room. The precharge driver a21o_4 becomes a21o_1
       (-3.4 uA alone), window_flop drops its reset and the phase inverter becomes clkinv_1
       (-2.4), the write-enable drivers become inv_2 (-1.0), and the data flops become dfxbp_1
       with a dfxtp_1 column flop (+0.3)
     - 306.7
   * - 2. Attempt 1, and a write whose word line is the word gate's own pulse (1.25 to 2.5 ns),
       as in a read. The window then only has to be open at the 1.25 ns fall, so window_flop
       takes access_l while clk_b is low, the word gate's enable is window and clk_b, and the
       clk_sample flip-flop on phase_n is gone. Alone this gave 297.9 uA
     - 293.4
   * - 3. Attempt 2, and a divided word line. Each row's word line is split between the even
       and the odd columns, and 32 NOR3 word-line drivers take a third input that is low only
       for the accessed column (from the select and the write enable of that column). Alone this
       gave 298.0 uA
     - 275.1

Attempt 2 breaks the rule that a clock gate's enable is launched a whole phase period before the
gate opens (clk_b reaches the word gate 1.25 ns ahead), and in attempt 3 the column input of a
write arrives with the write enable, as late as the word-line pulse. Both change the access scheme
and would need a design review before they are built.

What is left
------------

The supply row stays in ``signoff/pending`` with 312.4 uA, the figure of the design as built.
Even the third attempt is 15 uA over. A design that meets the row needs its budget taken from
the extracted cells. Beside the divided word line, that means fewer cells clocked on every edge:
the four cells left on the phase clock in attempt 2 still draw about 40 uA, and the clk buffer,
the clk flip-flops and the latches about 40 uA more.
