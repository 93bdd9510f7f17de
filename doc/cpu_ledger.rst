CPU ledger of CI
================

CI (``.ci/run``, which calls ``make check``) must finish within 120 minutes on a machine with
only 2 cores. Every bench runs single-threaded, so the sum of the CPU seconds of everything that
CI runs must stay at most 12,000 s. ``.ci/run`` prints that sum as its last line, from the shell's
own count of the CPU time of every process it waited for.

CI with the second sequencer
----------------------------

The clean-clone CI run of commit b83eec8, the first with the routed second sequencer in every
bench, took 2690 s of wall time on 8 cores, and its processes used **16,705 CPU seconds**, over
the 12,000 s budget by 4,705 s. ``signoff/pending`` lists it as ci_cpu_budget. The wall time of
each run folder that signoff left (deck start to log end):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - wall s per run (tt, ss, ff, fs, sf)
     - wall s
   * - macro
     - 5
     - 1961, 2148, 2045, 2346, 1841
     - 10341
   * - read
     - 5
     - 328, 353, 260, 395, 249
     - 1585
   * - write
     - 5
     - 359, 396, 259, 295, 257
     - 1566
   * - power
     - 1
     - 678
     - 678
   * - split
     - 21
     - 31 to 38
     - 695
   * - is_write, is_snm (2 workers each)
     - 2
     - 349, 271
     - 620
   * - model
     - 5
     - 75, 69, 67, 82, 78
     - 371

Every transistor bench ran about 1.4 times as long as in the earlier CI runs. The read bench at tt,
run alone by ``signoff sim signoff/nunvex.toml read --corner tt``, took 215 CPU s against 150 s
of wall time in the CI run of 33a0457. Its deck, run by plain ngspice three side by side, took
311 s with the second sequencer and 327 s with the first sequencer's synthesised netlist put in
its place, so the growth is not the sequencer's. The flow now also runs twice, in ``make`` and as
the flow bench, about 150 CPU s each. The cuts left are the estimator's CI samples (400 and 300 a
region) and the macro deck's step, each to be checked against the row it feeds.

CI with the model, logic and flow
--------------------------------

The clean-clone CI run of commit 5f3c956, the first with the model, logic and flow benches and
the two new planted faults, took 2093 s of wall time on 8 cores, and its processes used
**11,374 CPU seconds**, 617 s more than the CI run of commit 33a0457 (10,757 s, the same
benches without the new ones). That leaves 626 s of the 12,000 s. The model bench printed 39.8,
43.4, 44.4, 43.9 and 46.3 CPU s at tt, ss, ff, fs and sf, the flow took 60 s of wall time on two
cores and the logic bench about 1 s. The rest of the growth is their fault reruns, the pytest
files that came with them and the run-to-run spread of the macro bench.

CI on the extracted core
------------------------

The clean-clone CI run of commit 277c5c1, the first with the column and sense amplifier drawn and
extracted in every bench, took 2044 s of wall time on 8 cores, and its processes used
**10,651 CPU seconds**. That leaves 1,349 s for what comes next.

The table splits the run by bench. Each figure is the wall time of one run folder that signoff
left (from its deck's start to its log's last write), and the rows add up to 11,145 s, more than
the measured total, because signoff runs up to eight benches side by side and a run that waits
for a core still counts wall time. The rows are therefore upper bounds of each bench's share. The
estimator rows run 2 workers, so their CPU is up to twice their wall time.

.. list-table::
   :header-rows: 1

   * - bench
     - corners
     - runs
     - wall s per run
     - wall s
   * - macro
     - tt, ss, ff, fs, sf
     - 5
     - 1528, 1927, 1494, 1719, 1441
     - 8109
   * - read
     - tt, ss, ff, fs, sf
     - 5
     - 171, 196, 185, 208, 182
     - 941
   * - write
     - tt, ss, ff, fs, sf
     - 5
     - 176, 176, 173, 215, 150
     - 890
   * - power
     - tt
     - 1
     - 406
     - 406
   * - split
     - ss at 125 C
     - 1 nominal and 20 mismatch samples
     - 10 to 13
     - 233
   * - snm, and its rerun under the planted fault
     - tt, ss, ff, fs, sf
     - 10
     - 1 or less
     - 5
   * - is_write, 400 samples a region
     - ss
     - 1 (2 workers)
     - 182
     - 182
   * - is_snm, 300 samples a region
     - ff
     - 1 (2 workers)
     - 138
     - 138
   * - sense amplifier offset (``signoff/sense_amp.toml``)
     - tt, ss, ff
     - 40, 20 and 20 samples
     - 3
     - 237
   * - column write (``signoff/column.toml``)
     - tt, ss, ff
     - 3
     - 2
     - 6

