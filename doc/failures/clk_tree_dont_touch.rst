Clock tree synthesis on clk stopped at the RTL's own buffer
===========================================================

The second sequencer has no clock tree on clk. clk is buffered once by a clkbuf_4 in the RTL
(clk_buffer), and its output reaches every clk sink. The first run still pointed CTS at the clk
pin, which then fed five cells: the buffer, the clk sample, the precharge gate, the window select
and the data gate. TritonCTS counted five sinks, began an H-tree and failed with ODB-0370, because
it tried to move pre_driver's A1 pin and pre_driver is kept from repair with ``set_dont_touch``.
Marking the nets dont_touch did not stop it.

TritonCTS skips a root net with one sink (CTS-0041). Every clk load now hangs on clk_buffer, so
the clk pin has that one sink and the CTS step builds nothing. ``flow/pre_floorplan.tcl`` also
makes clk_b dont_touch, because the post-CTS repair tried to buffer it for the same paths. The
cost is the buffer's delay, about 0.33 ns at the slow corner, on the paths that use clk as data
(the clk sample and the window select), which the flow still meets.
