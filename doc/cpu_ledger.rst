CPU ledger of CI
================

CI (``.ci/run``, which calls ``make check``) runs on 8 cores and has 120 minutes, and we aim at 30.
``.ci/run`` prints its wall time and the CPU time of every process it waited for as its last
line. Machines of one kind differ by about 1.5 times, so two CI runs are only compared side by
side on one machine, and every lever below was measured against the setting before it at the same
moment on the same machine, one thread each.

CI with the kit cells extracted
-------------------------------

Every kit cell of the benches is simulated as Magic extracts it from the kit's layout (commit
b1e4e8c), which adds each cell's junctions and inner wiring capacitors to every macro-level deck.
Both runs below are ``.ci/run`` on a clean clone with the shared folder beside it (``CI=true``,
an empty HOME) on this machine (8 cores, AMD EPYC, 23 GB), one after the other. Nothing else ran
but a low-priority simulation that took 78 CPU s during the first run. The run of b6300ce took
**2,020 s** of wall time and **13,145 CPU s**, the run of 0420f46 took **1,949 s** and **13,420
CPU s** (96% and 102%), so neither grew by 10%. Both signed off column and sense_amp; nunvex went
from SIGNOFF PASS to SIGNOFF OPEN with the two supply rows open (312.4 uA against 260 uA), faults
3 of 3 in both. Wall time of each run folder (first file written to its log last written), in s:

.. list-table::
   :header-rows: 1

   * - bench
     - b6300ce (tt, ss, ff, fs, sf)
     - 0420f46 (tt, ss, ff, fs, sf)
     - sum, before / after
   * - macro
     - 1606, 1725, 1569, 1816, 1496
     - 1586, 1577, 1618, 1694, 1701
     - 8,212 / 8,176
   * - read
     - 412, 450, 343, 320, 220
     - 264, 318, 251, 277, 247
     - 1,745 / 1,357
   * - write
     - 218, 227, 303, 295, 178
     - 187, 293, 270, 309, 236
     - 1,221 / 1,295
   * - power
     - 542
     - 646
     - 542 / 646
   * - split (21 runs at ss, 125 C)
     - 13 to 23 each
     - 15 to 26 each
     - 337 / 417
   * - is_write (2 workers)
     - 250
     - 308
     - 250 / 308
   * - is_snm (2 workers)
     - 189
     - 247
     - 189 / 247
   * - model
     - 63, 60, 59, 63, 51
     - 83, 75, 72, 77, 75
     - 296 / 382
   * - flow
     - 86
     - 94
     - 86 / 94

A folder's wall time moves with how many runs share the cores at that moment. is_write and is_snm
simulate the bitcell alone, with no kit cell, and still took 23 to 31% longer in the second run,
so the per-bench figures above do not measure the change; CI's CPU total does. pytest took 281 s
in the first run and 223 s in the second, beside the sign-off runs.

A third run on a clean clone, of commit 80987c3 (the same code and decks as 0420f46, documents
changed only), took **2,120 s** and **14,549 CPU s**, with every figure of ``spec/values.csv``
equal to the 0420f46 run's. Against b6300ce that reads 105% and 111%, over the 10% mark. The
cause is the machine, not the change: with identical decks each of the five marches ran 7 to 12%
longer than in the 0420f46 run (1,754 to 1,880 s against 1,577 to 1,701 s), so this machine's own
spread from run to run is about 8% of CPU. The paired runs, one right after the other, give the
change's cost as 2%.

CI with bypass and side-by-side runs
------------------------------------

Both runs below are ``.ci/run`` on a clean clone with the shared folder beside it (``CI=true``,
an empty HOME) on one machine (8 cores, Intel Xeon at 2.0 GHz, 23 GB), one after the other with
nothing else running. The run of 1978c42 took **3,824 s** of wall time and **22,447 CPU s**, the
run of b23628b took **2,698 s** and **17,356 CPU s** (71% and 77%).
Every figure of the two runs is the same but the write times, which moved by at most 0.08 ps with
bypass, and the model bench's new rows: read access, sense enable to precharge, the supply current,
words_ok at every corner, the estimators' p_fail and relative errors, the read SNM, the 21 split
samples, the sense amplifier's offset sigma and the column's write time are identical. Both runs
signed off column and sense_amp, and nunvex went from SIGNOFF OPEN (faults 2 of 3) to SIGNOFF PASS
(26 of 26 rows, faults 3 of 3). Wall time of each run folder (deck start to log end), in s:

