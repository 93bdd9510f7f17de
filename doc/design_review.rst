Design review
=============

The plan was reviewed before any circuit was designed, by readers who saw only the
specification and the plan, and again when the precharge scheme changed. Each row below is a
fault they could show with a concrete case, the fix that went into the design, and the test or
run that now covers it. Figures name the run that made them and are from the schematic.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Supply current at tt, alternating read and write. Seven or more flip-flops on the
       400 MHz phase clock (10.3 uA each) and full bitline swings summed to 266 to 277 uA
       against 260 uA.
     - blocks supply_current
     - Two slot flip-flops on phase_clk, phase_clk reaching the word-line, sense and write
       paths only through gates enabled in their slots, din registers clock-gated on reads.
       The word-line gate opens in slot 1 of every cycle and the request is applied at the
       second predecoder (row_en), so in an idle cycle the wl_en pulse still reaches the first
       predecoder but no word line. The per-half precharge gates of this fix were later
       replaced (S1).
     - power bench at tt (supply_current). Since the column is extracted, its devices have no
       fixed names, so the bitline share comes from a rerun of the power deck by
       ``scripts/bitline_share.py``, outside CI
   * - R2
     - Read access at ss, 1.62 V, -40 C. Typical gate delays in the budget and a sense enable
       launched from a flip-flop gave 4.3 to 4.9 ns.
     - blocks read_access
     - Word-line and sense-enable edges are phase_clk through a NAND whose enable comes from
       a kit latch (dlxtn) that is closed while the NAND passes the clock, then one gate that
       merges the slots and the line driver. No flip-flop clock-to-output is in the path.
       Budget rebuilt from ss_n40C_1v60. The read bench measures 3.49 ns at ss.
     - read bench at ss (read_access); flow_setup_slack once the flow is built (pending)
   * - R3
     - Read right after a write at ss. we_q fed a flip-flop clocked 1.25 ns later with
       -0.29 ns of slack, so wr_en could write din into the word being read.
     - blocks flow_setup_slack, risks function at ss
     - Slot flip-flops sample clk on falling phase_clk edges only. The registered request
       reaches only the second predecoder (row_en) and the write-driver gating (wen).
     - macro march (every read follows a write) at every corner; the logic bench (benches/logic_tb.sv) checks
       that wen never rises in a read; flow slack rows (pending)
   * - R4
     - Estimator at ss. The kit keeps the corner's threshold shift in each instance's delvto,
       so setting delvto to the sample's shift put the zero-shift cell 3.9 sigma from the ss
       cell.
     - blocks write_fail
     - Each sample sets delvto to the instance's own corner value plus its shift.
     - pytest: zero-shift margin of the sampling loop against the plain deck at ss within 1 mV
   * - R5
     - Sigma from 200 seeded draws moves p_fail by a factor of about 8 at beta = 6.4 without
       the quoted relative error showing it.
     - blocks write_fail near its limit
     - Sigma from the kit's closed-form expression at the drawn size, read from the kit files.
     - pytest: closed-form sigmas against seeded draws of the kit's mismatch section within
       3/sqrt(2N)
   * - R6
     - The kit's sf section gives a fast nfet and a slow pfet (fs the reverse), so the first
       corner table ran the worst write and the worst read stability nowhere.
     - write_time and read_snm could pass at the wrong corners
     - fs at 1.62 V, -40 C for writes and sf at 1.62 V, 125 C for read stability, in the
       locked corners.
     - write and snm benches at every corner
   * - R7
     - Row 2's driver on row 0's predecode pair. A checkerboard written and read back returns
       the aliased data, so words_ok stays 64.
     - function rows blind to decoder faults
     - The macro bench is a 128-cycle march (checkerboard ascending, read and invert
       ascending, inverse read descending).
     - macro bench; the planted patch tests/faults/aliased_wordline.patch, run once at tt on
       a copy (``signoff sim signoff/nunvex.toml macro --corner tt``, schematic), gave
       words_ok = 60 of 64. Addresses 4 and 5 (row 2, whose word line never opens) read wrong
       in both read passes.
   * - R8
     - dout during a write at tt. The written column's mux half was on and the sense node fell
       to 0.55 V, so the NAND latch took din.
     - costs margin, read bench could lose its edge
     - Mux halves are on only in a read of their column, the sense outputs are held low while
       sae is low, and the output latch inputs are gated by sae.
     - macro bench counts a word only if dout still holds it at the end of the write that
       follows; read bench reads right after writing opposite data
   * - R9
     - CPU time. The macro bench at 20 to 35 minutes a corner exceeded the 30-minute default,
       and a fault caught by the function row would rerun it at five corners.
     - blocks the function rows by time-out
     - minutes set on the macro bench from a measured run, planted faults aimed at short rows,
       the estimator's long runs in make yield.
     - measured bench wall times in the README. In ``.ci/run`` on 8 cores the macro bench
       took 23 to 28 minutes a corner (schematic) against its 60-minute limit, and the whole
       of CI 29 minutes. The plan asked for 6,500 or more sphere points a region. The
       recorded run drew 3,000 at 1.1 times beta, where a further region as likely as the
       found one would hold 0.23% of the sphere, about 6.8 points, and none was unexplained
       (``doc/yield_results.rst``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Supply current in a write. With the unselected column of each pair held at vdd, each
       half-selected cell draws its read current through the precharge PMOS for the whole
       2.5 ns word-line pulse. The cell reads 144 uA at tt with its bitline at vdd (single-cell
       run), so the 8 clamped columns cost about 140 uA averaged over a read and a write, far
       beyond the budget's margin.
     - blocks supply_current
     - One precharge line for all 16 columns, released in every access, read or write. A
       half-selected column then floats and its cell discharges one bitline at most once.
     - power bench at tt (supply_current), bitline share by ``scripts/bitline_share.py``

Review of the shared precharge line
-----------------------------------

The change above was reviewed by a reader who saw only the specification and the changed plan.
The half-selected cell with a floating bitline held at every corner (the largest disturb,
214 mV at ff, 125 C, comes while the bitline is still at vdd, as in a read), the bitlines are
back at vdd by about 6.8 ns at ss, -40 C, and the 72 uA bitline entry was confirmed. Three
faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The NMOS-only write driver leaves the high bitline of the written column floating, and
       a cell holding opposite data pulls it to about 1.5 V before it flips. The budget left
       out these 54 to 90 fC a write (3 to 5 uA).
     - costs margin
     - Budget entry raised to 77 uA. The power bench writes data opposite to what each word
       holds, so this charge is in its figure.
     - power bench at tt
   * - C2
     - The plan did not say when the shared line is released or where it rests. Released on
       the request, it would leave only 0.3 ns before the word line at ss, and released through
       a long idle period its bitlines would float and leak into a false split at ff, 125 C.
     - costs margin
     - The line is released by the clk-registered request itself (access_q, one flip-flop and
       a buf_4), is cleared at 5.0 ns, and rests on (precharging) in idle cycles and in reset.
     - read bench at ss; the logic bench (benches/logic_tb.sv) checks pre_n in idle cycles and after reset
   * - C3
     - The data lines between the mux and the sense amplifier are restored only through the
       read column's mux. If the select ended with the read slots, a read of the pair partner
       would start on a false split of 0.27 to 0.46 V.
     - costs margin
     - The read select stays on from capture to the next capture, so the data lines are
       precharged through it from 5 to 10 ns.
     - read bench reads the pair partner right after a read of opposite data

Review of the work plan for the drawn core
------------------------------------------

The plan for drawing the column and the sense amplifier, and for the model, logic and datasheet
that follow, was reviewed by a reader who saw the specification, the plan and the project as it
stood. Findings P1 and P3 to P7 concern the drawn core. P2 concerns the model and was answered
with it, together with the parts of P1, P3 and P6 that touch the model, the logic and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - CPU. The benches took about 10,600 CPU seconds on the schematic, and the drawn core, the
       offset samples, the model and the flow add more, so CI would pass its 120 minutes on a
       2-core machine. The read access figure at ss was 84 ps slow in CI's setting, ten times
       the margin by which the stretch was met.
     - blocks landing on a small machine
     - A CPU ledger (``doc/cpu_ledger.rst``) of every CI bench. The march runs at reltol 3e-3,
       trtol 20 and 1 ns steps, the read deck drops the cycles that no figure reads, the
       estimator rows take 400 and 300 samples a region, and the sense amplifier's extreme
       corners 20 samples. The numerical error of read access is measured at every corner
       (``doc/access_convergence.rst``) and quoted beside the figure.
     - ``.ci/run`` prints the CPU time of every process it ran. The clean-clone run of commit
       277c5c1 used 10,651 CPU seconds (``doc/cpu_ledger.rst``), and the README gives the
       figure of the run that made its table. The model bench reads a cut-down path of one bit
       at about 42 CPU s a corner, and its fault reruns it at ss alone. The CI run of commit
       5f3c956, with the model, logic and flow, used 11,374 CPU seconds
   * - P2
     - Model agreement at ss. A model of word-line delay, split, decision and output that leaves
       out the phase-clock edge to sense enable comes out 11 to 23% short of the transistors',
       because sense enable (2.88 ns after clk at ss) sets access more than the word line
       (1.93 ns).
     - blocks model_agreement
     - The model's split is I_read (t_sae - t_wl) / C_bl, and t_sae (clk to sense enable at the
       amplifiers, through the sequencer's gate and the sense-enable line with its 8 amplifiers)
       is characterised with t_wl from the schematic sequencer and decoder at each corner. The
       split exceeds vdd at every corner, so access is t_sae + t_sense + t_out, and the model
       agrees with a transistor read of the far bit within 0.04 to 0.91% (``model/README.md``).
     - model bench at every corner (model_agreement), and the project's own rows on t_wl,
       t_sae, t_sense, t_out and t_write at ss
   * - P3
     - A planted fault in a drawn block's schematic leaves its extraction unchanged, and a layout
       patch without a rebuild leaves the clean GDS in place, so such faults cannot be caught.
     - faults reported as not caught
     - The layout fault (``tests/faults/sense_amp_cross_coupling.patch``, one latch finger's gate
       tied to its own drain) patches the Magic script and has ``make -B
       build/gds/sense_amp.gds`` as its build. The model's fault comes with the model.
     - faults check of ``signoff run signoff/sense_amp.toml`` (caught by LVS). The model's
       fault (``tests/faults/wordline_pullup_minimum.patch``) moves t_wl at ss from 2.046 to
       2.794 ns and is caught by the project's row model_word_line, while agreement holds at
       0.80%
   * - P4
     - Crossings of the supply and temperature ranges run only on the schematic before the
       extraction changes every timing figure.
     - timing rows unjudged at the crossings
     - The cell's crossings first (snm bench), then read, write and split on the extracted core at
       the same seven crossings.
     - ``doc/crossings.rst``, with each run's command
   * - P5
     - Once drawn, the array's word-line and control-line estimates would count the wire inside
       the column twice, and the schematic without its bitline capacitors no longer gives
       figures with estimated wire loads.
     - access counted slow, schematic figures optimistic
     - ``scripts/gen_netlists.py`` keeps only the wire outside the drawn column, at the drawn
       4.8 um by 2.2 um pitch. The README's schematic column keeps the figures of the last run
       with estimated wire loads and names it.
     - README results table; ``doc/layout.rst`` gives the drawn height and the extracted
       bitline capacitance beside the 9.75 fF estimate
   * - P6
     - Supply current. Every bitline swings fully in each access, and the row had 22 uA of margin
       on the schematic before the real column capacitance.
     - risks supply_current
     - The extracted core gave 269.6 uA. The precharge (0.5 um pull-ups, 0.42 um equaliser)
       and the write driver (1 um) were narrowed to what their timing needs, which gives
       256.3 uA in signoff, but 266.7 uA once the kit cells carry their junctions, so the row
       is not closed (``doc/failures/supply_current_extracted.rst``, pending as
       supply_current_junctions). The lever left is a divided or self-timed word line, a
       change to the access scheme that gets its own review. The routed sequencer's netlist,
       run once in place of the synthesised one, draws more again (``doc/routed_sequencer.rst``,
       pending as routed_sequencer_supply).
     - power bench at tt (supply_current); bitline share by ``scripts/bitline_share.py``
   * - P7
     - Layout, extraction, the power rerun, the long yield run and CI in series take more than
       the time available.
     - the drawn core does not land
     - The ledger, the offset bench, the yield run at 3,000 samples a region and the cell's
       crossings ran beside the layout of the two blocks.
     - ``doc/yield_results.rst`` (80.5 minutes on 2 workers); the README's results table

The bitline split at sense enable must clear the sense amplifier's offset at 6.4 sigma. The
extracted split at ss, 1.62 V, 125 C is 1311 mV, and the worst offset sigma of the drawn latch is
9.8 mV (20 samples at ff, ``signoff run signoff/sense_amp.toml``), so 6.4 sigma is 63 mV and the
split clears it about twenty times over. Against the plan's budget of 20 mV sigma (128 mV) it
clears ten times over.

Review of the change that drew the core
---------------------------------------

The change that drew the core was read once more by a reader who saw the specification, the plan
and the change, and worked concrete cases through its netlists, decks and documents. The faults
it could show, and what became of each, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The supply current passes in signoff only because signoff drops the kit cells'
       junctions. With them, the extracted core draws 266.7 uA against 260 uA.
     - blocks supply_current
     - Stated as a miss in signoff/pending (supply_current_junctions) with three recorded
       attempts. The lever left, a divided or self-timed word line, changes the access scheme
       and gets its own review first.
     - ``doc/failures/supply_current_extracted.rst``
   * - F2
     - The numerical-error record was from the schematic, and its command's pattern no longer
       matches the trimmed read deck.
     - misleads
     - An extracted section with its own command (81 ns run) at all five corners.
     - ``doc/access_convergence.rst``
   * - F3
     - The CPU ledger still described the schematic, with a 20% allowance for extraction and
       the old macro setting.
     - misleads, risks the CPU limit
     - Rewritten from the clean-clone CI run on the extracted core (10,651 CPU s), with the
       macro's extracted timings and the projections for what comes next.
     - ``doc/cpu_ledger.rst``
   * - F4
     - The power bench no longer prints the bitline share, and the rerun script summed signed
       currents, so two pull-ups drawn with opposite drain and source would cancel.
     - misleads
     - Each pull-up counts by its size. A test with stand-in pfets of both orientations checks
       the sum against the known load current. R1 and S1 name the rerun.
     - ``tests/test_bitline_share.py``
   * - F5
     - The offset bisection had no test with a known answer, so a factor of 2 in offset_mv
       would pass the 20 mV row. Its failure note misstated which runs must resolve.
     - breaks a rule of the specification
     - A 10 mV source in series with dl must move the offset by 10 mV, and a shift outside the
       search range must print no offset. The note is corrected.
     - ``tests/test_sa_offset.py``
   * - F6
     - signoff/pending still said the long yield run was not made, and the sphere check drew
       3,000 points where R9 asked for 6,500.
     - misleads
     - The row is removed, and R9 records why 3,000 points show a further region.
     - R9 above; ``doc/yield_results.rst``
   * - F7
     - The read deck called row 15 the far row, but in the drawn column row 15 sits next to the
       mux. With capacitance-only extraction the row's place has no electrical effect.
     - misleads
     - The comment names column 15, the far end of the word line, and row 15 as they are.
     - ``benches/gen_benches.py``
   * - F8
     - The column write bench left out the half-select line along the array on wen, and used
       old lengths for d, d_n and the data lines.
     - hid 55 ps of the column's write time at ss
     - Loads taken from the array's estimates: wen 49 fF, d and d_n 6.7 fF, dl and dlb 3.7 fF.
       The far cell's write time went from 0.309 to 0.364 ns at ss, and the driver's pull
       below 10% of vdd from 0.26 to 0.31 ns, 5 ps over the plan's 0.3 ns budget.
     - ``signoff run signoff/column.toml``
   * - F9
     - doc/layout.rst pointed at pictures that were not in the tree.
     - misleads
     - ``make pictures`` draws them from the built GDS, and they are committed.
     - ``doc/column_layout.png``, ``doc/sense_amp_layout.png``
   * - F10
     - The macro-level decks name the extracted column's nets, so ``signoff sim --schematic``
       no longer runs them, and the access-measure test kept the old measured cycles.
     - style
     - The README says so, and the test takes the measured cycles from the deck writer.
     - ``tests/test_access_measure.py``

Review of the model, the logic bench and the flow
-------------------------------------------------

The change that added the model, the logic bench, the OpenROAD flow and the datasheet was read
by a reader who saw the specification, the plan and the change. It recomputed the model's access
at ss by hand from the characterised parameters (3.705 ns against 3.705 ns printed and 3.707 ns
on transistors), reran the sense deck at small splits, applied both planted faults to copies,
mutated the logic bench, and reran the flow's timing with the routed wires read. The faults it
could show, and what became of each, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - ``flow/timing.tcl`` extracted the routed wires but never handed them to the timer, so
       OpenSTA timed 116 drivers without wires. With them, setup at the slow corner went from
       -0.650 to -0.753 ns, so a setup miss of up to 0.1 ns could have read as met.
     - wrong figure
     - The script reads the flow's SPEF and prints the annotation, and ``flow/figures.py``
       fails unless no driver is left unannotated (``doc/failures/flow_wires_not_read.rst``).
     - ``tests/test_flow_figures.py``; the flow bench
   * - G2
     - The latch's decision time was fitted at the working split and a quarter of it (tau
       3.5 ps at ss), while the extracted latch takes 0.505 ns at 20 mV and 0.970 ns at
       2.5 mV, so the model read a small split up to 0.6 ns too early.
     - wrong figure at small splits
     - The slope is fitted down to 20 mV, and the model reads a smaller split as unknown rather
       than extrapolate (``doc/failures/model_decision_fit.rst``).
     - ``tests/test_model.py`` (split below the fit); model bench
   * - G3
     - The model placed the word line and sense enable at fixed times after clk, so with the
       planted early sense enable it still read correctly in 3.705 ns.
     - wrong figure when the sequencer is wrong
     - Each delay now runs from the sequencer's own edge (t_wl - 1.25 ns, t_sae - 2.5 ns), so
       an edge in the wrong slot moves the model's signal with it
       (``doc/failures/model_fixed_edges.rst``). The logic bench under the planted fault now
       fails 4,560 checks, reads included.
     - logic bench and its fault run
   * - G4
     - After a trial change of the sequencer RTL the planted logic fault no longer applied,
       and a fault that cannot apply is not caught.
     - blocks the fault check
     - The RTL trial was not kept (G7), and the patch applies to the RTL as it stands.
     - faults check of ``signoff run signoff/nunvex.toml``
   * - G5
     - The datasheet named CI for figures of the model, left the model, logic and flow rows
       pending, listed open items that were closed, and the README said the model was not built.
     - misleads
     - Each figure names the command that made it, the tables hold the runs' figures, and the
       open items follow ``signoff/pending``.
     - ``doc/datasheet.rst``, README
   * - G6
     - The CPU ledger still held projections for the new benches.
     - misleads
     - The ledger holds the measured runs and the CI total.
     - ``doc/cpu_ledger.rst``
   * - G7
     - Found while mending the flow: the routed sequencer misses setup at the slow Liberty
       corner (-0.749 ns) and hold at the fast one (-0.014 ns). Three RTL attempts met both,
       but took the power bench at tt to 261.9 to 281.3 uA, over the 260 uA row.
     - blocks flow_setup_slack and flow_hold_slack
     - None in this change. The RTL stays, both rows are pending with their figures, and the
       lever is the access-scheme change that the supply current already needs
       (``doc/failures/slot_flop_setup.rst``).
     - flow bench; power bench at tt

