Numerical error of the read access figure
=========================================

The read bench measures access (clk at 50% to the slowest dout bit at 50%) on three reads
of the far row and column: a 0 after writing 1, a 1 after writing 0, and the pair partner.
CI runs it with signoff's settings, which are ngspice's default tolerances (reltol 1e-3) and
the deck's ``tran 100p 101.0n``, so no step is longer than 100 ps. Because the stretch goal of
3.5 ns was met at ss on the schematic by only a few picoseconds in that setting, the same deck
was run once more at each corner with the time step and the tolerance tightened until the
figure stopped moving, to know how much of it is numerical error.

Runs
----

The first table below is from the schematic with estimated wire loads, the second from the
extracted core.

The CI setting is the plain design run, which also leaves the deck that signoff wrote and
its log in ``build/signoff/nunvex.sim.read/spec/read/CORNER/``::

    signoff sim signoff/nunvex.toml read --corner CORNER

The converged run is plain ngspice on a copy of that folder (``run.sp`` and ``cells.spice``,
with signoff's ``.spiceinit``, which sets ``num_threads=1``). In the copy the ``tran`` line
gets a 20 ps maximum step and a line ``.options reltol=1e-4`` is added before ``.control``.
Nothing else in the deck changes, and ``benches/read.sp`` stays as it is::

    sed -e 's/^tran 100p 101.0n$/tran 100p 101.0n 0 20p/' \
        -e '/^\.control/i .options reltol=1e-4' run.sp > converged/run.sp
    cd converged && ngspice -b run.sp

To check that the converged setting has really converged, ss was run once more with a 10 ps
maximum step and reltol 1e-5. It gave 3.4046 ns against 3.4070 ns, so the converged figures
below are within about 3 ps of the limit.

Results
-------

Access is the worst of the three reads. Margins are the limit less the figure, for the
specification's 4.5 ns row and the 3.5 ns stretch goal.

.. list-table::
   :header-rows: 1

   * - corner
     - CI setting (ns)
     - converged (ns)
     - CI less converged (ps)
     - margin to 4.5 ns, CI / converged (ns)
     - margin to 3.5 ns, CI / converged (ps)
   * - tt
     - 3.126
     - 3.079
     - 46
     - 1.374 / 1.421
     - 374 / 421
   * - ss
     - 3.491
     - 3.407
     - 84
     - 1.009 / 1.093
     - 9 / 93
   * - ff
     - 2.988
     - 2.965
     - 22
     - 1.512 / 1.535
     - 512 / 535
   * - fs
     - 3.251
     - 3.208
     - 43
     - 1.249 / 1.292
     - 249 / 292
   * - sf
     - 3.250
     - 3.193
     - 58
     - 1.250 / 1.307
     - 250 / 307

In both settings and at every corner the slowest of the three reads is the 1 read after
writing 0 (the second measured read). At ss the three reads give 3.399, 3.491 and 3.398 ns in
the CI setting and 3.369, 3.407 and 3.368 ns converged.

The CI setting is slow by 22 to 84 ps, so it errs on the safe side at every corner. The
error is largest at ss, where the edges are slowest, and it is ten times the 9 ps by which
the stretch goal is met there in CI. The converged margin to the stretch goal at ss is 93 ps.
The 4.5 ns row keeps about 1 ns at every corner in either setting.

The converged runs took 320 to 370 s of CPU each against 125 to 190 s for the CI setting
(the ss check at 10 ps and reltol 1e-5 took 690 s), so CI keeps its setting and this table
gives the size of its error.

Extracted core
--------------

The same comparison was repeated once the column and the sense amplifier were drawn, with the
first sequencer synthesised, on the read deck of that time (five cycles after reset in place of
eight, with the same three measured reads). The CI-setting figures come from ``signoff sim
signoff/nunvex.toml read --corner CORNER``, and the converged ones from plain ngspice on a copy
of the deck that signoff wrote, with ``tran 100p 81.0n 0 20p`` and ``.options reltol=1e-4``.

.. list-table::
   :header-rows: 1

   * - corner
     - CI setting (ns)
     - converged (ns)
     - CI less converged (ps)
     - margin to 4.5 ns, CI / converged (ns)
     - margin to 3.5 ns, CI / converged (ps)
   * - tt
     - 3.237
     - 3.187
     - 51
     - 1.263 / 1.313
     - 263 / 313
   * - ss
     - 3.677
     - 3.604
     - 73
     - 0.823 / 0.896
     - -177 / -104
   * - ff
     - 3.070
     - 3.046
     - 24
     - 1.430 / 1.454
     - 430 / 454
   * - fs
     - 3.428
     - 3.347
     - 81
     - 1.072 / 1.153
     - 72 / 153
   * - sf
     - 3.376
     - 3.318
     - 58
     - 1.124 / 1.182
     - 124 / 182

The CI setting stays slow by 24 to 81 ps, so it keeps erring on the safe side, and the 4.5 ns
row keeps at least 0.82 ns at every corner. The stretch goal of 3.5 ns is now missed at ss in
both settings, by 177 ps in CI and by 104 ps converged, because the extracted sense amplifier
decides about 0.12 ns later than its schematic. The worst read is again the 1 read after
writing 0. The converged runs took 320 to 360 CPU seconds each.

Routed second sequencer
-----------------------

The comparison was made again at commit 1978c42, once every bench simulated the routed second
sequencer (its kit cells with the router's wire capacitance), with the column and the sense
amplifier extracted. The CI setting is ``signoff sim signoff/nunvex.toml read --corner CORNER
--out DIR``. The converged run is plain ngspice on a copy of ``spec/read/CORNER/run.sp`` and
``cells.spice`` from that folder, with signoff's ``spice/.spiceinit`` beside them, the ``tran``
line changed to ``tran 100p 81.0n 0 20p`` and ``.options reltol=1e-4`` added before ``.control``.
All five corners were run. The CPU seconds are from ``/usr/bin/time`` on a machine shared with
other runs, and signoff's figure includes about 6 s of extraction ahead of the simulation.

.. list-table::
   :header-rows: 1

   * - corner
     - CI setting (ns)
     - converged (ns)
     - CI less converged (ps)
     - margin to 4.5 ns, CI / converged (ns)
     - margin to 3.5 ns, CI / converged (ps)
     - CPU s, CI / converged
   * - tt
     - 3.270
     - 3.225
     - 45
     - 1.230 / 1.275
     - 230 / 275
     - 453 / 839
   * - ss
     - 3.707
     - 3.686
     - 21
     - 0.793 / 0.814
     - -207 / -186
     - 432 / 716
   * - ff
     - 3.111
     - 3.078
     - 33
     - 1.389 / 1.422
     - 389 / 422
     - 312 / 633
   * - fs
     - 3.451
     - 3.398
     - 53
     - 1.049 / 1.102
     - 49 / 102
     - 450 / 630
   * - sf
     - 3.403
     - 3.357
     - 46
     - 1.097 / 1.143
     - 97 / 143
     - 290 / 578

The three reads of each run are below. The 1 read after writing 0 is again the slowest at every
corner in both settings.

.. list-table::
   :header-rows: 1

   * - corner
     - setting
     - 0 after writing 1 (ns)
     - 1 after writing 0 (ns)
     - pair partner (ns)
   * - tt
     - CI
     - 3.219
     - 3.270
     - 3.219
   * - tt
     - converged
     - 3.198
     - 3.225
     - 3.198
   * - ss
     - CI
     - 3.673
     - 3.707
     - 3.673
   * - ss
     - converged
     - 3.647
     - 3.686
     - 3.647
   * - ff
     - CI
     - 3.074
     - 3.111
     - 3.078
   * - ff
     - converged
     - 3.055
     - 3.078
     - 3.055
   * - fs
     - CI
     - 3.396
     - 3.451
     - 3.396
   * - fs
     - converged
     - 3.365
     - 3.398
     - 3.365
   * - sf
     - CI
     - 3.360
     - 3.403
     - 3.359
   * - sf
     - converged
     - 3.322
     - 3.357
     - 3.321

The CI setting is slow by 21 to 53 ps, so it still errs on the safe side. At ss the error is
21 ps, against 73 ps with the first sequencer. The 4.5 ns row keeps at least 0.79 ns in CI and
0.81 ns converged, both at ss. The 3.5 ns stretch goal is missed at ss in both settings, by
207 ps in CI and by 186 ps converged, so the miss is not numerical. fs meets it by 49 ps in CI
and by 102 ps converged. The CI figures agree with those of the CI run of commit b83eec8 (3.27,
3.71, 3.11, 3.45 and 3.40 ns at tt, ss, ff, fs and sf). The converged runs took 578 to 839 CPU
seconds each, 1.4 to 2.0 times the CI setting, so CI keeps its setting.