.. list-table::
   :header-rows: 1

   * - bench
     - 1978c42 (tt, ss, ff, fs, sf)
     - b23628b (tt, ss, ff, fs, sf)
     - sum, before / after
   * - macro
     - 2629, 2943, 2791, 3218, 2538
     - 2022, 2280, 2063, 2420, 1898
     - 14,119 / 10,683
   * - read
     - 435, 467, 309, 448, 293
     - 400, 408, 337, 337, 244
     - 1,952 / 1,726
   * - write
     - 398, 408, 279, 354, 306
     - 223, 279, 276, 310, 225
     - 1,745 / 1,313
   * - power
     - 914
     - 870
     - 914 / 870
   * - split (21 runs at ss, 125 C)
     - 39 to 56 each
     - 27 to 46 each
     - 964 / 790
   * - is_write (2 workers)
     - 538
     - 533
     - 538 / 533
   * - is_snm (2 workers)
     - 425
     - 430
     - 425 / 430
   * - model
     - 117, 97, 96, 88, 79
     - 110, 90, 87, 97, 74
     - 477 / 458

pytest took 198 s before the signoff runs in the run of 1978c42 and 268 s beside them in the run
of b23628b. The march at its slowest corner (fs) sets the wall: 3,218 s before and 2,420 s after.
The read, power, split, estimator and model decks did not change, and their folders' wall times
moved only with how many runs shared the cores at the time.

Where a macro-level run's time goes
-----------------------------------

signoff writes its own ``.spiceinit`` for every simulation, and that file already sets
``ngbehavior=hsa`` (every CI log starts with "Compatibility modes selected: hs a"). In that mode
ngspice keeps only the one binned model card that each transistor uses, so subcircuit expansion
and parsing take 25 to 60 s a macro-level deck, not the 400 s that the same deck needs without
the setting. What a run spends instead is an operating point of 100 to 200 s and, above all, the
transient, and the transient is almost all device evaluation.

The table is ngspice's ``rusage all`` on copies of the decks that signoff wrote in the CI run of
1978c42 below, with signoff's ``.spiceinit``, at tt and for the march at fs, its slowest corner.
ngspice's own phase times are elapsed seconds and these runs shared the machine, so only the CPU
column is a cost. The operating point column is ngspice's analysis time less its transient, so it
also holds the models' set-up at the corner's temperature.

.. list-table::
   :header-rows: 1

   * - deck
     - CPU s
     - expansion and parsing (s)
     - operating point (s)
     - transient (s)
     - of it device load (s)
     - time points
     - Newton iterations
   * - read (81 ns)
     - 429
     - 25
     - 201
     - 281
     - 215
     - 1,545
     - 7,875
   * - write (71 ns)
     - 370
     - 61
     - 199
     - 310
     - 232
     - 1,820
     - 7,822
   * - power (221 ns)
     - 837
     - 57
     - 216
     - 802
     - 610
     - 4,322
     - 22,217
   * - march (1,301 ns), at fs
     - 3,122
     - 26
     - 207
     - 2,911
     - 2,293
     - 13,921
     - 106,963

The march at fs ran alone for its last quarter hour, so its phase times are close to CPU time:
93% of it is transient, and 79% of the transient is device load. Every Newton iteration evaluates
every transistor, and the macro deck holds 3,297 of them:

.. list-table::
   :header-rows: 1

   * - block
     - transistors
     - share
   * - array: 256 cells
     - 1,536
     - 47%
   * - array: precharge, mux half and write driver of 16 columns
     - 176
     - 5%
   * - sequencer (kit cells of the routed netlist)
     - 825
     - 25%
   * - sense amplifiers (extracted, dummies included)
     - 192
     - 6%
   * - output latches
     - 144
     - 4%
   * - word-line drivers and predecoders
     - 184
     - 6%
   * - bench drivers and dout flip-flops
     - 240
     - 7%

So half of the device load is cells, and in any cycle all but the 16 cells of one row sit still.
A time point takes 5 to 8 Newton iterations (7,875 over 1,545 points in the read, 106,963 over
13,921 in the march at fs), and up to 7% of the points are rejected. A chain of 1,000 kit transistors driven by one
100 ps pulse needs 2.1 a point in the same mode. Neither count moved with vntol 1e-5 or abstol
1e-10 (below), and the tool notes record the same for trtol, reltol, gear and the maximum step:
the iterations belong to the many regenerative nodes (cells, latches, flip-flops) that switch
together at the 400 MHz edges, not to a tolerance.

Levers
------

Each lever was run on copies of the decks that signoff wrote in the CI run of 1978c42, by plain
ngspice with signoff's ``.spiceinit`` (``SPICE_USERINIT_DIR``), the setting before and after
started together on one machine, one thread each, and every figure the deck prints compared.
CPU is user plus system seconds from ``/usr/bin/time``. Phase times are ngspice's elapsed ones,
so they only compare runs of the same group.

**Compatibility mode.** Four read decks at tt side by side, then four more:

