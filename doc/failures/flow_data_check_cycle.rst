Slot-gate checks timed against the wrong edge
=============================================

OpenSTA infers no clock-gating check on the plain NAND, AND and o21ai cells that
gate phase_clk in the sequencer, so ``flow/constraint.sdc`` gives each enable a
``set_data_check`` against the clock pin of its own gate. A data check is
zero-cycle. The first version therefore checked setup against the opening edge half
a phase_clk period before the launch and reported slack of -2.2 to -2.9 ns on the
synthesised netlist, for paths that have a full slot.

A setup multiplier of 1 and a hold multiplier of -1 on the enable pins move setup to
the next opening edge and hold to the closing edge of the launch. The checks on
gates whose clock pin is itself gated by a request (wen0_gate, wen1_gate, sense_gate
and the write input of word_driver) picked up data arrivals on the clock pin as
their reference, and were replaced by ``set_max_delay`` budgets from clk. The runs
were ``sta`` on ``build/sequencer.v`` with the slow Liberty and each version of the
constraints.
