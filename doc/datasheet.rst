Nunvex datasheet
================

Nunvex is a synchronous 32-word by 8-bit SRAM macro for SKY130 at 1.8 V. Its circuits use the
kit's nfet_01v8 and pfet_01v8, and its sequencer the kit's standard cells. It holds the coefficient table of the digital loop controller in a
multiphase buck converter, whose compensator reads one word every switching cycle, so read data
must be valid 4.5 ns after the clock edge over 1.62 to 1.98 V and -40 to 125 C. The array is 16
rows by 16 columns of 6T cells with 2:1 column multiplexing. A sequencer places precharge
release, the word-line pulse and sense enable on the edges of a 400 MHz phase clock that is
locked to the 100 MHz system clock. The cell's write and read-stability failure rates are
estimated near 1e-10 by mean-shift importance sampling over its six thresholds.

.. code-block:: text

   addr[4:1] ──> 2 predecoders (2-to-4 NAND) ──> 16 word-line drivers (NOR, 2 inverters) ──┐
                                                                                           │ wl[15:0]
   clk ─────────┐                 pre_n ───> precharge and equaliser (3 PMOS) x16 ─────────┤
   phase_clk ───┤ sequencer,      wen0/1 ──> write driver pair (2 NMOS) x16                │
   rst_n, ce ───┤ input           sel0/1 ──> column mux half (TG) x16    <── array 16 x 16 ┘
   we, addr[0] ─┤ latches         sae ─────> sense amplifier x8 ──> output latch x8 ──> dout[7:0]
   din[7:0] ────┘ (SystemVerilog)

The two columns of a bit sit side by side and share one sense amplifier and one output latch
through their mux halves. The word-line drivers are on the left, so column 15 is the far end
of every word line. One precharge line serves all 16 columns and is released in every access.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - 100 MHz clock, whose rising edge captures ce, we, addr and din
   * - phase_clk
     - input
     - 400 MHz phase clock with a rising edge on every clk rising edge
   * - rst_n
     - input
     - reset of the sequencer, active low, asserted asynchronously and released on a clk rise
   * - ce
     - input
     - an access takes place in this cycle
   * - we
     - input
     - 1 writes din, 0 reads
   * - addr[4:0]
     - input
     - word address (addr[0] selects the column of each pair, addr[4:1] the row)
   * - din[7:0]
     - input
     - write data
   * - dout[7:0]
     - output
     - read data, valid by 4.5 ns after clk and held until the next read
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 125 C

Input timing
------------

Every input is taken against the clk rising edge at the macro's pins. The sequencer is timed for
up to 0.1 ns of skew between clk and phase_clk at the pins, either way, on top of 0.05 ns of
jitter.

.. list-table::
   :header-rows: 1

   * - input
     - valid from (ns after a clk rise)
     - held until (ns after the next clk rise)
   * - ce, we, addr[4:1], rst_n
     - 5.0
     - 0.5
   * - din[7:0], addr[0]
     - 5.0
     - 1.5

The inputs are sampled half a cycle early. ce, we and addr[4:1] pass latches that are open while
clk is low, and the access window is opened at the phase_clk fall 1.25 ns before the clk rise, so
an input must be settled 5.0 ns before the clk rise that takes it, not only at that edge. din and
addr[0] go to registers clocked through the write gate about 1 ns behind clk at the slow corner,
which is why they must be held longer. In an idle cycle ra follows addr[4:1] while clk is low, so
an address held still keeps every line of the macro still.

rst_n low resets the sequencer at once: no word line opens and no write driver turns on, a sense
enable already fired ends at the clk fall, and precharge returns at the clk fall. The release is
taken on the first clk rise after rst_n rises. An access requested on that rise is dropped whole
(no line moves for it and dout holds), and the first access is the one requested on the next rise.
rst_n must rise 5.0 ns before a clk rise for that rise to count, like the other inputs.

Runs behind the figures
-----------------------

