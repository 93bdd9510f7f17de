# Nunvex

Nunvex is a 32-word by 8-bit synchronous SRAM macro for SKY130 at 1.8 V. It holds the
coefficient table of a buck controller's compensator, which reads one word every switching
cycle, so read data must be valid 4.5 ns after the clock edge at every corner. The array is 16
rows by 16 columns of 6T cells with 2:1 column multiplexing, and every access is timed by a
sequencer that puts precharge release, the word-line pulse and sense enable on edges of a
400 MHz phase clock locked to the 100 MHz system clock. The cell's write and read-stability
failure rates are estimated near 1e-10 by mean-shift importance sampling over its six
thresholds, not by extrapolation.

```
 addr[4:1] ──> 2 predecoders (2-to-4 NAND) ──> 16 word-line drivers (NOR, 2 inverters) ──┐
                                                                                         │ wl[15:0]
 clk ─────────┐                 pre_n ───> precharge and equaliser (3 PMOS) x16 ─────────┤
 phase_clk ───┤ sequencer,      wen0/1 ──> write driver pair (2 NMOS) x16                │
 rst_n, ce ───┤ input           sel0/1 ──> column mux half (TG) x16    <── array 16 x 16 ┘
 we, addr[0] ─┤ latches         sae ─────> sense amplifier x8 ──> output latch x8 ──> dout[7:0]
 din[7:0] ────┘ (SystemVerilog)
```

## Ports

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz clock, whose rising edge captures ce, we, addr and din |
| phase_clk | input | 400 MHz phase clock with a rising edge on every clk rising edge |
| rst_n | input | reset of the sequencer, active low, asserted at once and released on a clk rise |
| ce | input | an access takes place in this cycle |
| we | input | 1 writes din, 0 reads |
| addr[4:0] | input | word address, addr[0] picks the column of each pair and addr[4:1] the row |
| din[7:0] | input | write data |
| dout[7:0] | output | read data, valid 4.5 ns after clk and held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |

## Results

Every transistor figure below comes from the `signoff run` of each configuration inside `make
check`, in the CI run of commit 0420f46 on a clean clone. Every transistor bench simulates the
column and the sense amplifier as Magic extracts them (capacitance only, `doc/layout.rst`), the
decoder, word-line drivers and output latches as transistor schematics, and the sequencer as the
kit cells of its routed netlist with the router's wire capacitance (`doc/routed_sequencer.rst`).
Every kit cell, in the sequencer and in the benches' drivers and dout loads, is simulated as Magic
extracts it from the kit's layout, with its junctions and inner wiring. The figure in parentheses
is the same row with the kit's plain cell netlists, from the CI run of commit b6300ce on the same
machine just before.

