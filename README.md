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
 we, addr[0] ─┤ registers       sae ─────> sense amplifier x8 ──> output latch x8 ──> dout[7:0]
 din[7:0] ────┘ (SystemVerilog)
```

## Ports

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz clock, whose rising edge captures ce, we, addr and din |
| phase_clk | input | 400 MHz phase clock with a rising edge on every clk rising edge |
| rst_n | input | asynchronous reset of the sequencer, active low |
| ce | input | an access takes place in this cycle |
| we | input | 1 writes din, 0 reads |
| addr[4:0] | input | word address, addr[0] picks the column of each pair and addr[4:1] the row |
| din[7:0] | input | write data |
| dout[7:0] | output | read data, valid 4.5 ns after clk and held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |

## Results

Every transistor figure below comes from the `signoff run` of each configuration inside `make
check`, in the CI run of commit 33a0457 on a clean clone (the same figures as that of a38fd44).
The cells and decks are unchanged since, but every transistor bench now simulates the routed
sequencer with its wire capacitance in place of the synthesised one, and its runs so far are in
`doc/routed_sequencer.rst`, not yet in this table. The model, logic and flow
rows come from the runs named in the text after the table, which CI repeats. The column and the sense amplifier are drawn
(`doc/layout.rst`) and every bench simulates them as Magic extracts them (capacitance only),
with the decoder, word-line drivers, output latches and sequencer as transistor schematics. The
figure in parentheses is the schematic with estimated wire loads, from the CI run of commit
fb42137, the last one before the core was drawn. The schematic can no longer be rerun that way,
because the drawn blocks have lost their wire-load capacitors.

| row | limit | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|
| words correct in the 128-cycle march (function_tt, function) | at least 64 | 64 (64) | 64 (64) | 64 (64) | 64 (64) | 64 (64) |
| read access, clock edge to dout at 50% (read_access) | at most 4.5 ns | 3.24 (3.13) | 3.68 (3.49), converged 3.60 | 3.07 (2.99) | 3.43 (3.25) | 3.38 (3.25) |
| write, word line at 50% to cell crossing (write_time) | at most 1.2 ns | 0.127 (0.070) | 0.199 (0.101) | 0.108 (0.053) | 0.178 (0.095) | 0.135 (0.068) |
| bitline split at sense enable, 15 cells opposite (bitline_split) | at least 100 mV | | 1311 (1544) at 125 C | | | |
| weak cell read in 20 mismatch samples (read_mismatch) | 1 in every sample | | 20 of 20 (20 of 20) at 125 C | | | |
| read SNM, word line on (read_snm), bitcell schematic | at least 140 mV | 418 | 420 | 374 | 450 | 304 |
| write-failure probability (write_fail), bitcell schematic | at most 1e-10 | | 1.6e-22 (rel. error 0.13, 400 samples a region) | | | |
| read-SNM failure probability (stretch), bitcell schematic | at most 1e-10 | | | 2.4e-47 (rel. error 0.17, 300 samples a region) | | |
| supply current, alternating read and write (supply_current) | at most 260 uA | 256.3 (237.8) | | | | |
| sense amplifier offset sigma, own row of `signoff/sense_amp.toml` | at most 20 mV | 8.5 (40 samples) | 9.4 (20 samples) | 9.8 (20 samples) | | |
| far cell's write time in the column alone, own row of `signoff/column.toml` | at most 1.2 ns | 0.247 | 0.364 | 0.219 | | |
| model read access against the transistors (model_agreement), model | at most 10% | 0.47 | 0.15 | 0.35 | 1.00 | 0.76 |
| model read access, model (transistor read of the far bit) | | 3.241 (3.256) | 3.701 (3.706) | 3.091 (3.102) | 3.425 (3.460) | 3.387 (3.413) |
| model parameters at ss, own rows: t_wl, t_sae, t_sense, t_out, t_write (ns) | 2.45, 3.3, 0.35, 0.45, 0.9 | | 2.046, 3.063, 0.344, 0.298, 0.277 | | | |
| failed checks of the logic bench (logic_bench) | 0 | 0 (no corner) | | | | |
| outputs unknown after reset in Icarus (logic_reset) | 0 | 0 (no corner) | | | | |
| worst setup slack of the routed sequencer, slow and fast Liberty, 5% derate (flow_setup_slack) | at least 0 ns | -0.749 (slow), **missed** | | | | |
| worst hold slack, same (flow_hold_slack) | at least 0 ns | -0.014 (fast), **missed** | | | | |
| violations after detailed routing (flow_route_violations) | 0 | 0 | | | | |

Read access is the worst of three reads of the far column (a 0 after writing 1, a 1 after writing
0, and the pair partner). CI's setting is slow by 24 to 81 ps against a converged run, 73 ps at ss,
where the converged access is 3.604 ns (`doc/access_convergence.rst`). The 4.5 ns row keeps at
least 0.82 ns at every corner. The 3.5 ns stretch goal, met on the schematic, is missed at ss on
the extracted core by 0.18 ns (0.10 ns converged), because the drawn sense amplifier decides about
0.12 ns later than its schematic (`doc/layout.rst`). The bitline split clears 6.4 times the worst
offset sigma (63 mV at 9.8 mV) twenty times over.

The supply current row is met in signoff, with the bitlines taking 70.2 uA of it (27.4%, from
`scripts/bitline_share.py` on the power run). signoff simulates the kit's standard cells (the
sequencer, the bench drivers and the dout loads) from the kit's own netlists, which have no
junction areas. The same power deck run by plain ngspice with the estimated junctions of
`build/kitcells.spice` gives 266.7 uA on the extracted core, so the macro as drawn misses the
260 uA row by 6.7 uA, and `signoff/pending` says so. `doc/failures/supply_current_extracted.rst`
has the three attempts made and the change of access scheme that is left.

The cell's crossings of the supply and temperature ranges, and the read, write and split benches
at the same crossings on the extracted core, meet every row (`doc/crossings.rst`). The long yield
run (`make yield`, 3,000 samples a region) gives a write-failure probability of 1.7e-22 at ss and
a read-SNM failure probability of 2.7e-47 at ff, with relative errors of 0.046 and 0.056
(`doc/yield_results.rst`).

The real-number model (`model/`) takes its parameters from block simulations at each corner
inside the `model` bench (`signoff sim signoff/nunvex.toml model --corner C`) and agrees with a
transistor read within 1% at every corner. That transistor read is cut down to one bit: the
sequencer, both predecoders, the far row's word-line drivers, the two extracted columns of bit 7,
the extracted sense amplifier and one output latch. The other 14 columns hang on the far word
line as their measured word-line capacitance and the other 7 amplifiers on sense enable in the
same way, so the far word line and sense enable carry their real loads. It reads 16 to 33 ps
slower than the read bench, because it simulates the kit cells with junction areas
(`model/README.md`). The split of I_read over C_bl exceeds vdd before sense enable at every
corner, so access is set by the phase-clock edge to sense enable. `make model-range` runs the
model bench over 1.62 to 1.98 V and -40 to 125 C at tt, ss and ff (`doc/model_range.rst`), and
`doc/datasheet.rst` gathers every figure.

The logic bench (`benches/logic.sh`, `signoff sim signoff/nunvex.toml logic --corner tt`) runs 504
cycles through the model around the sequencer RTL: the 128-cycle march, directed and random
accesses, and reset released in each of the eight slots of a cycle. It checks every read, every
output level, the slot order, the access dropped after reset and that an idle cycle moves no line
but ra. The routed
sequencer (`flow/run.sh`, the `flow` bench) routes with no violation but misses setup at the slow
Liberty corner by 0.749 ns and hold at the fast one by 0.014 ns. Three recorded attempts
(`doc/failures/slot_flop_setup.rst`) met both, but only with parts that took the power bench to
261.9 uA and more, over the 260 uA row, so the RTL is unchanged and both rows stay in
`signoff/pending`. With the routed netlist and its wires, which every bench now simulates, the
macro reads in time but the power bench draws 293.8 uA at tt, over its 260 uA row
(`doc/routed_sequencer.rst`), and `doc/power_breakdown.rst` splits that current among the blocks.

The macro-level decks name the column's inner nets as signoff names them in the extraction
(`xr0_q` for `xr0.q`), so `signoff sim ... --schematic` no longer runs them.

CI on a clean clone of commit 5f3c956, the first with the model, logic and flow benches, took
2093 s of wall time on 8 cores, and its processes used 11,374 CPU seconds, inside the 12,000 s
that a 2-core machine can spend in 120 minutes (the CI run of 33a0457 before them used 10,757 s).
The table gives the wall time of each run of the bench figures' CI run (33a0457), with the new
benches from the run of 5f3c956. Up to eight benches run side by side, so the rows add up to more
than the CPU total. `doc/cpu_ledger.rst` keeps the ledger. The pytest run took 51 s.

| bench (wall time of one single-threaded run, s) | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| macro | 1474 | 1838 | 1453 | 1660 | 1425 |
| read | 150 | 159 | 153 | 159 | 147 |
| write | 143 | 149 | 135 | 155 | 194 |
| power | 446 | | | | |
| split (21 runs at ss, 125 C) | | 10 to 13 each, 245 in all | | | |
| snm | 1 or less at every corner | | | | |
| is_write (2 workers) | | 192 | | | |
| is_snm (2 workers) | | | 146 | | |
| sense amplifier offset (40 samples at tt, 20 at ss and ff, 3 each) | 231 in all | | | | |
| model (its own CPU count, s) | 39.8 | 43.4 | 44.4 | 43.9 | 46.3 |
| logic bench | 1 | | | | |
| OpenROAD flow of the sequencer (2 cores, 73 CPU s) | 60 | | | | |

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
| `make check` | set-up, the tests (pytest), `signoff run` on every configuration in `signoff/`, then the open items |
| `make model-range` | the model bench at 27 points of process, supply and temperature, written to `doc/model_range.rst` and `doc/model_range.csv` (about 22 CPU minutes) |
| `make flow` | the sequencer through OpenROAD-flow-scripts in `build/flow`, with its slack and violations |
| `make power-breakdown` | the power bench at tt with a 0 V source in each block's supply feed, as signoff runs it and with the kit cells' junctions, written to `doc/power_breakdown.rst` (about 35 CPU minutes; not in CI) |
| `make plots` | the datasheet's plots in `doc/`, from a snm run at five corners, one read at ss and the yield run's sample files |
| `make yield` | the long estimator run, 3,000 samples a region at ss (write) and ff (read SNM), with a 3,000-point sphere check a region and 2,000 plain Monte Carlo cells at ff, written to `doc/yield_results.rst` (80.5 minutes on 2 workers) |

`.ci/run` installs what is missing, calls `make check` and prints the wall time and the CPU
time of all the processes it ran. The last line of a `signoff run` is its verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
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
