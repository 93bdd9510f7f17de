Model's word line and sense enable fixed to the clock
=====================================================

Case
----

The model placed the word line at clk + t_wl and sense enable at clk + t_sae, whatever
edge the sequencer gave. With the planted logic fault (the sense latch sampling slot_s0, so
that sae opens at 1.25 ns) the model still read correctly in 3.705 ns at ss, where the
transistors would fire the amplifiers before the word line reaches 50%.

Cause
-----

The delays were counted from the clock edge, so the sequencer's own edge only had to come
before the characterised time.

Fix
---

The model applies t_wl - 1.25 ns after the sequencer's word-line edge and t_sae - 2.5 ns
after its sense-enable edge, the parts of each delay that lie after the phase_clk edge
that opens it. A sequencer that opens a gate in the wrong slot now moves the word line or
sense enable with it, and the model's own check of sense enable against the word line
sees it. Parameters that lie before their edge stop the model.

Run
---

``model/model_tb.sv`` in Icarus with the ss parameters, on the RTL with and without
``tests/faults/early_sense_enable.patch``.