| row | limit | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|
| words correct in the 128-cycle march (function_tt, function) | at least 64 | 64 (64) | 64 (64) | 64 (64) | 64 (64) | 64 (64) |
| read access, clock edge to dout at 50% (read_access) | at most 4.5 ns | 3.34 (3.27) | 3.84 (3.71) | 3.16 (3.11) | 3.55 (3.45) | 3.48 (3.40) |
| write, word line at 50% to cell crossing (write_time) | at most 1.2 ns | 0.107 (0.109) | 0.163 (0.162) | 0.089 (0.088) | 0.159 (0.156) | 0.114 (0.112) |
| sense enable falling to precharge starting, far column (sense_before_precharge, own row) | at least 0 ns | 0.196 (0.168) | 0.426 (0.350) | 0.086 (0.070) | 0.289 (0.243) | 0.225 (0.195) |
| bitline split at sense enable, 15 cells opposite (bitline_split) | at least 100 mV | | 1315 (1319) at 125 C | | | |
| weak cell read in 20 mismatch samples (read_mismatch) | 1 in every sample | | 20 of 20 (20 of 20) at 125 C | | | |
| read SNM, word line on (read_snm), bitcell schematic | at least 140 mV | 418 | 420 | 374 | 450 | 304 |
| write-failure probability (write_fail), bitcell schematic | at most 1e-10 | | 1.6e-22 (rel. error 0.13, 400 samples a region) | | | |
| read-SNM failure probability (stretch), bitcell schematic | at most 1e-10 | | | 2.4e-47 (rel. error 0.17, 300 samples a region) | | |
| supply current, alternating read and write (supply_current, and the own row supply_current_kit_layout) | at most 260 uA | 312.4, missed (249.9) | | | | |
| sense amplifier offset sigma, own row of `signoff/sense_amp.toml` | at most 20 mV | 8.5 (40 samples) | 9.4 (20 samples) | 9.8 (20 samples) | | |
| far cell's write time in the column alone, own row of `signoff/column.toml` | at most 1.2 ns | 0.247 | 0.364 | 0.219 | | |
| model read access against the transistors (model_agreement), model | at most 10% | 1.03 (1.03) | 0.16 (0.81) | 0.77 (0.68) | 1.31 (1.54) | 0.88 (0.98) |
| model bench outcomes, own rows: model words wrong, transistor reads right, far writes right, latch misreads (model_reads, transistor_reads, model_far_writes, model_latch_reads) | at most 0, at least 2, at least 2, at most 0 | 0, 2, 2, 0 | 0, 2, 2, 0 | 0, 2, 2, 0 | 0, 2, 2, 0 | 0, 2, 2, 0 |
| model's own split at sense enable, own row (model_split) | at least 40 mV | 1620 | 1458 | 1782 | 1458 | 1458 |
| model parameters at ss, own rows: t_wl, t_sae, t_sense, t_out, t_write (ns) | 2.45, 3.3, 0.35, 0.45, 0.9 | | 2.333, 3.234, 0.346, 0.301, 0.301 (2.242, 3.142, 0.344, 0.298, 0.277) | | | |
| failed checks of the logic bench (logic_bench) | 0 | 0 (no corner) | | | | |
| outputs unknown after reset in Icarus (logic_reset) | 0 | 0 (no corner) | | | | |
| worst setup slack of the routed sequencer, slow and fast Liberty, 5% derate (flow_setup_slack) | at least 0 ns | 0.000 at both, 0 failing endpoints, total negative slack 0 | | | | |
| worst hold slack, same (flow_hold_slack) | at least 0 ns | 0.144 (fast), 0 failing endpoints | | | | |
| violations after detailed routing (flow_route_violations) | 0 | 0 | | | | |

Read access is the worst of three reads of the far column (a 0 after writing 1, a 1 after writing
0, and the pair partner). The 4.5 ns row keeps at least 0.66 ns at every corner. The 3.5 ns
stretch goal is missed at ss (3.84 ns) and at fs (3.55 ns) on the extracted core. The extracted kit
cells add 50 to 130 ps to the read, and the drawn sense amplifier decides about 0.12 ns later
than its schematic (`doc/layout.rst`). A converged run (20 ps steps, reltol 1e-4) at
commit 1978c42, with the kit's plain netlists, put CI's setting 21 to 53 ps slow and the read at ss
at 3.686 ns (`doc/access_convergence.rst`); it was not rerun with the extracted kit cells. Sense
enable falls before precharge starts at every corner, by 0.086 ns at ff and more elsewhere,
because the precharge gate takes sae as an input.

The access sequencer (`rtl/sequencer.sv`) is the second one. Its word gate and sense gate are kit
clock gates whose enables are launched a whole phase_clk period ahead by an edge of the same
polarity, a write's word line is one window from one flip-flop, sense enable is set by the sense
gate and held by a set-reset loop until clk falls, and the row address and the access request come
from latches that are open while clk is low. clk has one buffer and no tree. The routed netlist
(52 cells, `flow/run.sh`, the `flow` bench) meets setup and hold at the slow and the fast Liberty
corner with the 5% derate, with no failing endpoint and no negative slack. The worst setup path
that is not a latch borrowing keeps 0.024 ns at the slow corner, the worst hold 0.144 ns at the fast
one, and routing leaves no violation (`doc/routed_sequencer.rst`). Every transistor bench
simulates that routed netlist with the router's wire capacitance. The logic bench
(`benches/logic.sh`, `signoff sim signoff/nunvex.toml logic --corner tt`) runs 504 cycles through
the model around the sequencer RTL: the 128-cycle march, directed and random accesses, back-to-back
writes of opposite data, reads right after writes and reset released in each of the eight slots
of a cycle. It checks every read, every output level and edge, the access dropped after reset and
that an idle cycle moves no line but ra. `doc/datasheet.rst` gives the input timing that the
sequencer is timed for (0.1 ns of skew between clk and phase_clk, and each input's setup and hold
against clk).