pytest took 56 s of the total, and the synthesis, the layouts, DRC, LVS, the extractions and the
layout fault's rebuild the rest. The extraction made the macro-level benches about a third slower
than on the schematic (``doc/failures/extraction_cpu.rst``), and the looser setting of the march
took back part of it. The cuts below were made to stay inside the limit. The tables after them,
from the schematic before the core was drawn, are kept as the basis of each cut.

Before the core was drawn
-------------------------

The macro bench is counted by its wall times from the last ``.ci/run`` on 8 cores. Each
corner there was one single-threaded ngspice run, so its wall time is its CPU time. Every
other row was measured as user plus system seconds by ``/usr/bin/time -f '%U %S'`` around
``signoff sim signoff/nunvex.toml BENCH --corner CORNER`` (with ``--at temp=125`` and
``--samples 0`` or ``--samples 20`` for split), on the same 8-core machine while other jobs
ran on it, so these figures read up to a third above the CI run's wall times for the same
benches.

.. list-table::
   :header-rows: 1

   * - bench
     - corners
     - runs
     - CPU s per run
     - CPU s
     - source
   * - macro
     - tt, ss, ff, fs, sf
     - 5
     - 1504, 1667, 1503, 1610, 1399
     - 7683
     - last CI run, single-threaded wall times
   * - read
     - tt, ss, ff, fs, sf
     - 5
     - 125, 149, 136, 189, 130
     - 730
     - measured
   * - write
     - tt, ss, ff, fs, sf
     - 5
     - 104, 111, 108, 148, 102
     - 573
     - measured
   * - split
     - ss at 125 C
     - 1 nominal and 20 mismatch samples
     - 11, then 12.6 a sample
     - 264
     - measured
   * - snm
     - tt, ss, ff, fs, sf
     - 5
     - 1.6 to 1.8
     - 8
     - measured
   * - snm under the planted fault (swapped cell widths)
     - tt, ss, ff, fs, sf
     - 5
     - 1.6 to 1.8
     - 8
     - taken equal to the clean snm runs
   * - power
     - tt
     - 1
     - 273
     - 273
     - measured
   * - is_write
     - ss
     - 1 (2 workers, 800 samples a region, 1754 simulations)
     - 623
     - 623
     - measured
   * - is_snm
     - ff
     - 1 (2 workers, 800 samples a region, 1734 simulations)
     - 533
     - 533
     - measured
   * - pytest
     -
     - 1 (58 tests)
     - 63
     - 63
     - measured (``build/venv/bin/python -m pytest -q tests``)
   * - **sum**
     -
     -
     -
     - **10,757**
     -

The sequencer bench (``benches/sequencer.sp``) is listed in ``signoff/nunvex.toml`` but no
row reads it, and the last CI run showed no time for it, so it is left out of the sum. It
takes 66 CPU seconds at tt. The build (synthesis of the sequencer and its transistor netlist)
is not counted either.

Model, logic and flow
---------------------