Every figure below names one of these runs. "Extracted core" means the column and the sense
amplifier as Magic extracts them (capacitance only), with the decoder, word-line drivers,
output latches as transistor schematics, and the sequencer as the kit's standard cells of its
routed netlist with the router's wire capacitance. Runs from commit b1e4e8c on simulate every
kit cell (sequencer, bench drivers, dout loads) as Magic extracts it from the kit's layout, with
its junctions and inner wiring; the runs before it used the kit's plain cell netlists, which carry
neither. signoff's own table calls these rows "met on the schematic",
because part of each netlist stays schematic, but the column and the sense amplifier in every
run's ``cells.spice`` are the extracted netlists.

.. list-table::
   :header-rows: 1

   * - run
     - what it is
   * - CI
     - the CI run of commit b83eec8 on a clean clone (``make check``, which calls ``signoff run``
       on ``signoff/nunvex.toml``, ``signoff/column.toml`` and ``signoff/sense_amp.toml``)
   * - supply
     - the power bench in the CI runs of commits 0420f46 (kit cells extracted) and b6300ce (the
       kit's plain cell netlists) on one machine, one after the other
   * - power breakdown
     - ``scripts/power_breakdown.py`` on the power run of the CI run of 0420f46
       (``doc/power_breakdown.rst``)
   * - crossings
     - ``signoff sim signoff/nunvex.toml BENCH --corner CORNER --at AT``, once at each crossing of
       the supply and temperature ranges, at commit 1978c42 (``doc/crossings.rst``)
   * - converged
     - the read deck that ``signoff sim signoff/nunvex.toml read --corner C`` wrote, by plain ngspice
       with a 20 ps step and reltol 1e-4, at commit 1978c42 (``doc/access_convergence.rst``)
   * - yield
     - ``make yield`` (``python3 -m yieldest.long``, 3,000 samples a region), recorded in
       ``doc/yield_results.rst``
   * - plots
     - ``make plots`` (``scripts/plots.py``) at commit 1978c42, which runs the snm bench at the five
       corners and one read at ss with its waveforms written out
   * - model bench
     - ``signoff sim signoff/nunvex.toml model --corner C`` at each corner, and ``make
       model-range`` over supply and temperature (``doc/model_range.rst``)
   * - logic bench
     - ``signoff sim signoff/nunvex.toml logic --corner tt`` (``benches/logic.sh``), the model
       around the sequencer RTL in Icarus
   * - flow
     - ``flow/run.sh`` (``make flow``, the ``flow`` bench), the sequencer through
       OpenROAD-flow-scripts with each Liberty corner timed alone, 5% derate

Access timing
-------------

Each 10 ns cycle is cut into eight 1.25 ns slots by the two edges of phase_clk. The table gives
the edge that starts each event, counted from the clk rising edge.

.. list-table::
   :header-rows: 1

   * - event
     - read (ns)
     - write (ns)
     - edge
   * - access window opens (the word gate's enable)
     - -1.25
     - -1.25
     - phase_clk fall of the cycle before
   * - inputs captured, precharge released
     - 0
     - 0
     - clk rise
   * - word line on, write drivers on
     - 1.25
     - 1.25
     - phase_clk fall, through the word gate in a read and by clk_seen in a write
   * - sense enable on, read word line off
     - 2.5
     -
     - phase_clk rise, through the sense gate
   * - write word line and write drivers off
     -
     - 3.75
     - phase_clk fall, the window closes
   * - sense enable off, then precharge on
     - 5.0
     - 5.0
     - clk fall

A read's word line is one pulse of phase_n through the word gate, so no flip-flop sits in the
access path. A write's word line starts one flip-flop delay after its edge, which the write
figure, timed from the word line, does not see. Sense enable is held by a set-reset loop from the
sense gate's pulse to the clk fall, and precharge cannot start before it has fallen, because the
precharge gate takes sae as an input. The read bench measures the time from sense enable falling
at bit 7's amplifier to precharge starting at column 15 at every corner (a row of the project's
own). The plot below is the slowest read of the read bench at ss (a 1 after writing 0), from the
plots run at commit 1978c42 with the routed second sequencer and the extracted column and sense
amplifier. The far word line reaches 50% 2.18 ns after clk and sense enable 3.04 ns after it,
the bitlines are 1577 mV apart when sense enable rises, and dout crosses 50% at 3.71 ns.

.. image:: read_ss.png
   :width: 600px

Specification
-------------

Each row gives the smallest and largest value over the five corners, with the place where each
occurs, and the typical value at tt, 1.8 V, 27 C. Rows marked crossings also cover the seven
crossings of the supply and temperature ranges. The corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 125 C), fs (1.62 V, -40 C) and sf (1.62 V,
125 C). In this kit fs has the slow nfet and the fast pfet.