Review of the first sequencer and of the plan for the second
------------------------------------------------------------

With the specification built but for the sequencer's slack, the flow of the first sequencer was
rerun and read (H1 to H6), the supply current was split block by block, and the plan for a
second sequencer was read by one more reader who saw only the specification and the plan (Q1 to
Q4). Q2 and Q3 belong to the replica-timed mode, which is not built yet. The second sequencer
(``rtl/sequencer.sv``, ``flow/constraint.sdc``) answers the rest as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Slot enables launched on the phase_clk fall and used at the next rise, half a period
       later. clk_sample_late (dfstp_1, 1.40 ns clock to Q at ss_n40C_1v60) missed clear_gate
       by 0.749 ns, and 39 endpoints failed at the slow corner, among them sel0, sel1, row_en,
       pre_n and wd_n behind a 0.49 ns clock tree on clk.
     - blocked flow_setup_slack
     - Each gate is a kit clock gate (dlclkp) whose enable is launched a whole phase_clk period
       before it opens, by an edge of the same polarity: the word gate on phase_n by
       window_flop at 8.75 ns, the sense gate on phase_clk by read_flop on the clk rise. clk
       has one clkbuf_4 and no tree. The row address and the access request come from latches
       open while clk is low, each select line from its own dfxtp_4.
     - flow bench, setup slack and failing endpoints at both Liberty corners
   * - H2
     - Pulse hand-overs. slot_s1 fell after 5.0 ns at ss and reopened word_second_gate, and at
       ff the hand-overs overlapped by one inverter.
     - blocked flow_hold_slack, word-line glitch in a write
     - No pulse passes between gates. A read's word line is one pulse of the word gate, a
       write's is the write window from one flip-flop (clk_seen opens it, window_flop closes
       it), and sense enable is set by the sense gate and held by the sense_hold loop until
       clk falls.
     - macro march at every corner on the routed sequencer; flow_hold_slack
   * - H3
     - rst_n released after the 8.75 ns fall left the slot state in S3, so the first read got
       sense enable with no word line.
     - wrong first access after reset
     - rst_n sets run_flop, released on the clk rise. The request latches take ce only with
       run_n high, so an access on the releasing rise is dropped whole and the next one is
       performed, wherever rst_n rises. rst_n's recovery against clk is timed.
     - logic bench: release in each of the eight slots, the dropped and the first access
       checked (17 dropped accesses)
   * - H4
     - Back-to-back writes at ss. The write data reached the drivers 0.18 ns after wen.
     - slows or risks the write
     - The data registers are clocked in writes only, and each wd and wd_n port has a data
       check of 0.2 ns against the rise of wen0 and wen1.
     - flow bench; write bench, a write right after a write of opposite data
   * - H5
     - An idle cycle still pulsed wl_en, about 6 uA.
     - wasted current
     - The window opens only for an access, so an idle cycle moves no line. ra still follows
       addr[4:1] while clk is low (N4).
     - logic bench: no line but ra moves in an idle cycle (105 idle cycles)
   * - H6
     - No skew between clk and phase_clk, a false path that hid the order of sense enable and
       precharge, and a false path on rst_n.
     - timing met on paper only
     - 0.1 ns of skew each way as inter-clock uncertainty. pre_n's gate takes sae, so
       precharge cannot start before sense enable falls, and the read bench measures it.
       rst_n is timed as an input, and every exception says which case makes it safe.
     - flow bench; read bench, sense_before_precharge at every corner
   * - Q1
     - The budget of the second sequencer's 400 MHz part was 20 uA where the kit's Liberty
       gives 43 to 48 uA, and the table left out 7.4 uA that the ammeters had measured.
     - the 10% margin fails
     - The part is budgeted at 45 uA and the total at 238 uA, at most 250 uA. The measured
       split is in ``doc/power_breakdown.rst`` (N3).
     - ``make power-breakdown``; power bench at tt
   * - Q4
     - A write then a read at ff with the input latches open while clk is low. The next read's
       request reached the sense gate at 5.13 to 5.18 ns, before sense enable fell.
     - dout changes during a write
     - The sense gate takes only read_q, registered on the clk rise and cleared by sense
       enable itself, so the reopened latches cannot reach it before the next clk rise. The
       dlclkp's own hold check holds read_q at the 5.0 ns edge.
     - macro march at ff (dout held through writes); logic bench; flow_hold_slack

