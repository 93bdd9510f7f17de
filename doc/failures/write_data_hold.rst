Write data hold behind the data gate
====================================

The write data registers are clocked only in writes, through a gate on clk. With the kit's
clock-gate cell (dlclkp) the data clock reached the registers about 0.83 ns after the clk pin
at the slow Liberty corner, so din changing 0.5 ns after the clk rise (the earlier minimum input
delay) missed hold by 0.34 ns, and the flow's repair then failed to put a buffer at the din
ports. An AND of clk_b with the two request latches, which are shut while clk is high, took the
dlclkp out, but with placement the data clock still arrived about 1 ns after the pin.

Two other fixes were weighed and not taken. Latching din while clk is low costs nine more latches
clocked every cycle, about 10 uA, and clocking the registers every cycle with an enable costs
about 20 uA, both against a supply budget with little room. The hold requirement is therefore
part of the interface: din and addr[0] must hold 1.5 ns after the clk rise, which a controller's
own clk registers do at the slow corner, and every other input 0.5 ns. ``flow/constraint.sdc``
times both, and ``doc/datasheet.rst`` states them.
