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

Every figure below comes from `signoff run signoff/nunvex.toml`, the run inside `make check`,
in the CI run of commit CI_COMMIT on a clean clone. The column and the sense amplifier are drawn
(`doc/layout.rst`) and every bench simulates them as Magic extracts them (capacitance only),
with the decoder, word-line drivers, output latches and sequencer as transistor schematics. The
figure in parentheses is the schematic with estimated wire loads, from the CI run of commit
fb42137, the last one before the core was drawn. The schematic can no longer be rerun that way,
because the drawn blocks have lost their wire-load capacitors.

RESULTS_TABLE

RESULTS_NOTES

## Use

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK under
`$PDK_ROOT`. `make` puts numpy, scipy, pytest and matplotlib into a virtual environment under
`build/`, synthesises the sequencer, writes its transistor netlist there and draws the column
and the sense amplifier into `build/gds/`.

| command | what it does |
|---|---|
| `make macro` | the main job: set-up, then the whole macro's 128-cycle march at tt (about 25 minutes on one core) |
| `make check` | set-up, the tests (pytest), `signoff run` on every configuration in `signoff/`, then the open items |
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
| `benches/` | ngspice decks, the macro-level ones typed by `benches/gen_benches.py` |
| `yieldest/` | the importance-sampling estimator and the butterfly measurement |
| `signoff/` | the sign-off configurations (the macro, and the drawn column and sense amplifier), the locked limits and the pending list |
| `scripts/` | synthesis, netlist writers, the layout pictures and the bitline share of the power bench |
| `tests/` | pytest tests, the sequencer testbench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the drawn core, the design review table, the CPU ledger, the numerical error of read access, the crossings, the yield record and the notes on design failures |
