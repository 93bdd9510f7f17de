Supply current over the second sequencer's budget
=================================================

Case
----

The second sequencer was budgeted so that the power bench at tt, with the routed sequencer and
the kit cells' junctions, draws at most 250 uA (238 uA planned). The power bench itself judges
the specification's 260 uA row in signoff, which runs the kit cells without junction areas
(``doc/failures/kit_cell_junctions_dropped.rst``). Every figure below is from ``make
power-breakdown`` at tt, which runs the power deck once through signoff and twice more by plain
ngspice with an ammeter in each block's feed, once with the kit's own cells and once with
``build/kitcells.spice``. All three attempts meet the 260 uA row in signoff. None meets 250 uA
with the junctions. The third was stopped after its signoff run, because it had already failed
the flow's setup row and its two ammeter runs would have taken memory that another run needed,
so its junction figure was not measured. From the first two, the junctions add about 10 uA,
which would leave it near 258 uA.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - signoff (uA)
     - with junctions (uA)
     - sequencer, 400 MHz, 100 MHz, line drivers, with junctions (uA)
     - kept
   * - 1. The second sequencer as first routed (44 by 44 um die at a density of 0.7), a dfxtp_4
       on each select line
     - 254.7
     - 265.6
     - 32.1, 34.4, 79.0
     - no
   * - 2. The select lines from two dfxtp_1 and their buf_2 and inv_2 drivers, as in the first
       sequencer. The later word-line pulse of the o21a gate leaves them 0.024 ns at the slow
       corner
     - 249.9
     - 259.7
     - 32.8, 36.2, 71.0
     - yes
   * - 3. Attempt 2 with a clkbuf_2 on clk and a 42 by 42 um die at a density of 0.8, for
       less wire on clk_b and the phase nets
     - 248.7
     - not run
     - not run
     - no, setup at the slow corner failed by 0.184 ns on 2 endpoints

Against the first sequencer routed the same way (293.8 uA in signoff, 308.0 uA with junctions,
``doc/power_breakdown.rst`` before this change) the second draws 44 to 48 uA less. The 400 MHz
part fell from 53.0 to 32.8 uA and the 100 MHz part from 55.2 to 36.2 uA with the junctions,
because there is no clock tree, no port buffer and no hold buffer left, and two flip-flops and two
clock gates are all that run on the phase clock.

Cause
-----

What is left is the core and the lines it needs. The bitline restore is 67 uA, of which about
22 uA is the half-selected columns, and the line drivers are 71 uA, most of it the sense-enable
line (140 fF), precharge, the selects and the write enables that every access must swing. The
sequencer's own logic is 69 uA. A further cut of 10 uA in it would take cells that the timing
rows need (the last of the select margin is 0.024 ns).

Lever
-----

A divided word line, which opens only the selected half of each row, removes the half-selected
columns' restore, about 22 uA. It changes the access scheme and needs its own design review, so
``signoff/pending`` keeps supply_current_junctions and routed_sequencer_supply with 259.7 uA.

Every figure in this note was taken with the kit's plain netlists or with ``build/kitcells.spice``.
With the kit cells extracted from their layout the same design draws 312.4 uA, which misses the
specification's 260 uA row itself (``doc/failures/supply_kit_layout.rst``).
