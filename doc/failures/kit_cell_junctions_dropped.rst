Kit cells simulated without junction areas
==========================================

The kit's standard-cell netlists carry no ad, as, pd or ps, so
``scripts/sequencer_spice.py`` writes ``build/kitcells.spice`` with an
estimate for every device, and the macro-level decks include it. ``signoff``
supplies the kit cells itself and drops a deck's own copies, so in every
signoff run the sequencer, the bench drivers and the dout load flip-flops run
with zero junction capacitance. The included file only serves plain ngspice
runs.

The power deck at tt, run by plain ngspice with ``build/kitcells.spice`` in
place of signoff's copies (same models, options and seed), gave 249.4 uA and
a bitline share of 65.7 uA, against 237.8 uA and 66.2 uA in the signoff run.
The supply current row is therefore about 12 uA short of the circuit with its
junctions, which leaves 10.6 uA of the 260 uA limit. The timing benches will
be a little slow by the same cause.

There is no fix in signoff's flow yet. The item is listed in
``signoff/pending`` under kit_cell_junctions, and the plain ngspice run
stands in for it.

With the column and sense amplifier drawn and extracted, the same substitution in a copy of the
power run that ``signoff sim signoff/nunvex.toml power --corner tt`` left gives 266.7 uA against
256.3 uA in signoff, so the macro misses the 260 uA row by 6.7 uA once the kit cells carry their
junctions (``doc/failures/supply_current_extracted.rst``).

With the first sequencer routed with its wires, the power deck that signoff wrote, copied with a
0 V source in each block's feed, gave 308.0 uA with ``build/kitcells.spice`` against 293.2 uA with
the kit's own cells (293.8 uA in signoff, without the sources). With the second sequencer the same
run (``make power-breakdown``, ``doc/power_breakdown.rst``) gives 259.7 uA against 250.4 uA
(249.9 uA in signoff): the junctions add 9.3 uA in all, 10.2 uA in the sequencer's cells.

signoff does extract kit cells from the kit's layout when they are listed as cells of the
configuration with ``parasitics = "c"`` (the models page of ``signoff help``), with their junctions
and the wiring inside each cell. Every kit cell of the benches is now listed so, the tool row is
gone, and ``build/kitcells.spice`` serves only plain ngspice runs of the committed decks and the
tests. The power bench then gives 312.4 uA, well over the 259.7 uA of the junction estimate,
because the estimate left out the cells' inner wiring (``doc/failures/supply_kit_layout.rst``).