The supply current row is missed. Every bench simulates the kit cells of the sequencer, of the
bench drivers and of the dout loads as Magic extracts them from the kit's layout, with their
junctions and the wiring inside each cell, and with them the power bench at tt draws 312.4 uA
against the specification's 260 uA. The kit's plain netlists, which the benches used before, gave
249.9 uA. The sequencer's cells draw 192 uA of the total, 55 uA of it in the five cells on the
400 MHz phase clock, and the bitline restore is 67 uA (`doc/power_breakdown.rst`). Three
attempts, measured on copies of the power deck and not built, came to 306.7, 293.4 and 275.1 uA,
the last with a divided word line and a write of one slot, which change the access scheme
(`doc/failures/supply_kit_layout.rst`). The row, and the project's own row
supply_current_kit_layout on the same figure, stand in `signoff/pending`.

All three planted faults of `signoff/nunvex.toml` are caught: swapped_cell_widths by read_snm,
early_sense_enable by the logic bench, and wordline_pullup_minimum by model_word_line, where the
model bench measures the slower word line at 2.968 ns against the 2.45 ns row at ss. Under that
fault the bench's cut-down transistor read gets one read of two right (the far word line peaks at
1.28 V), and the bench prints that as transistor_reads_ok, a figure with a row of its own, rather
than stopping (`doc/failures/model_bench_misread_exit.rst`).

The cell's crossings of the supply and temperature ranges, and the read, write and split benches
at the same crossings on the extracted core, meet every row with the routed second sequencer
(commit 1978c42, `doc/crossings.rst`). Those runs simulated the kit's plain cell netlists and were
not rerun with the extracted kit cells. The slowest crossing read is 3.635 ns at ss, 1.62 V and
125 C, and the stretch goal is also missed at sf, 1.62 V and -40 C (3.588 ns). `make plots` was
rerun at the same commit: the read at ss (`doc/read_ss.png`) is redrawn, and the butterflies came
out identical. The yield plot is drawn from the long yield run's samples of the cell alone, which
no sequencer touches, so it stays. The long yield run (`make
yield`, 3,000 samples a region) gives a write-failure probability of 1.7e-22 at ss and a
read-SNM failure probability of 2.7e-47 at ff, with relative errors of 0.046 and 0.056
(`doc/yield_results.rst`).

The real-number model (`model/`) takes its parameters from block simulations at each corner
inside the `model` bench (`signoff sim signoff/nunvex.toml model --corner C`) and agrees with a
transistor read within 1.31% at every corner (CI of 0420f46). That transistor read is cut down to one bit:
the sequencer, both predecoders, the far row's word-line drivers, the two extracted columns of bit
7, the extracted sense amplifier and one output latch, with the other columns and amplifiers on
the far word line and sense enable as their measured loads (`model/README.md`). The bench also
prints the outcome of each of its reads, writes and latch decisions as a count, held by rows of
the project's own at every corner. `make model-range` (`doc/model_range.rst`, the model bench at
27 points of process, supply and temperature with the routed second sequencer, at commit
484d87e, with the kit cells of `build/kitcells.spice` and not rerun since) finds the slowest
point at ss, 1.62 V and -40 C with 3.780 ns from the model against 3.811 ns on transistors, and
the model within 1.46% of the transistors at every point.
`doc/datasheet.rst` gathers every figure.

The macro-level decks name the column's inner nets as signoff names them in the extraction
(`xr0_q` for `xr0.q`), so `signoff sim ... --schematic` no longer runs them.