These rows were measured alone, each as user plus system seconds of its own processes (the
model bench prints its own count as cpu_s, the flow was timed with the shell's ``time``).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s
     - source
   * - model bench
     - tt, ss, ff, fs, sf
     - 42.8, 39.4, 44.9, 41.9, 43.1 (212), about 3 s of signoff's own on each
     - ``signoff sim signoff/nunvex.toml model --corner C``
   * - model fault rerun (model_word_line)
     - ss
     - about 50
     - the same bench on a patched copy
   * - logic bench and its fault rerun
     - no corner, 2
     - about 2 each
     - ``signoff sim signoff/nunvex.toml logic --corner tt``
   * - OpenROAD flow of the sequencer
     - no corner, 1
     - 73
     - ``time flow/run.sh``
   * - new pytest files (model, flow figures, plots)
     - 1
     - about 8
     - pytest's own count
   * - **sum of the new rows**
     -
     - **about 365**
     -

Against the 1,349 s that the CI run of 277c5c1 left, the new rows leave about 980 s. The
projection had put them at 995 s, with a model fault at every corner. The model fault's row holds
t_wl at ss alone, so its rerun is one corner.

Cuts
----

Each cut below keeps the meaning of its figure.

**Macro bench tolerance.** The macro bench's only figure is words_ok, a function check that
samples dout 9.5 ns after each clock edge, where read access is below 3.5 ns. The macro deck
now runs with ``.options reltol=3e-3 trtol=20`` and ``tran 100p 1301.0n 0 1n`` (set in
``benches/gen_benches.py``, which changes no other deck). On the schematic, before trtol was
added, plain ngspice on the deck that signoff writes at tt, with dl, dlb, sae and clk saved
besides dout, gave:

.. list-table::
   :header-rows: 1

   * - setting
     - CPU s at tt
     - accepted time points
     - words_ok
     - against the default setting
   * - default (reltol 1e-3, steps up to 100 ps)
     - 1602
     - 23,364
     - 64
     -
   * - reltol 2e-3, steps up to 0.5 ns
     - 1333
     - 17,157
     - 64
     - sense enable 26 ps early (median), dout edges 26 ps early (median, 42 ps at most)
   * - reltol 3e-3, steps up to 1 ns (chosen)
     - 1226
     - 15,634
     - 64
     - sense enable 34 ps early (median, 50 ps at most), dout edges 61 ps early (median,
       109 ps at most)

In all three runs every read shows the same waveform: the same 64 sense enables, the same
number of dout edges on every bit, the same sign of the dl to dlb split at sense enable on
bits 0 and 7, and a split within 16 mV of the default run's 1.77 to 1.82 V. The chosen
setting saves 23% at tt. Through signoff at ss (``signoff sim signoff/nunvex.toml macro
--corner ss``) it gave words_ok = 64 in 1255 CPU seconds, against 1667 s of wall time in the
last CI run. The saving is small because the phase clock's 100 ps edges every 1.25 ns set
breakpoints that cut the step whatever the tolerance, so neither a looser reltol nor a longer
maximum step reaches the time spent on the edges. Applied to the CI times, the macro row
falls from 7683 s to about 5880 s.

**Estimator samples.** is_write has twelve decades of margin to its 1e-10 row, and is_snm
is a stretch row with more than thirty. The estimate at fewer samples is the same estimator
on the first samples of the same seeded draws, which the long run (``make yield``) stored
in ``build/yield``. Its first 800 samples reproduce the CI run's figures exactly.

.. list-table::
   :header-rows: 1

   * - row
     - samples a region
     - p_fail
     - relative error
     - CPU s
   * - is_write at ss
     - 800 (now)
     - 1.58e-22
     - 0.094
     - 623
   * - is_write at ss
     - 400
     - 1.55e-22
     - 0.128
     - 339
   * - is_write at ss
     - 300
     - 1.49e-22
     - 0.146
     - 268
   * - is_snm at ff
     - 800 (now)
     - 2.25e-47
     - 0.104
     - 533
   * - is_snm at ff
     - 400
     - 2.32e-47
     - 0.146
     - 287
   * - is_snm at ff
     - 300
     - 2.44e-47
     - 0.166
     - 225

The CPU seconds at 400 and 300 are the measured 800-sample figures scaled by the number of
simulations (77 search steps a region for the write, 67 for the read). CI now runs 400
samples a region for is_write, a binding row, and 300 for is_snm, a stretch row. The long run
with 3,000 samples a region stays the recorded figure.

**Macro tolerance on the extracted core.** With the column extracted, the march at tt took
2,028 CPU s in the default setting, 1,563 s at reltol 3e-3 with 1 ns steps, and 1,394 s with
trtol 20 added (plain ngspice on the deck signoff wrote). The 768 dout samples of the last run
lie within 0.1 uV of the default run's, and every word reads back.

**Read deck.** The read deck starts with the cells already holding their data, so it runs five
cycles after reset in place of eight, and measures the same three reads (81 ns against 101 ns).

**Sense amplifier samples.** The offset row runs 40 samples at tt and 20 at each extreme corner.

**Model bench.** The transistor reference of the model bench reads one bit cut out of the macro
(within the bench's 40 CPU s a corner) in place of a full-macro read (about 170 s), and the model fault is aimed at
a row at ss alone, so its rerun is one corner.