Review of the second sequencer
------------------------------

Before its netlist went into the benches, the second sequencer was read by a reader who saw only
the specification, the plan, the RTL and the constraints, simulated it in Icarus with the kit's
functional models (zero delay, and 0.1 ns on the flip-flops with 0.05 ns of clk skew), and timed a
synthesis of it in OpenSTA at both Liberty corners. N1 to N7 are its findings. N8 to N12 were found
while the logic bench was extended for the hazards above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - A read at ss. The read's window was closed at the 1.25 ns fall only by clk itself,
       through clk_buffer and a NAND pair into window_flop, a 1.25 ns path with 0.14 ns of
       slack unwired and -0.04 ns with 10 fF on clk_b. Missing it keeps the window open to
       3.75 ns and opens the row again from 3.75 to 5.0 ns.
     - row opened twice at ss
     - The window closes itself. It opens at 8.75 ns for every access and a read's closes at
       the 1.25 ns fall because the window is already open, so no clk path reaches the phase
       flip-flops but clk_sample's own. A write's word line is the window while clk_seen is
       high.
     - flow bench; logic bench
   * - N2
     - Back-to-back writes at ss with din changing 0.5 ns after the clk rise. The data clock
       reaches the data flip-flops 0.88 ns after the pin, so hold failed by 0.39 ns and the
       first write stored the second word. The constraints assumed 1.5 ns of hold on din and
       addr[0], which neither the specification nor the plan gives.
     - wrong data at ss if the controller holds din for less
     - Kept as a stated port requirement: din and addr[0] hold 1.5 ns after the clk rise,
       every other input 0.5 ns (``doc/datasheet.rst``). Latching din while clk is low would
       cost about 10 uA (``doc/failures/write_data_hold.rst``).
     - flow bench (hold at both corners against those input delays); the benches change every
       input 3 ns before the clk rise
   * - N3
     - Supply of the 400 MHz part from the tt Liberty: 45.9 uA in clock pins alone, about 60 uA
       with the cells' own switching, against 45 uA.
     - uses up the margin under 250 uA
     - The half-cycle flag (a toggle, its copy, an XOR) and early_flop were removed. Sense
       enable clears the read request instead, which leaves two phase_n flip-flops and two
       clock gates on the phase clock.
     - ``make power-breakdown`` (``doc/power_breakdown.rst``)
   * - N4
     - An idle cycle after a read. The selects return at the idle cycle's clk rise, and ra
       follows addr while clk is low.
     - power only
     - None. The selects ending is the end of the read, and holding ra would need a clock gate
       on the row latches timed against ce at the clk fall. The datasheet says to hold addr in
       idle cycles.
     - logic bench, idle cycles with addr held and moving
   * - N5
     - The check of the write window against the row latches reopening checked nothing:
       OpenSTA rejected its multicycle and paired the 6.25 ns launch with the 15.0 ns fall. The
       write column's order against the window (0.23 ns at ss) was not timed.
     - thin orders unchecked
     - Both are data checks with a setup of one phase_clk period less 0.05 ns, which pairs the
       window's close at 3.75 ns with the 5.0 ns fall and column_q with the window's rise.
       write_l's arc through the write gate is cut, because it only changes while the window
       is shut.
     - flow bench (0.55 ns and 0.49 ns at ss on the synthesised netlist)
   * - N6
     - read_flop's reset removal failed on a path from early_flop.
     - flow row could not pass
     - Gone with N3. Sense enable and run_n now clear read_flop.
     - flow bench
   * - N7
     - Without a built tree the constraints had none of the latch multicycles, so pre-CTS
       reports failed paths that cannot move.
     - pre-CTS reports wrong
     - The multicycles apply in both branches.
     - flow bench, floorplan and placement repair logs
   * - N8
     - ce or we settling after 8.75 ns. The read window is taken at the 8.75 ns fall, so a late
       read turned into a write, or fired sense enable with no word line.
     - wrong access if the inputs are late
     - The inputs are timed with 5.0 ns of input delay, and the datasheet states the setup.
     - flow bench
   * - N9
     - rst_n falling while clk is high. window_flop and the word gate had no reset, so the word
       line still pulsed, with no write drivers.
     - a row opened under reset
     - window_flop is reset by run_n and wl_en is gated by it. A sense enable already fired
       ends at the clk fall, and pre_n, row_en and ra follow at the clk fall.
     - logic bench, reset asserted within accesses
   * - N10
     - rst_n rising within run_flop's recovery window before a clk rise leaves the release to
       that rise or the next.
     - first access one cycle later
     - One synchroniser stage, because the request latches take run_n only while clk is low,
       five ns after the rise. The datasheet states rst_n's setup against clk.
     - flow bench (recovery at both corners)
   * - N11
     - first_half changed just after the phase_clk rises at 0 and 5.0 ns that clocked
       early_flop and shut the sense gate.
     - race against the skew
     - Gone with N3.
     - flow bench
   * - N12
     - In the model at the ss budget the far write word line closes at 4.95 ns, 50 ps before
       precharge returns.
     - thin order
     - The write window's close is timed against the clk fall (N5), and precharge returns only
       after the clk fall, through pre_driver.
     - flow bench; write bench at every corner

