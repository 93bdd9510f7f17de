Drawn core
==========

Two blocks are drawn: the bit column and the sense amplifier. Each is a short Magic Tcl script
in ``layout/`` that places the kit's nfet and pfet generators (``sky130::sky130_fd_pr__nfet_01v8_draw``
and ``..._pfet_01v8_draw``) and paints the wires between them. ``make`` runs the scripts and
writes ``build/gds/column.gds`` and ``build/gds/sense_amp.gds``. No GDS is kept in the repository.
The two pictures below are drawn from those files by ``make pictures`` (``scripts/layout_png.py``).
Every bench of ``signoff/nunvex.toml`` simulates both blocks as Magic extracts them (capacitance
only), with the decoder, word-line drivers, output latches and sequencer as schematics.

Bit column
----------

.. image:: column_layout.png
   :height: 600px

The column holds 16 bitcells with the precharge and equaliser above row 0, and the mux half and
write driver below row 15. The bitcell is one subcell placed 16 times, mirrored in pairs so that
each row of bitline and vdd contacts serves two cells, and so does each row of vss contacts with
its substrate tap. Word lines, the precharge line and the supplies run across the full width on
metal2, so 16 columns abut at the 4.8 um pitch and form the array. The bitlines run on metal1.

.. list-table::
   :header-rows: 1

   * - figure
     - drawn
     - schematic estimate
   * - column pitch
     - 4.8 um
     - 3.0 um
   * - row pitch
     - 2.2 um
     - 4.0 um
   * - column height (16 rows, precharge, mux and driver)
     - 44.58 um
     -
   * - bitline wiring, each of bl and blb
     - 8.43 fF
     - 9.75 fF (65 um at 0.15 fF/um)
   * - word line inside one column
     - 1.43 fF
     - 0.45 fF (3 um)

The bitline figure is the sum of the capacitors on the net in the extraction by ``signoff extract
signoff/column.toml column``. The junctions of the 16 access devices and the periphery are in
the device models in both cases. The drawn row is shorter than the estimate and the column wider,
so a word line across 16 columns carries about 23 fF of wire where the schematic assumed 7.2 fF,
and the predecode lines along the drivers are shorter. ``scripts/gen_netlists.py`` now keeps only
the wire outside the columns: a 5 um word-line feed, the precharge feed, the half-select lines
that pass the other half's columns, and the data lines from the column pair to the amplifier.

Sense amplifier
---------------

.. image:: sense_amp_layout.png
   :height: 400px

The sense amplifier is 8.0 um by 18.5 um. The latch pair sits in the middle as two rows of 1 um
fingers in a common-centroid order, each row with a dummy at both ends whose gate is tied to the
drain it shares, so LVS drops it as a shorted device. The isolation pfets and the loads are above
the latch, mirrored about the centre line, and dl and dlb enter from the top on mirrored tracks.
sae runs down the centre line on metal3, midway between the cross-coupling tracks, because an
uneven coupling from sae to s and sb shows up directly as offset. The tail is split into two
fingers, one on either side of the latch, and the NOR outputs and the sae_n inverter are at the
bottom.

Routing still matters at this size. The first drawing gave -3.7 mV of offset with no mismatch,
and moving the tracks until s and sb saw the same coupling brought it to +0.29 mV
(``doc/failures/sense_amp_routing_offset.rst``). The extracted cell has 31.5 fF of wiring, and its
decision time from sae to out at 100 mV of input grew from 0.121, 0.175 and 0.093 ns on the
schematic to 0.199, 0.295 and 0.150 ns extracted, at tt, ss and ff. Part of that comes from the
junctions of the latch nodes: Magic gives each of them 1.885 um2 of n-diffusion, most of it on
the shorted dummy, where the drawn diffusion is about 1.07 um2. We have not measured how much
of the decision time this accounts for. A tighter drawing with 27.2 fF of wiring decided no
faster and was not kept.

.. list-table::
   :header-rows: 1

   * - figure (extracted, ``signoff run signoff/sense_amp.toml``)
     - tt
     - ss
     - ff
   * - offset sigma (mV), 40 samples at tt and 20 at ss and ff
     - 8.5
     - 9.4
     - 9.8
   * - decision time, 100 mV input, no mismatch (ns), from ``signoff sim
       signoff/sense_amp.toml sa_offset --corner tt,ss,ff --samples 0``
     - 0.199
     - 0.295
     - 0.150