.. list-table::
   :header-rows: 1
   :widths: 24 9 18 10 18 11 10

   * - row
     - limit
     - minimum
     - typical
     - maximum
     - run
     - netlist
   * - words correct in the 128-cycle march
     - at least 64
     - 64 at every corner
     - 64
     - 64
     - CI
     - extracted core
   * - read access, clk to dout at 50% (ns)
     - at most 4.5
     - 3.111 (ff)
     - 3.270
     - 3.707 (ss)
     - CI
     - extracted core
   * - read access, converged (ns)
     - at most 4.5
     - 3.078 (ff)
     - 3.225
     - 3.686 (ss)
     - converged
     - extracted core
   * - read access, stretch (ns)
     - at most 3.5
     -
     -
     - missed at ss (3.707), at ss, 1.62 V, 125 C (3.635) and at sf, 1.62 V, -40 C (3.588)
     - CI, crossings
     - extracted core
   * - write, word line at 50% to cell crossing (ns)
     - at most 1.2
     - 0.088 (ff)
     - 0.109
     - 0.162 (ss)
     - CI
     - extracted core
   * - bitline split at sense enable, 15 cells opposite (mV)
     - at least 100
     - 958 (sf, 1.62 V, -40 C)
     - not run at tt
     - 1855 (tt, 1.98 V, 125 C)
     - CI, crossings
     - extracted core
   * - bitline split at the row's own point, ss, 1.62 V, 125 C (mV)
     - at least 100
     - 1311
     -
     - 1319
     - CI
     - extracted core
   * - weak cell read in 20 mismatch samples, ss, 125 C
     - every sample
     - 20 of 20
     -
     -
     - CI
     - extracted core
   * - read SNM, word line on (mV)
     - at least 140
     - 304.2 (sf)
     - 418.3
     - 449.9 (fs)
     - CI, crossings
     - bitcell schematic
   * - write-failure probability at ss
     - at most 1e-10
     - 1.55e-22 (400 samples a region, relative error 0.128)
     -
     - 1.71e-22 (3,000 samples a region, relative error 0.046)
     - CI, yield
     - bitcell schematic
   * - read-SNM failure probability at ff, stretch
     - at most 1e-10
     - 2.44e-47 (300 samples a region, relative error 0.166)
     -
     - 2.66e-47 (3,000 samples a region, relative error 0.056)
     - CI, yield
     - bitcell schematic
   * - supply current at 100 MHz, alternating read and write (uA)
     -  at most 260
     -
     - 312.4, missed (249.9 with the kit's plain cell netlists)
     -
     - supply, see below
     - extracted core, kit cells extracted
   * - model read access against the transistors (%)
     - at most 10
     - 0.68 (ff)
     - 1.03
     - 1.54 (fs)
     - CI
     - model against the extracted core
   * - failed checks of the self-checking sequencer bench
     - 0
     -
     - 0
     -
     - logic bench
     - RTL around the model
   * - outputs still unknown after reset in Icarus
     - 0
     -
     - 0
     -
     - logic bench
     - RTL
   * - worst setup slack of the routed sequencer, slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.000 (slow and fast, a latch borrowing; 0.024 at slow on a flip-flop path), no failing endpoint
     -
     -
     - flow
     - routed netlist
   * - worst hold slack of the routed sequencer, slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.144 (fast), no failing endpoint
     -
     -
     - flow
     - routed netlist
   * - violations after detailed routing of the sequencer
     - 0
     -
     - 0
     -
     - flow
     - routed layout
   * - sense amplifier offset sigma, untrimmed (mV)
     - at most 20
     - 8.5 (tt, 40 samples)
     - 8.5
     - 9.8 (ff, 20 samples)
     - CI
     - extracted sense amplifier
   * - far cell's write time in the column alone (ns)
     - at most 1.2
     - 0.219 (ff)
     - 0.247
     - 0.364 (ss)
     - CI
     - extracted column

The read access figure is the slowest bit of three reads of the far column. CI's setting was
slow by 21 to 53 ps against the converged runs, so it errs on the safe side. The write time is
longest at fs, 125 C (0.199 ns), one of the crossings, and meets the row by 1.00 ns. The
smallest split comes from the first read after a long idle, which starts from floating data
lines (``doc/failures/data_line_droop.rst``). The later reads at that crossing give 1588 and
1595 mV. No crossing misses a row, and two of them miss the stretch goal (the stretch row
above).

.. image:: read_butterfly.png
   :width: 400px

The read butterflies of the bitcell at the five corners come from the plots run
(``signoff sim signoff/nunvex.toml snm --corner tt,ss,ff,fs,sf``), which gave the same read SNM as
CI at every corner. Both eyes are equal at every corner, because the cell has no mismatch here.

Changes against the published 6T design
---------------------------------------

The architecture follows the deep-submicron 6T cell that "Importance Sampling: An SRAM Design
Perspective" analyses in Section 6. The report simulates a 65 nm cell with PSP models at 0.9 V,
to bring the cell near its limits (Section 6.4), and gives its failure criteria and the bitline
leakage guideline (Section 6.4.4), but no device sizes, column length or word-line circuit. Where
its cell is silent, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 16 26 28 30

   * - item
     - the report's cell
     - Nunvex
     - why
   * - devices and supply
     - 65 nm, PSP models, 0.9 V
     - SKY130 nfet_01v8 and pfet_01v8, 1.62 to 1.98 V
     - the kit's 1.8 V logic devices, as the specification asks
   * - cell ratio (pull-down to access, W/L)
     - no figure given
     - 2 (0.84/0.15 over 0.42/0.15)
     - keeps read SNM above 140 mV at sf, 1.62 V, 125 C (fast nfet, slow pfet), the corner
       of least read stability (304.2 mV, CI, bitcell schematic)
   * - pull-up to access ratio
     - no figure given
     - 1 (both 0.42/0.15, the kit's minimum)
     - a pull-up no stronger than the access device lets fs, -40 C write (0.178 ns, CI,
       extracted core)
   * - bitline length
     - appears only as the number of cells L in the leakage guideline, with no figure
     - 16 cells on a 2.2 um row pitch (35.2 um), 8.43 fF of wiring on each bitline
       (``doc/layout.rst``, extracted column)
     - a 32-word macro needs 16 rows, and the short bitline gives the split of 1311 mV at ss,
       125 C (CI, extracted core)
   * - word-line drive
     - no figure given
     - NOR of two predecode lines, then an inverter pair with a 4.0 um pfet and a 2.0 um nfet
       at the output, driving 32 access gates and about 23 fF of wire across 16 columns. At ss
       the far column's word line reaches 50% 2.18 ns after clk, 0.98 ns after the phase_clk
       fall that opens it (plots run, extracted core)
     - a read's word-line pulse is phase_clk itself, passed by a kit clock gate whose enable is
       latched while the gate is blocked, so no flip-flop delay sits in the access path
   * - high-threshold device
     - not discussed
     - none. The kit has a high-threshold pfet (pfet_01v8_hvt) but no high-threshold 1.8 V nfet,
       and the access and pull-down nfets carry the bitline leakage
     - the specification asks for nfet_01v8 and pfet_01v8, so leakage of unaccessed cells is
       held against the report's guideline below instead
   * - leakage of unaccessed cells at 125 C
     - guideline (6.7) of Section 6.4.4: the worst-case read current must exceed a margin
       factor times the sum of one cell's 6.4-sigma leakage and the mean leakage of the other
       L - 2 cells. For its cell a leakage 100 times the mean had a probability near 1e-10.
       It gives no leakage current
     - see the next table
     - a 16-cell column keeps 14 mean leakers beside the worst one

The leakage figures are the model bench's leakage and read-current parameters at the two 125 C
corners (model bench, extracted column). With L = 16 and the report's 100-times worst cell, the guideline
asks the worst-case read current to exceed the margin factor times 114 mean cell leakages. The
table sets the nominal read current against that sum, so the ratio is the margin factor that a
nominal cell leaves. A 6.4-sigma weak cell reads with less current, and the ratio shows how much
of it may go.

.. list-table::
   :header-rows: 1

   * - figure at 125 C
     - ff, 1.98 V
     - sf, 1.62 V
     - run
   * - mean leakage of one unaccessed cell onto its bitline (nA)
     - 0.060
     - 0.086
     - model bench
   * - leakage of 15 unaccessed cells holding opposite data (nA)
     - 0.89
     - 1.28
     - model bench
   * - read current of the accessed cell (uA)
     - 185.7
     - 115.4
     - model bench
   * - nominal read current over 114 mean leakages
     - 27,000
     - 11,800
     - model bench

The column leaks four orders of magnitude less than it reads, so the guideline holds with room
for a weak cell's read current and for leakage far above the mean. On transistors the split bench already reads a cell against 15 cells holding opposite data at
ss, 1.62 V, 125 C, and keeps 1311 mV of split (CI, extracted core), and the fast, hot crossing
at 1.62 V keeps 1523 mV (crossings).

Sense amplifier offset
----------------------

The sense amplifier is a latch with an NMOS tail and PMOS isolation, drawn with a
common-centroid latch pair and untrimmed. Its input-referred offset is found by bisection in
each fixed-seed mismatch sample of the extracted cell (``signoff/sense_amp.toml``, CI).

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - offset sigma, untrimmed (mV)
     - 6.4 sigma (mV)
   * - tt
     - 40
     - 8.5
     - 55
   * - ss
     - 20
     - 9.4
     - 60
   * - ff
     - 20
     - 9.8
     - 63

The bitline split at ss, 125 C (1311 mV) clears the worst 6.4-sigma offset (63 mV) about twenty
times over.

Supply current
--------------

The supply row is missed. At tt, 100 MHz, with reads and writes alternating for 20 cycles and
every write landing on opposite data, the macro and its routed sequencer draw 312.4 uA against the
specification's 260 uA (supply, power bench, extracted core with every kit cell extracted from the
kit's layout). The same bench with the kit's plain cell netlists gave 249.9 uA. An ammeter in each
block's feed splits the current (power breakdown, ``doc/power_breakdown.rst``, generated):

.. list-table::
   :header-rows: 1

   * - block
     - kit cells extracted (uA)
     - the kit's plain netlists (uA)
   * - sequencer at 400 MHz
     - 55.0
     - 29.2
   * - sequencer at 100 MHz
     - 52.4
     - 33.0
   * - sequencer line drivers
     - 84.4
     - 67.6
   * - bitline restore
     - 67.4
     - 67.6
   * - predecoders and word-line drivers, sense amplifiers, output latches, cells
     - 52.9
     - 53.0
   * - total
     - 312.2
     - 250.4

The macro's own blocks draw the same either way. The sequencer's kit cells carry junctions and
wiring inside each cell that their plain netlists leave out, and its cells clocked on every edge
take most of the rise. Three attempts, measured on copies of the power deck and not built, came
to 306.7, 293.4 and 275.1 uA (``doc/failures/supply_kit_layout.rst``).

Yield
-----

Write failure (a negative word-line write margin) and read failure (a negative smaller eye of the
read butterfly) are each estimated over the six threshold shifts of one cell. Each sigma is the
kit's closed-form mismatch at the drawn size (24.33 mV for the pull-downs, 23.33 mV for the
pull-ups and 55.45 mV for the access devices). For each of the two mirrored regions of a failure
mode, a minimum-norm search finds the most probable failure point, and samples of a unit Gaussian
centred there are weighted by the ratio of the true to the shifted density. The two regions are
added. The yield run also drew 2,000 cells of ordinary Monte Carlo at ff and extrapolated a
Gaussian fit of their read margin.

.. list-table::
   :header-rows: 1

   * - failure
     - corner
     - beta (sigma)
     - importance sampled
     - relative error
     - Gaussian fit of 2,000 cells, smaller eye
     - Gaussian fit, each eye, tails added
   * - write
     - ss
     - 9.75
     - 1.71e-22
     - 0.046
     -
     -
   * - read SNM
     - ff
     - 14.45
     - 2.66e-47
     - 0.056
     - 2.9e-89 (41.96 decades fewer failures)
     - 1.2e-51 (4.35 decades fewer failures)

All figures are from the yield run on the bitcell schematic. The Gaussian fit of the smaller eye
(mean 358.1 mV, sigma 17.9 mV) overstates the read yield by 42 decades. Fitting each eye on its
own, which Section 6.4.1 of the report found accurate for its cell, still overstates it by 4.35
decades at this cell's beta of 14.5. A sphere check at 1.1 times beta found no failure that its
own region does not explain (``doc/yield_results.rst``). The report samples a Gaussian widened to
three times sigma (Section 6.4). Nunvex centres a unit Gaussian on the most probable failure
point instead, the shifted-mean density of Section 3.3.

.. image:: yield_convergence.png
   :width: 700px

The plot follows each estimate as the samples come in, from the sample files of the yield run.
The band is one standard error. The first 400 write samples and 300 read samples of those files
give 1.5515e-22 and 2.4399e-47, which are CI's figures exactly, because CI draws the same seeded
samples.

Layout
------

The bit column and the sense amplifier are drawn from the kit's device generators by Magic
scripts in ``layout/`` (``doc/layout.rst``). Every bench simulates them extracted.

.. image:: column_layout.png
   :height: 500px

.. image:: sense_amp_layout.png
   :height: 300px

.. list-table::
   :header-rows: 1

   * - block
     - drawn size (um)
     - area (um2)
   * - bitcell (row of the column)
     - 4.8 by 2.2
     - 10.6
   * - bit column (16 cells, precharge, mux half, write driver)
     - 4.8 by 44.58
     - 214
   * - array of 16 columns
     - 76.8 by 44.58
     - 3,424
   * - sense amplifier
     - 8.0 by 18.5
     - 148
   * - eight sense amplifiers
     -
     - 1,184

The decoder, word-line drivers, output latches and sequencer are not drawn, so the macro's
outline and area are not known yet.

Real-number model
-----------------

The model in ``model/`` (``model/README.md``) is SystemVerilog with real numbers around the
sequencer's RTL. The word line opens t_wl after clk, and the bitline split at sense enable is
I_read (t_sae - t_wl) / C_bl, less what the unaccessed cells of the column leak, clipped at vdd.
The latch decides in t_sense + tau ln(split_ref / split), and dout follows t_out later. A write
lands once the word line and the write driver have been on for t_write. Each parameter comes from
a block simulation at the same corner in the model bench, which then runs the model in Icarus and
a transistor read of bit 7 at the far row beside it (sequencer, predecoders, the far row's
word-line drivers, the two extracted columns of bit 7 with the other 14 columns' measured
word-line load, the extracted sense amplifier and the output latch).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss
     - ff
     - fs
     - sf
   * - cell read current I_read (uA)
     - 141.6
     - 94.6
     - 185.7
     - 98.7
     - 115.4
   * - bitline capacitance C_bl with mux, data line and amplifier input (fF)
     - 39.1
     - 37.7
     - 39.3
     - 39.3
     - 37.7
   * - leakage of one unaccessed cell I_leak (pA)
     - below 2
     - 0.04
     - 59.5
     - below 2
     - 85.6
   * - clk to the far word line at 50%, t_wl (ns)
     - 1.901
     - 2.242
     - 1.791
     - 2.022
     - 2.029
   * - clk to sense enable at 50%, t_sae (ns)
     - 2.888
     - 3.142
     - 2.833
     - 2.953
     - 2.972
   * - sense decision t_sense (ns)
     - 0.194
     - 0.344
     - 0.138
     - 0.266
     - 0.215
   * - output latch and dout driver t_out (ns)
     - 0.199
     - 0.298
     - 0.158
     - 0.241
     - 0.240
   * - far cell's write time t_write (ns)
     - 0.169
     - 0.277
     - 0.155
     - 0.233
     - 0.187
   * - decision slope tau, fitted from the working split down to 20 mV (ns)
     - 0.023
     - 0.038
     - 0.014
     - 0.033
     - 0.031
   * - model read access (ns)
     - 3.278
     - 3.780
     - 3.128
     - 3.457
     - 3.424
   * - transistor read access, bit 7 at the far row (ns)
     - 3.312
     - 3.811
     - 3.149
     - 3.511
     - 3.458
   * - model against transistors (%)
     - 1.03
     - 0.81
     - 0.68
     - 1.54
     - 0.98

The timing figures are from the model bench of the CI run of commit b83eec8 at each corner, on
the extracted column and sense amplifier with the schematic decoder and output latch and the
routed sequencer. The read current, capacitance, leakage and decision slope rows are from the
model bench with the first sequencer (``signoff sim signoff/nunvex.toml model --corner C``), which
the sequencer does not change. At tt and fs the leakage is a few pA, below the simulator's
current tolerance, and prints as a small negative number. The split of I_read over C_bl exceeds
vdd within the slot at every corner, so the model's split is clipped at vdd and its access is
t_sae + t_sense + t_out. The transistor reads give a split of 1559 to 1928 mV at sense enable.
Access is set by the phase-clock edge to sense enable, not by the word line.

The project holds the parameters at ss to the read budget of the plan in rows of its own:
t_wl at most 2.45 ns, t_sae at most 3.3 ns, t_sense at most 0.35 ns, t_out at most 0.45 ns and
t_write at most 0.9 ns. The sense decision is the tight one, 0.344 ns. The model reads a split below 20 mV, the lower
end of its decision fit, as unknown rather than extrapolate. A word-line driver drawn
with a minimum-width pull-up (the planted fault ``tests/faults/wordline_pullup_minimum.patch``)
moved t_wl at ss from 2.046 to 2.794 ns with the first sequencer, which its row caught. With the
second it moves t_wl to 2.968 ns, which model_word_line catches. The cut-down transistor read then
gets only one read of two right, which the bench prints as transistor_reads_ok, a figure with a
row of its own, so the bench reports the misread and carries on.

.. image:: read_access_range.png
   :width: 500px

The plot gives the model's read access over the supply and temperature range at the tt, ss and ff
process corners with the routed second sequencer (``make model-range`` at commit 484d87e, 27
points, ``doc/model_range.rst``). Every point characterises the blocks afresh and reads with
transistors beside the model. The slowest point is ss at 1.62 V and -40 C, 3.780 ns from the model
and 3.811 ns from the transistors, the largest difference is 1.46% (ss, 1.8 V, -40 C), and every
read, write and latch decision of the bench came out right at all 27 points.

Open items
----------

These are the rows of ``signoff/pending``. No release is cut while any of them stands.

.. list-table::
   :header-rows: 1

   * - item
     - what is open
   * - supply_current
     - missed: 312.4 uA at tt against 260 uA, with the kit cells extracted from the kit's layout.
       Three attempts, measured on copies of the power deck and not built, came to 306.7, 293.4
       and 275.1 uA (``doc/failures/supply_kit_layout.rst``)
   * - supply_current_kit_layout
     - the project's own row on the same figure, missed by the same 52.4 uA

A design that meets the supply row needs a divided word line, which opens only the accessed
column of each pair, and fewer sequencer cells clocked on every edge. Both change the access
scheme and get a design review before they are built.
