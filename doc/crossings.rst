Crossings of the supply and temperature ranges
==============================================

The five corners pair each process with one end of the supply and temperature ranges, so
some combinations that the specification allows (1.62 to 1.98 V, -40 to 125 C) are never
simulated in CI. Before the corners count as closed, the shortest bench of each block is run
once at these crossings, outside CI. Where a block fails a row at a crossing, it is mended and
the case becomes a row with ``at``, or it is listed as unmet.

Bitcell
-------

The cell's shortest bench is the read butterfly (snm bench), judged against the
specification's read SNM row of at least 140 mV. Each crossing below was run once by the
command in its row, from the project's root, on the schematic.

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

Both eyes gave the same figure in every run. The lowest crossing, 338.7 mV at sf and -40 C,
lies above the lowest corner (304 mV at sf, 125 C), so the five corners already hold the
worst case of the cell, and no crossing becomes a row.

Extracted core
--------------

The read, write and split benches were run once at the same crossings, with the drawn column
and sense amplifier extracted and the decoder, drivers, latches and sequencer as schematics.
Each figure is the worst of the bench's reads or writes, and each run is
``signoff sim signoff/nunvex.toml BENCH --corner CORNER --at AT`` from the project's root, with
``--samples 0`` for split. The split row carries its own ``at = {temp = [125]}``, which a
``--at vdd=...`` leaves in place, so the split runs at tt with 1.62 V and 1.98 V, and at ff with
1.62 V, were made at 125 C.

.. list-table::
   :header-rows: 1

   * - crossing
     - CORNER and AT
     - read access (ns, at most 4.5)
     - write (ns, at most 1.2)
     - bitline split (mV, at least 100)
   * - ss, 1.62 V, 125 C
     - ``ss``, ``temp=125``
     - 3.582
     - 0.239
     - 1311
   * - ff, 1.98 V, -40 C
     - ``ff``, ``temp=-40``
     - 3.019
     - 0.084
     - 1651
   * - ff, 1.62 V, 125 C
     - ``ff``, ``vdd=1.62``
     - 3.257
     - 0.140
     - 1523
   * - tt, 1.62 V
     - ``tt``, ``vdd=1.62``
     - 3.405
     - 0.156
     - 1483
   * - tt, 1.98 V
     - ``tt``, ``vdd=1.98``
     - 3.113
     - 0.112
     - 1855
   * - fs, 1.62 V, 125 C
     - ``fs``, ``temp=125``
     - 3.405
     - 0.240
     - 1342
   * - sf, 1.62 V, -40 C
     - ``sf``, ``temp=-40``
     - 3.493
     - 0.134
     - 958

Every crossing meets every row. The slowest read is at ss and 125 C (3.582 ns), faster than the
ss corner itself at -40 C (3.677 ns). The smallest split is at sf and -40 C (958 mV), on the
bench's first read, which starts from floating data lines (``doc/failures/data_line_droop.rst``);
its later reads give 1595 mV. No crossing becomes a row. These runs took between 11 and 340 CPU seconds each,
2,600 s in all, on a loaded machine.