Review of the second sequencer's landing
----------------------------------------

The landing of the second sequencer was rerun from a clean clone by a reader who also read a read
and a write at ss and ff as waveforms and profiled a read deck and the march with ngspice's
``rusage all``. The reads and writes did what the plan says. V1 and V2 are its findings on the
specification's check. V3 to V5 concern the read path at ss, the input timing and the
replica-timed mode, and are taken up with that work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The planted fault that draws the word-line pull-up at minimum width. The model bench
       measured t_wl 2.968 ns at ss and then exited 1, because its cut-down transistor read no
       longer read the far cell, so model_word_line got no value and the fault counted as not
       caught.
     - one of the specification's faults not caught
     - The model bench prints every parameter and the outcome of each read and write as a
       figure with a row of its own (model_reads, transistor_reads, model_far_writes,
       model_latch_reads, model_split), and exits non-zero only when ngspice or Icarus fails or
       a file is missing. Under the fault it now prints t_wl 2.968 ns and one transistor read
       of two right.
     - signoff's fault run of wordline_pullup_minimum (caught by model_word_line);
       tests/test_model_bench.py on a misread read and on simulator failures
   * - V2
     - CI's cost. The reader's profile put 184 s of a read deck into subcircuit expansion, but
       that run lacked signoff's own ``.spiceinit``, which already sets ngbehavior=hsa, so CI
       paid about 25 s there. What CI pays is the hs mode's slower device load, an operating
       point of 100 to 200 s a deck, and the march's 1,301 ns of transient at 5 to 6 Newton
       iterations a point.
     - CI at 64 minutes against its 30-minute aim on this machine
     - Device bypass in the march and the write deck (not in the power and split decks, whose
       leakage it holds stale, nor in the read deck, where it moved one read at ff by 8 ps),
       signoff's hsa kept because the default mode picks other bins at exact W/L edges, and the
       tests and the three configurations run side by side.
     - doc/cpu_ledger.rst, each lever side by side with its figures; CI's printed wall and CPU
       time beside the run before
   * - K1
     - Supply at tt with the kit cells extracted from their layout: 312.4 uA against 260.
     - misses supply_current
     - Every kit cell simulated extracted; three measured attempts reach 275.1 uA at best.
     - supply_current_kit_layout; doc/failures/supply_kit_layout.rst
