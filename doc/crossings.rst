Crossings of the supply and temperature ranges
==============================================

The five corners pair each process with one end of the supply and temperature ranges, so
some combinations that the specification allows (1.62 to 1.98 V, -40 to 125 C) are never
simulated in CI. Before the corners count as closed, the shortest bench of each block is run
once at these crossings, outside CI. Where a block fails a row at a crossing, it is mended and
the case becomes a row with ``at``, or it is listed as unmet.

Every run below was made at commit 1978c42, from the project's root, with the routed second
sequencer in every transistor bench. Each run kept its own folder (``--out``), and the CPU
seconds are from ``/usr/bin/time`` on a machine shared with other runs.

Bitcell
-------

The cell's shortest bench is the read butterfly (snm bench), judged against the
specification's read SNM row of at least 140 mV. It simulates the bitcell schematic alone, so
the sequencer does not enter it.

.. list-table::
   :header-rows: 1

   * - crossing
     - command
     - read_snm_mv
     - limit (mV)
     - met
   * - ss, 1.62 V, 125 C (slow and hot)
     - ``signoff sim signoff/nunvex.toml snm --corner ss --at temp=125``
     - 397.6
     - at least 140
     - yes
   * - ff, 1.98 V, -40 C (fast and cold)
     - ``signoff sim signoff/nunvex.toml snm --corner ff --at temp=-40``
     - 435.8
     - at least 140
     - yes
   * - ff, 1.62 V, 125 C (fast and hot at low supply)
     - ``signoff sim signoff/nunvex.toml snm --corner ff --at vdd=1.62``
     - 340.7
     - at least 140
     - yes
   * - tt, 1.62 V, 27 C
     - ``signoff sim signoff/nunvex.toml snm --corner tt --at vdd=1.62``
     - 389.3
     - at least 140
     - yes
   * - tt, 1.98 V, 27 C
     - ``signoff sim signoff/nunvex.toml snm --corner tt --at vdd=1.98``
     - 440.4
     - at least 140
     - yes
   * - fs, 1.62 V, 125 C (slow nfet, fast pfet, hot)
     - ``signoff sim signoff/nunvex.toml snm --corner fs --at temp=125``
     - 416.9
     - at least 140
     - yes
   * - sf, 1.62 V, -40 C (fast nfet, slow pfet, cold)
     - ``signoff sim signoff/nunvex.toml snm --corner sf --at temp=-40``
     - 338.7
     - at least 140
     - yes

Both eyes gave the same figure in every run, and every figure is the one of the earlier runs to
0.1 mV. The lowest crossing, 338.7 mV at sf and -40 C, lies above the lowest corner (304 mV at
sf, 125 C), so the five corners already hold the worst case of the cell, and no crossing becomes
a row. The seven runs took 2 to 4 CPU seconds each.

Extracted core
--------------

The read, write and split benches were run once at the same crossings, with the drawn column
and sense amplifier extracted (capacitance only), the decoder, word-line drivers and output
latches as transistor schematics, and the sequencer as the kit cells of its routed netlist with
the router's wire capacitance. Each run is
``signoff sim signoff/nunvex.toml BENCH --corner CORNER --at AT --out DIR``, with
``--samples 0`` for split. The split row carries its own ``at = {temp = [125]}``, which a
``--at vdd=...`` leaves in place, so the split runs at tt with 1.62 V and 1.98 V, and at ff with
1.62 V, were made at 125 C. Each figure is the worst of the bench's reads or writes.

.. list-table::
   :header-rows: 1

   * - crossing
     - CORNER and AT
     - read access (ns, at most 4.5)
     - sense enable off before precharge (ns, at least 0)
     - write (ns, at most 1.2)
     - bitline split (mV, at least 100)
   * - ss, 1.62 V, 125 C
     - ``ss``, ``temp=125``
     - 3.635
     - 0.248
     - 0.192
     - 1311
   * - ff, 1.98 V, -40 C
     - ``ff``, ``temp=-40``
     - 3.044
     - 0.117
     - 0.075
     - 1651
   * - ff, 1.62 V, 125 C
     - ``ff``, ``vdd=1.62``
     - 3.292
     - 0.128
     - 0.114
     - 1523
   * - tt, 1.62 V
     - ``tt``, ``vdd=1.62``
     - 3.463
     - 0.236
     - 0.128
     - 1483
   * - tt, 1.98 V
     - ``tt``, ``vdd=1.98``
     - 3.152
     - 0.123
     - 0.098
     - 1855
   * - fs, 1.62 V, 125 C
     - ``fs``, ``temp=125``
     - 3.422
     - 0.164
     - 0.199
     - 1342
   * - sf, 1.62 V, -40 C
     - ``sf``, ``temp=-40``
     - 3.588
     - 0.322
     - 0.110
     - 958

Every crossing meets every row. The slowest read is at ss and 125 C (3.635 ns), 72 ps faster
than the ss corner itself at -40 C (3.707 ns, ``doc/access_convergence.rst``), and the 4.5 ns
row keeps at least 0.86 ns. The 3.5 ns stretch goal is missed at two crossings, ss at 125 C
(3.635 ns) and sf at -40 C (3.588 ns), besides the ss corner. Sense enable is off before
precharge starts everywhere, by 0.117 ns at the fast and cold crossing and more elsewhere.

Against the first sequencer, synthesised, every read is 17 to 95 ps slower and every write 9 to
47 ps faster. sf at -40 C moved most, from 3.493 to 3.588 ns, and so no longer meets the stretch
goal. The longest write is still the one at fs and 125 C (0.199 ns against 0.240 ns before).

The split bench drives its bit pair from fixed edges and holds no sequencer, so its figures are
the earlier ones to the millivolt. The smallest split is at sf and -40 C (958 mV), on the bench's
first read, which starts from floating data lines (``doc/failures/data_line_droop.rst``). Its
later reads give 1588 and 1595 mV. No crossing becomes a row.

The read runs took 250 to 671 CPU seconds each, the write runs 232 to 510 s and the split runs
40 to 55 s, 5,730 s in all with the snm runs.