.. list-table::
   :header-rows: 1

   * - mode
     - CPU s
     - expansion and parsing (s)
     - operating point (s)
     - transient (s)
     - device load (s)
     - access of the three reads (ns)
   * - hsa (signoff's)
     - 429
     - 25
     - 201
     - 281
     - 215
     - 3.21911, 3.27031, 3.21928
   * - hs
     - 432
     - 28
     - 204
     - 280
     - 214
     - the same
   * - none (``unset ngbehavior``)
     - 489
     - 443
     - 27
     - 202
     - 151
     - 3.21928, 3.27031, 3.21928
   * - hsa, second group
     - 364
     - 30
     - 116
     - 256
     - 196
     - 3.21911, 3.27031, 3.21928
   * - spe, second group
     - 386
     - 28
     - 142
     - 258
     - 197
     - the same as hsa

The hs and spe modes prune the binned model cards, which is what removes the expansion, and both
pay for it with a device load about 40% slower an iteration and a longer operating point. The
default mode loads fast but expands for 400 s, which on the march at tt would still save about 30%
(the first 80 ns took 402 CPU s against 240 s, but 111 s of transient against 201 s). It
was not taken, for a reason beyond time: at an exact bin edge of W or L the two modes pick
different cards. Of 96 sizes tried, most of them on an edge, 74 got another card without hs.
The design uses one of them in quantity, W = 1.0 um at L = 0.15 um, in the kit's cells and in the
column mux, write driver, predecoder, sense amplifier and output latch (card 40 without hs,
card 32 with it). The read moved by 0.17 ps, so the adjacent cards agree closely, but the default mode would simulate other
cards than the column and sense amplifier configurations, the estimators and the model bench,
which all run in hsa. No setting was found that prunes the cards without slowing the load.

**Device bypass** (``.options bypass=1`` in the deck), hsa:

.. list-table::
   :header-rows: 1

   * - deck, corner
     - CPU s without / with
     - figures without
     - figures with
     - kept
   * - read, tt
     - 429 / 381
     - access 3.21911, 3.27031, 3.21928 ns; sae to precharge 0.16849 ns
     - 3.21908, 3.27025, 3.21928 ns; 0.16853 ns
     - no, one read at ff moved 8.3 ps in CI
   * - write, tt
     - 370 / 261
     - 0.10868, 0.10860, 0.10827, 0.10824, 0.10880 ns
     - 0.10869, 0.10863, 0.10828, 0.10827, 0.10883 ns
     - yes
   * - power, tt
     - 837 / 666
     - 249.8875 uA
     - 250.3682 uA
     - no, 0.48 uA off
   * - split, ss at 125 C
     - 41 / 36
     - 1317.79, 1310.56, 1318.58 mV
     - 1317.84, 1313.06, 1321.05 mV
     - no, 2.5 mV off
   * - march at tt, first 80 ns
     - 240 / 278
     - transient 201 s, operating point 87 iterations
     - transient 168 s, operating point 178 iterations
     - yes
   * - march at fs, whole
     - 3,122 / 2,363
     - words_ok 64; transient 2,911 s, of it load 2,293 s
     - words_ok 64, its 768 dout samples within 13 nV; transient 2,148 s, of it load 1,526 s
     - yes

The whole march with bypass also read 64 words of 64 at tt (1,971 CPU s) and ss (2,160 CPU s),
run beside the pair at fs.

Bypass holds a transistor's last evaluation while its voltages stay inside the Newton
tolerances, so it cuts the load of the still array by about a quarter, but it also holds slowly
drifting leakage stale, which is what moved the supply current and the split
(``doc/failures/bypass_leakage.rst``). The first CI run with bypass in the read deck too (commit
45e3f8a) moved the first measured read at ff from 3.07372 to 3.08204 ns, more than the 5 ps a
lever may move an access figure, so the read deck keeps every evaluation. On the march it doubles the iterations of the operating
point, which the 1,221 ns of transient after it pay back many times.

**Tolerances.** The march's first 80 ns with bypass, three side by side: as written 284 CPU s
(4,962 iterations over 846 points), with vntol 1e-5 284 s (4,958 over 851), with abstol 1e-10
283 s (4,985 over 846). Not kept.

**Running the tests and the configurations side by side.** ``make check`` used to run pytest
(198 s in the run of 1978c42) and then the three configurations one after another, while the
march at its slowest corner alone set the wall of the nunvex run. It now builds once and then
runs pytest and the three ``signoff run`` side by side (``make -j 4 --output-sync=target``), which
changes no simulation. The flow script clears the caller's make flags, so that the stock flow
inside the flow bench still runs its own rules one after another
(``doc/failures/flow_make_flags.rst``).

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
