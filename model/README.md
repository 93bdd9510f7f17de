# Real-number model of the Nunvex read and write

`nunvex_model.sv` is the macro's timing view for logic simulation. It wraps the real access
sequencer (`rtl/sequencer.sv`, or the routed `build/routed/sequencer.v`) and replaces the decoder,
array, bitlines, sense amplifiers and output latches by a few equations whose parameters are
characterised from transistor simulations at each corner. The model has the macro's ports and
reads its parameters from a text file given as `+params=PATH`.

## Operation

The word line reaches 50% at the far end of the row `t_wl_ns` after the clk rise, and sense enable
reaches the amplifiers `t_sae_ns` after the clk rise. Both start at phase_clk edges that the
sequencer passes through its kit clock gates. In a read the word gate passes the phase_clk fall at
1.25 ns and shuts at the rise at 2.5 ns, and the sense gate passes that same rise, after which a
set-reset loop holds sense enable until clk falls at 5.0 ns. A write's word line is the access
window from 1.25 ns to 3.75 ns. Precharge is released on the clk rise and returns on the clk fall,
but only once sense enable has fallen. The model applies `t_wl_ns - 1.25` after every edge of the
sequencer's word-line enable, opening and closing, and `t_sae_ns - 2.5` after every edge of its
sense enable, so a sequencer that opens a gate in the wrong slot moves the model's word line or
sense enable with it. Note that the far word line of a read is still open when sense enable
arrives (it closes `t_wl_ns - 1.25` after 2.5 ns), so the split below grows over the whole window
from `t_wl_ns` to `t_sae_ns`. The bitline split at sense enable is

    split = (i_read (t_sae - t_wl) - n i_leak (t_sae - t_release)) / c_bl

where n is the number of cells in the read column that hold the opposite value and t_release is
the precharge release. The split is clipped at vdd. The latch then decides in

    t_decide = t_sense + tau_sense ln(split_ref / split)

and dout follows `t_out_ns` later. The fit runs from `split_low_mv` (20 mV) to `split_ref_mv`, and
the model does not extrapolate below it. A write lands in every cell of the open row and selected half
once the word line and the write driver have both been on for `t_write_ns`, and a shorter pulse
leaves the cells as they were.

A read drives the affected dout bits to x when its split is below `v_resolve_mv` or below
`split_low_mv`, when no word
line is open or the open rows disagree, when sense enable ends before the latch has decided, or when
a read cycle passes without sense enable. The model prints a line starting `nunvex_model:` for each
of these, and for a write pulse too short to cross. dout is x from power-up until the first read,
because the output latch has no reset.

## Parameters

| name | meaning | characterised by (benches/model_bench.py) | plan's budget at ss |
|---|---|---|---|
| vdd_v | supply | the corner | 1.62 |
| t_wl_ns | clk rise to the far word line at 50% | sequencer, predecoders and the far row's drivers, 16 columns' word-line load | 2.45 |
| t_sae_ns | clk rise to sense enable at 50% | same run, 8 amplifiers and output latches as load, 16 fF of line | 3.30 |
| i_read_ua | cell read current while the bitline falls 0.3 V from vdd | extracted bit pair with the word line on and off | 15 or more |
| i_leak_ua | leak of one unaccessed cell onto the bitline it does not pull | extracted column, both bitlines held, every cell at 1 | 0.067 or less |
| c_bl_ff | bitline with its mux half, data line and amplifier input | extracted bit pair, bitline ramped with the word line off | 25 |
| t_sense_ns | sense enable at 50% to the latch output at 50%, at split_ref_mv | extracted amplifier and output latch, data lines behind c_bl | 0.35 |
| split_ref_mv | the model's own split at this corner, at most 0.9 vdd | computed from the rows above | 510 |
| tau_sense_ns | growth of the decision time with ln(split_ref / split) | same, at split_low_mv | (flat) |
| split_low_mv | smallest split of the decision fit, below which the model reads x | set by the bench, 20 mV | 128 |
| v_resolve_mv | smallest split read correctly both ways within the 2.5 ns slot | same, bisection in 1.25 mV steps | 128 |
| t_out_ns | latch output at 50% to dout at 50% into a flip-flop and 13 fF | same | 0.45 |
| t_write_ns | far word line at 50% to the far cell's crossing, worse data | extracted column, real driver and write-enable gate | 0.9 |

`tests/cases/model_budget.params` holds the budget values, which give a read access of exactly
4.10 ns and a split of 378 mV. The logic bench runs the model on that file.

## Signals for testbenches

| signal | type | meaning |
|---|---|---|
| word_line[15:0] | logic | far end of each word line, 1 = open |
| precharge_on | logic | 1 while the bitlines are precharged |
| sense_enable | logic | sense enable at the far amplifier |
| write_on[1:0] | logic | write drivers of column half 0 and 1 on |
| split_mv | real | smallest bitline split of the last read, at sense enable |

## Model bench

The `model` bench of `signoff/nunvex.toml` characterises the parameters at its corner, writes them
to `model.params` in its run folder, runs `model_tb.sv` in Icarus and runs a transistor read beside
it. Both read the far cell of bit 7 (address 31, holding 1 with the 15 other cells of its column
at 0) and then its pair partner (address 30, holding 0 with its column at 1), so dout rises and
then falls, and each access is the later of the two. The bench prints every parameter,
`access_ns` (model), `transistor_access_ns` and `access_error_pct`, which the specification's
model_agreement row holds to 10%.

Every read and write that the bench makes is judged by its level, and a wrong one is a figure, not
a stopped bench. The model and the transistor read are judged as the march judges the macro, by
dout 9.5 ns after each clk rise. The table gives these outcome figures and the project's own rows
that hold them at every corner.

