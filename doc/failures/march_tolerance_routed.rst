March tolerance missed a write with the first sequencer routed
==============================================================

The macro deck (``benches/macro.sp``) runs its 128-cycle march at reltol 3e-3 and trtol 20
with steps up to 1 ns, a setting checked against the default one on the synthesised
sequencer. With the first sequencer routed and its wire capacitance in its place,
``signoff sim signoff/nunvex.toml macro --corner tt,ss,ff,fs,sf -j 5 --out build/runs/macro``
read 64 words of 64 at ss, ff, fs and sf, but 49 at tt: every word written to 0x00 in the
middle of the march (a write right after a read of the same word) read back 0xFF at its end,
but one.

A cut-down deck of the same march on addresses 0 to 3 (eight cycles of read then write, then
four reads; ``build/debug_tt2``) shows the cause. In the write of 0x00 to address 1 the data
gate's clock (``data_clk``) rises normally at 50.3 to 51 ns, the D input of the write-data
flip-flop has been 0 for 4.5 ns, but its output ``wd0`` stays at 1.8 V in the deck's setting,
and falls to 0 at 51 ns in the default setting. ``data_clk`` is the dlclkp_1 output that now
drove the eight flip-flops through 9.4 fF of routed wire, and rose in about 0.6 ns.

.. list-table::
   :header-rows: 1

   * - setting of the cut-down deck at tt
     - words read correctly (of 8)
   * - reltol 3e-3, trtol 20, steps up to 1 ns (the macro deck's)
     - 6
   * - default
     - 8
   * - reltol 3e-3, trtol 20, no step limit
     - 8
   * - reltol 3e-3, default trtol, steps up to 1 ns
     - 8
   * - default reltol, trtol 20, steps up to 1 ns
     - 8

So the circuit writes, and the failure is the deck's integration error, which only the three
relaxations together produce. The read and write benches, which keep the default setting,
meet their rows at every corner with the routed sequencer (``doc/routed_sequencer.rst``).

This was the first sequencer's routed netlist. The second one clocks its write data through an
AND of clk_b with the two request latches (and3_2), and its march reads 64 words of 64 at every
corner in the deck's own setting (CI run of b83eec8), so the setting is kept. The margin is a
numerical one, though, so any change of the data clock's drive or load must be followed by the
march at every corner.
