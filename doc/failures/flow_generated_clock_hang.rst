Timer hung on a generated clock at the write window
===================================================

The second sequencer's write pulse is the output of window_flop, so the first constraints
defined it as a generated clock (``create_generated_clock -source [get_pins window_flop/CLK]
-edges {1 3 9} [get_pins window_flop/Q]``) and timed the write data against it at wen0 and wen1.
With that one line the flow stopped in the floorplan's ``check_setup`` and used 15 CPU minutes
without finishing. The same hang came back in a plain OpenSTA run on the synthesised netlist with
only the two clocks and that generated clock, and with ``-divide_by 2`` on any flip-flop of the
design in its place, so it is not the edge list.

The write data are now timed by data checks instead, from the rise of each write enable at its
driver (``wen0_driver/Y``, ``wen1_driver/Y``) to every wd and wd_n port, 0.2 ns of setup, with a
multicycle of 1 that moves the zero-cycle reference to the 1.25 ns fall that opens the write
(``flow/constraint.sdc``). The flow then ran through in about 2 minutes.