CI runs on 8 cores. On this machine (8 cores, AMD EPYC, 23 GB), a
clean-clone CI run of commit 0420f46 took 1,949 s of wall time and its processes used 13,420 CPU
seconds, against 2,020 s and 13,145 CPU s for commit b6300ce run just before it (96% and 102%; nothing
else ran but a low-priority simulation that took 78 CPU s during the first), so
the extracted kit cells cost about 2% of CI's CPU. signoff's own `.spiceinit` already sets
ngbehavior=hsa, which keeps subcircuit expansion at about 25 s a deck, so what the march pays is
device evaluation. Device bypass in the march and the write deck, and `make check` running the
tests and the three configurations side by side, keep CI near 33 minutes here. The power, split
and read decks keep every evaluation, because bypass moved their figures by more than we allow
(`doc/failures/bypass_leakage.rst`). `doc/cpu_ledger.rst` keeps the ledger with every lever
measured side by side. pytest took 223 s beside the sign-off runs.

| bench (wall time of one single-threaded run, s; in parentheses the run of b6300ce) | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| macro | 1586 (1606) | 1577 (1725) | 1618 (1569) | 1694 (1816) | 1701 (1496) |
| read | 264 (412) | 318 (450) | 251 (343) | 277 (320) | 247 (220) |
| write | 187 (218) | 293 (227) | 270 (303) | 309 (295) | 236 (178) |
| power | 646 (542) | | | | |
| split (21 runs at ss, 125 C) | | 15 to 26 each, 417 in all (337) | | | |
| is_write (2 workers) | | 308 (250) | | | |
| is_snm (2 workers) | | | 247 (189) | | |
| model | 83 (63) | 75 (60) | 72 (59) | 77 (63) | 75 (51) |

A run folder's wall time moves with how many runs share the cores at that moment: is_write and
is_snm simulate the bitcell alone, which this change does not touch, and still took 23 to 31%
longer. CI's CPU total is the figure to compare.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. `make` puts numpy, scipy, pytest and matplotlib into a virtual environment under
`build/`, takes the sequencer through the OpenROAD flow (`flow/run.sh`, when the RTL or `flow/`
has changed), writes the transistor netlist of the routed result with its wire capacitance there
(`build/sequencer.spice`) and draws the column and the sense amplifier into `build/gds/`.

| command | what it does |
|---|---|
| `make macro` | the main job: set-up, then the whole macro's 128-cycle march at tt (about 25 minutes on one core) |
| `make check` | set-up, then the tests (pytest) and `signoff run` on every configuration in `signoff/` side by side, then the open items |
| `make model-range` | the model bench at 27 points of process, supply and temperature, written to `doc/model_range.rst` and `doc/model_range.csv` (about 46 CPU minutes) |
| `make flow` | the sequencer through OpenROAD-flow-scripts in `build/flow`, with its slack and violations |
| `make power-breakdown` | the power bench at tt with a 0 V source in each block's supply feed, with the kit cells extracted as signoff runs them and with the kit's plain cell netlists, written to `doc/power_breakdown.rst` (about 30 CPU minutes; not in CI) |
| `make plots` | the datasheet's plots in `doc/`, from a snm run at five corners, one read at ss and the yield run's sample files |
| `make yield` | the long estimator run, 3,000 samples a region at ss (write) and ff (read SNM), with a 3,000-point sphere check a region and 2,000 plain Monte Carlo cells at ff, written to `doc/yield_results.rst` (80.5 minutes on 2 workers) |

`.ci/run` installs what is missing, calls `make check` and prints the wall time and the CPU
time of all the processes it ran. The last line of a `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds every row that is not met yet and every part of the
specification that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the array and macro netlists typed by `scripts/gen_netlists.py` |
| `layout/` | the Magic scripts that draw the column and the sense amplifier |
| `rtl/` | the sequencer |
| `model/` | the real-number model of the macro and its testbench |
| `flow/` | the OpenROAD flow of the sequencer, its constraints and its timing script |
| `benches/` | ngspice decks, the macro-level ones typed by `benches/gen_benches.py`, the model bench and the logic testbench |
| `yieldest/` | the importance-sampling estimator and the butterfly measurement |
| `signoff/` | the sign-off configurations (the macro, and the drawn column and sense amplifier), the locked limits and the pending list |
| `scripts/` | the routed sequencer's netlist writer, the other netlist writers, the layout pictures, the bitline share and the block breakdown of the power bench |
| `tests/` | pytest tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the drawn core, the routed sequencer, the design review table, the CPU ledger, the numerical error of read access, the crossings, the yield record and the notes on design failures |
