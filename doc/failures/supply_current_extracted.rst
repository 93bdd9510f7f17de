Supply current over its limit on the extracted core
===================================================

Case
----

With the drawn column and sense amplifier extracted, the power bench at tt gave 269.6 uA
against the 260 uA row, where the schematic with estimated wire loads had given 237.8 uA. The
rerun with the precharge pull-ups measured (``python3 scripts/bitline_share.py
build/signoff/nunvex.sim.power/spec/power/tt``) put 78.4 uA on the bitlines against 66.2 uA on
the schematic, so 12 uA came from the bitlines and about 20 uA from the other lines of the core.

Cause
-----

The schematic's wire estimates assumed a 3 um by 4 um cell. The drawn row is 4.8 um wide, so a
word line carries about 23 fF of wire where 7.2 fF was assumed, and the precharge line runs
across every column on metal2. The periphery devices were also wider than their jobs need. The
precharge had 1 um pull-ups and a 0.84 um equaliser, sized to restore a pair in 0.49 ns, while it
has the whole 5 ns from the precharge edge to the next access. The write driver had 2 um stacks
that pulled a bitline below 10% of vdd in 0.12 ns against a 0.3 ns target. Their gates load the
precharge line and the write-enable and data lines in every cycle, and their drains load the
bitlines.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - idd_ua at tt (extracted)
     - kept
   * - precharge and write driver at half width, edited into the extracted netlist
     - 260.0
     - led to the next row
   * - the same with the mux half at half width too, edited into the extracted netlist
     - 257.2
     - no, because it slows the data lines and the margin came without it
   * - precharge at 0.5 um (equaliser 0.42 um) and write driver at 1 um, schematic and layout
       redrawn
     - 256.3, of which 70.2 uA on the bitlines (27.4%)
     - yes
   * - the same with the sense amplifier redrawn 27% smaller (27.2 fF of wiring against 31.5 fF)
     - 255.4
     - no, because its offset sigma in 300 samples at tt rose from 10.3 to 11.3 mV for 0.9 uA

The drawn runs are ``signoff sim signoff/nunvex.toml power --corner tt``. With the new sizes the
pair is back within 10 mV of vdd 1.10 ns after the precharge edge at ss, -40 C, and the far cell's
write time in ``signoff run signoff/column.toml`` is 0.247, 0.364 and 0.219 ns at tt, ss and ff.
The write driver now pulls its bitline below 10% of vdd 0.31 ns after wen at ss, 1.62 V, -40 C,
5 ps over the plan's 0.3 ns budget, which the write time above already contains.

In signoff the row is met with 3.7 uA to spare, but signoff simulates the kit's standard cells
without junction areas (``doc/failures/kit_cell_junctions_dropped.rst``). The same power deck with
the extracted core, run by plain ngspice with the estimated junctions of ``build/kitcells.spice``
in place of signoff's kit cells, gives 266.7 uA, so the macro as drawn misses the row by 6.7 uA,
and the row stays open in ``signoff/pending`` with that figure.

The largest consumer that is left is the full swing of every bitline on the selected word line,
including the eight half-selected columns, while the word line stays on for its whole slot
(70.2 uA). A divided word line, which opens only the selected half of each row, or a self-timed
word-line pulse would remove most of it. Both change the access scheme, so they get a design
review before they are built.
