Clock tree on phase_clk reversed the slot-gate order
====================================================

The sequencer builds its own phase clocks: phase_n is phase_clk through one kit
inverter, and phase_late is phase_n through one more. A write pulse passes from
word_first_gate (on phase_n) to word_second_gate (on phase_clk) at 2.5 ns, and the
RTL relies on phase_clk reaching word_second_gate before phase_n falls at
word_first_gate. The first routed netlist had a stock clock tree on phase_clk as
well as on clk. The tree builder split phase_clk into a register branch (through
the inverters) and a gate branch, and put three delay buffers on the gate branch to
balance the two. At the slow corner phase_clk then rose at word_second_gate at 0.96
ns while phase_n had fallen at word_first_gate at 0.71 ns, so every write pulse had
a dip of about 0.25 ns at 2.5 ns.

The logic testbench on that netlist (``benches/logic.sh gates
build/flow/results/sky130hd/sequencer/base/6_final.v``) failed 360 checks, every one
a wl_en and wen edge at 2.5 ns in a write. The read bench at ss on its transistor
netlist printed access times of 5.23 to 35.2 ns, and the power bench at tt 595.2 uA.
That netlist has ten clkbuf_8 cells on phase_clk, which switch at 400 MHz, but the run
did not separate their share of the current.

The tree is now built on clk alone (``CTS_ARGS`` with ``-clk_nets clk`` in
``flow/config.mk``), and the RTL's own cells on the phase paths are kept from repair
by ``set_dont_touch`` (``flow/pre_floorplan.tcl``), so phase_clk reaches its gates
through its port buffer and one phase_inverter with no clones. The two hand-overs
are now checked in ``flow/constraint.sdc`` by same-edge data checks, which read
-0.369 ns on the old netlist at the slow corner. On the final netlist the logic
testbench passes, and the hand-overs keep 0.02 and 0.04 ns at the slow corner and
miss by 0.01 and 0.02 ns at the fast one, against a hold uncertainty of 0.05 ns.
Their whole margin is one inverter delay, about 30 to 40 ps at the fast corner, so
the RTL leaves less than the uncertainty there (``doc/routed_sequencer.rst``). The
runs were ``flow/run.sh``, the logic testbench above, and ``signoff sim
signoff/nunvex.toml read --corner ss`` and ``power --corner tt`` in a copy of the
project with each routed netlist in place of ``build/sequencer.spice``.
