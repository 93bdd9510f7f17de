Sense gate enable too slow through the half-cycle flag
======================================================

The sense gate's enable was first the read request AND first_half AND not early, where
first_half is the XOR of a toggle on the clk rise and its copy on the clk fall. The toggle had an
asynchronous reset (dfrtp), and its path through the XOR and an o211a reached the gate 0.04 ns
before its setup on the synthesised netlist and missed it by 0.30 ns once placed, at the slow
corner. The select flip-flops, which also fed the gate, had the port loads on their outputs.

The read request now has a flip-flop of its own (read_flop) whose reset clears it from about the
clk fall to the 7.5 ns phase_clk rise, first_half low and early high, so the gate's enable is
just read_q AND not early. The toggle is cleared through its D input instead of a reset. This is
also the request that the plan asks for, registered on the clk rise and cleared at 5.0 ns.