| figure | what it counts | row | limit |
|---|---|---|---|
| model_failures | words that model_tb read wrong, of 3 | model_reads | 0 |
| transistor_reads_ok | reads of the transistor read with dout7 at the right level, of 2 | transistor_reads | 2 |
| far_writes_ok | writes of the far cell (1, then 0) found at the written level after the pulse, of 2 | model_far_writes | 2 |
| latch_misreads | latch reads of the characterisation that came out wrong at the working split, at 20 mV and at 40 mV, the top of the offset search | model_latch_reads | 0 |
| split_ref_mv | the working split, which must leave room for the decision fit down to 20 mV | model_split | at least 40 mV |

A block that misreads or fails to write leaves out the parameters that it would have given (a
latch misread leaves out t_sense_ns, tau_sense_ns and t_out_ns, for example), and the model is run
only on a complete set. The decks measure an edge only where it took place, so a read that failed
leaves no failed measure in the log, and the access figures are printed only where both reads of
their run came out right. The bench exits non-zero only when a tool fails: ngspice or Icarus exits
non-zero, a log holds an error line (a singular matrix or a timestep too small, for example), the
model run ends without `$finish`, a file is missing or a figure cannot be read.
`tests/test_model_bench.py` drives the bench's reporting on the logs in `tests/cases/model_bench/`.

The transistor read is cut down to one bit: the sequencer (`build/sequencer.spice`, whose kit
cells signoff supplies as it extracts them from the kit's layout), both predecoders, the seven word-line drivers
on the far row's predecode lines, columns 14 and 15 and the sense amplifier as Magic extracts
them, the output latch and the dout load. The far word line keeps its real load, because the
other 14 columns hang on it as their measured word-line capacitance, and sense enable carries the
other 7 amplifiers in the same way. Lines off the read path (precharge, selects, write enables and
write data) carry the sequencer bench's estimated loads.

| corner | t_wl (ns) | t_sae (ns) | t_sense (ns) | t_out (ns) | t_write (ns) | model access (ns) | transistor access (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.901 | 2.888 | 0.194 | 0.199 | 0.169 | 3.278 | 3.312 | 1.03 |
| ss | 2.242 | 3.142 | 0.344 | 0.298 | 0.277 | 3.780 | 3.811 | 0.81 |
| ff | 1.791 | 2.833 | 0.138 | 0.158 | 0.155 | 3.128 | 3.149 | 0.68 |
| fs | 2.022 | 2.953 | 0.266 | 0.241 | 0.233 | 3.457 | 3.511 | 1.54 |
| sf | 2.029 | 2.972 | 0.215 | 0.240 | 0.187 | 3.424 | 3.458 | 0.98 |

Each row is one run of `signoff sim signoff/nunvex.toml model --corner tt,ss,ff,fs,sf -j 2` at
commit 64472c1 (extracted column and sense amplifier, schematic decoder and output latch, the
routed sequencer with its wires). Every outcome figure was met at every corner. The figures equal
those of the model bench in the CI run of commit b83eec8 to the digits shown, because the bench
measures in the same way and only its reporting changed. The transistor read now runs 5 ns longer,
to judge the second read's level, and each run took 93 to 111 CPU seconds on a shared machine
against 66 to 81 in CI. The project's own rows hold t_wl, t_sae, t_sense, t_out and t_write to the
budgets above at ss, where t_sense has 6 ps to spare. The transistor read's access was 38 to 104 ps
above the read bench's, which reads the whole macro. At that commit the read bench simulated the
kit's plain cell netlists and this bench `build/kitcells.spice` with estimated junctions; since
commit b1e4e8c both take the kit cells that signoff extracts from the kit's layout. The bench
lists those cells in its `cell` entry of `signoff/nunvex.toml`, so that signoff's netlist holds
them.

## Limits

The split grows linearly from the word line's 50% point, and the cell current is the one with the
word line fully on. Both hold while the word line rises fast and reaches vdd before sense enable.
Under the planted fault `tests/faults/wordline_pullup_minimum.patch` (a minimum-width word-line
pull-up) they do not. At ss the word line reaches 50% at 2.968 ns, 0.73 ns later than without the
fault and only 0.17 ns before sense enable (3.134 ns). In the transistor read it peaks at 1.28 V,
because the word gate shuts at 2.5 ns before the weak pull-up has finished, and the split at sense
enable is 20 mV. dout7 stays low through the far cell's read, so only the partner's 0 is right. The
model computes a split of 417 mV from the same t_wl and reads all three words right with an access
of 3.780 ns. The bench prints t_wl_ns 2.968 against the 2.45 ns of model_word_line and
transistor_reads_ok 1 against the 2 of transistor_reads, and model_agreement gets no value, because
the transistor read has no access. Every other parameter stays within its row (t_sense_ns 0.348 ns,
t_write_ns 0.688 ns). Note that the model's split must not be read as a margin for a slow word line.
These figures come from `signoff sim signoff/nunvex.toml model --corner ss` on a copy of commit
64472c1 with the patch applied (extracted column and sense amplifier, schematic decoder and
word-line driver).

`v_resolve_mv` is the extracted latch's systematic offset only. The offset from mismatch is
judged in `signoff/sense_amp.toml`. The word line, sense enable and both reads run at the read
bench's 100 ps step, so they carry its numerical error (`doc/access_convergence.rst`), the same in
the model's parameters as in the transistor read. The leak is the difference of two bitline currents of about a
microamp, so at a cold corner, where a cell leaks a few fA, it can print a fraction of a pA below
zero (-7.3e-7 uA at sf, -40 C, outside the model range). The bench takes such a value as zero, and
fails on anything below -1e-5 uA (10 pA), which no off cell can give. Half-selected cells are taken
as undisturbed.
