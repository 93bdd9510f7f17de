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

Every figure below comes from `signoff run signoff/nunvex.toml` (the run inside `make check`)
on the schematic: no block is drawn yet, so the rows that the specification judges on the
extracted column are held to the schematic for now, with estimated wire loads.

| row | limit | tt | ss | ff | fs | sf | source |
|---|---|---|---|---|---|---|---|
| words correct in the 128-cycle march (function_tt, function) | at least 64 | 64 | 64 | 64 | 64 | 64 | macro bench, schematic |
| read access, clock edge to dout at 50% (read_access) | at most 4.5 ns | 3.13 | 3.49 | 2.99 | 3.25 | 3.25 | read bench, schematic |
| write, word line at 50% to cell crossing (write_time) | at most 1.2 ns | 0.070 | 0.101 | 0.053 | 0.095 | 0.068 | write bench, schematic |
| bitline split at sense enable, 15 cells opposite (bitline_split) | at least 100 mV | | 1544 at 125 C | | | | split bench, schematic |
| weak cell read in 20 mismatch samples (read_mismatch) | 1 in every sample | | 20 of 20 at 125 C | | | | split bench, schematic |
| read SNM, word line on (read_snm) | at least 140 mV | 418 | 420 | 374 | 450 | 304 | snm bench, schematic |
| write-failure probability (write_fail) | at most 1e-10 | | 1.6e-22 (rel. error 0.094, 1,600 samples) | | | | is_write, schematic |
| read-SNM failure probability (stretch) | at most 1e-10 | | | 2.2e-47 (rel. error 0.10, 1,600 samples) | | | is_snm, schematic |
| supply current, alternating read and write (supply_current) | at most 260 uA | 237.8 | | | | | power bench, schematic |

Read access is the worst of three reads (a 0, a 1 and the pair partner). The bitlines take
66.2 uA of the 237.8 uA supply current at tt (27.8%). The read access stretch goal of 3.5 ns is
met at every corner on the schematic, by 0.01 ns at ss. The model, the logic bench, the
OpenROAD flow and the layout are not built yet, and `signoff/pending` lists them.

signoff simulates the kit's standard cells (the sequencer, the bench drivers and the dout loads)
from the kit's own netlists, which have no junction areas. The same power deck run by plain
ngspice with the estimated junctions of `build/kitcells.spice` gives 249.4 uA at tt (schematic),
so the supply current above is about 12 uA low. `doc/failures/kit_cell_junctions_dropped.rst`
gives the details.

Wall time of each bench at each corner in seconds, from the last `.ci/run` on a clean clone
(8 cores, the corners side by side), which gave the figures of the table above:

| bench | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| macro | 1504 | 1667 | 1503 | 1610 | 1399 |
| read | 123 | 134 | 126 | 142 | 110 |
| write | 92 | 96 | 96 | 117 | 91 |
| power | 345 | | | | |
| split (21 runs at 125 C) | | 7 to 10 each | | | |
| snm | 1 or less at every corner | | | | |
| is_write (2 workers) | | 331 | | | |
| is_snm (2 workers) | | | 316 | | |

The whole of `.ci/run` took 1711 s, of which the spec checks of `signoff run` took 1668 s and
pytest 23 s.

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys (with read_slang), Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `make` puts
numpy, scipy, pytest and matplotlib into a virtual environment under `build/`, synthesises the
sequencer and writes its transistor netlist there.

| command | what it does |
|---|---|
| `make macro` | the main job: set-up, then the whole macro's 128-cycle march at tt (about 25 minutes on one core) |
| `make check` | set-up, the tests (pytest), `signoff run` on every configuration in `signoff/`, then the open items |
| `make yield` | the long estimator run, 20,000 samples a region, written to `doc/yield_results.rst` (not run yet) |

`.ci/run` installs what is missing and calls `make check`. The last line of a `signoff run` is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which holds every row that is not met yet and every part of the
specification that is not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the array and macro netlists typed by `scripts/gen_netlists.py` |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, the macro-level ones typed by `benches/gen_benches.py` |
| `yieldest/` | the importance-sampling estimator and the butterfly measurement |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the sequencer testbench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and the notes on design failures |
