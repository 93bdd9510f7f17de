Column selects late against the word line
=========================================

The column selects must reach the mux 0.2 ns before a read's word-line pulse reaches the
predecoder. A select flip-flop (dfxtp_1) followed by a buf_2 into the 40 fF select line arrived
0.006 ns late at the slow corner on the synthesised netlist, and a buf_4 did no better, because its
larger input slowed the flip-flop. Each select line now has its own dfxtp_4, which drives the
line directly (sel0, sel0_n, sel1, sel1_n), and the routed netlist meets the check.
