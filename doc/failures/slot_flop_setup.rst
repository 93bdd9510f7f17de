Slot flip-flop too slow for its half period at the slow corner
===============================================================

clk_sample_late resets to 1, so synthesis maps it to dfstp_1, the kit's flip-flop
with an asynchronous set. At the slow Liberty corner (ss_n40C_1v60) its clock to Q
takes 1.3 ns with its load, and its rising Q has only the 1.25 ns from the phase_clk
fall at 3.75 ns to the rise at 5.0 ns to reach clear_gate (slot_s2 rises) and
sense_first_gate and word_second_gate (slot_s1 falls). On the routed sequencer these
three enables miss their setup check by 0.53 to 0.65 ns with the 5% derate, the
0.1 ns gate margin and the 0.1 ns uncertainty (0.75 ns once the routed wires are read).
At the fast corner the pulse hand-overs, which the RTL gives one inverter delay of
overlap, miss the 0.05 ns hold margin by 0.01 to 0.02 ns. The effect is a
late edge rather than a glitch at clear_gate (precharge returns late), but a slot_s1
that falls after 5.0 ns opens word_second_gate again for a moment in a write, and
with it the word line.

The flow cannot mend it. Repair did not change the cell, and on an earlier routed
netlist, where dfstp_1 gave -0.53 ns, dfstp_2 and dfstp_4 in its place gave -0.55 and
-0.67 ns, because their clock to Q is no shorter. Even a flip-flop with a reset
(dfrtp_1, about 0.75 ns at this load) followed by the decoding and2 leaves the path
0.1 ns short, so the fix had to take the decoding gate out as well.

Attempts
--------

Each attempt changed ``rtl/sequencer.sv`` and reran ``flow/run.sh`` (slack with the routed
wires annotated, ``doc/failures/flow_wires_not_read.rst``) and the power bench at tt on the
synthesised netlist (``signoff sim signoff/nunvex.toml power --corner tt``), whose
supply_current row allows 260 uA and read 256.3 uA with the RTL as it stands.

1. The second sample stored inverted (clk_sample_late_n) and both samples without reset,
   so both map to dfxtp. The states are Gray coded, so each slot gate took both
   flip-flops on its own inputs (sense_first_gate an o211ai, clear_gate an and3b), and
   slot S1 itself held the write pulse across 2.5 ns. The write data were timed against
   wen, which the write drivers take last, from dfxtp_4 flip-flops behind a dlclkp_4; the
   select and row registers got a synchronous reset; access_q became a dfrtp_2; the
   precharge, row and select drivers became buf_8; phase_late got a clkbuf_1 for the sense
   hand-over; and the clock tree on clk was built of clkbuf_8 and clkbuf_16. The worst
   setup slack went from -0.650 through -0.192, -0.139, -0.035 and -0.022 to 0.000 ns
   (the word latch borrowing time, the first unlatched path at 0.058 ns), and hold to
   0.025 ns. The function bench at tt still read 64 words. The power bench gave
   281.3 uA, 21 uA over the limit.
2. The same slot logic with the cheaper parts of the rest: dfxtp_1 data registers behind
   a dlclkp_1, buf_4 on precharge and selects, buf_2 on row_en, no clkbuf_1 on phase_late.
   Setup was met (0.035 ns on the first unlatched path) and hold missed by 0.023 ns at the
   sense hand-over. The power bench gave 261.9 uA (261.6 uA with the drivers as they
   stand), still over the limit.
3. The second attempt with the write data back on resettable flip-flops gave 260.0 uA,
   with the request registers back on an asynchronous reset 261.1 uA, and with the
   write pulse back on word_second_gate 261.7 uA. Each of these gives back part of the
   setup slack that attempt 2 had gained (its data, select and row paths had 0.035 to
   0.07 ns), and none of them was timed.

Taking the pieces apart, the bigger drivers cost 10.2 uA, the strong write-data path
9.8 uA, the clkbuf_1 on the 400 MHz phase_late 2.4 uA, and the slot logic with its
synchronous resets about 2.5 uA at tt. The slow Liberty corner asks for short clock to Q and
strong drivers on every clk-launched output, because the clock tree on clk costs those paths
0.4 to 0.5 ns against the phase_clk-launched word-line pulse, and the supply row has 3.7 uA
to give. Both cannot be met with this sequencer, so the RTL stays as it was and the rows
flow_setup_slack and flow_hold_slack stay in ``signoff/pending`` with the figures of the
routed sequencer as it stands. The lever left is the one that the supply current already
needs, a change of the access scheme that takes the full bitline swing out of the supply
current, which gets its own design review.

Resolution
----------

The second sequencer (``rtl/sequencer.sv``) takes the structure apart instead. Every gate enable
is launched a whole phase_clk period before its gate opens, by an edge of the same polarity, a
write's word line is one window from one flip-flop, clk has one buffer and no tree, and the
request reaches the word line through latches that are open while clk is low. The routed netlist
meets setup and hold at both Liberty corners (``doc/routed_sequencer.rst``), and both rows have
left ``signoff/pending``.
