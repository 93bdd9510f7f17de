Model bench read both bitlines 300 mV low
=========================================

Case
----

The first transistor read of the model bench at ss, 1.62 V, -40 C agreed with the model within
1%, but both bitlines of the far column stood at 1.31 V instead of 1.62 V when the word line
opened. Under the planted word-line fault, whose split is some 50 mV, the read then gave no
access time at all.

Cause
-----

The bench starts the cells and the output latch from ``.ic`` lines and left the data lines and the
amplifier's latch nodes to the operating point. While sense enable is low the latch's loads are
off, so both data lines floated near ground, and when the read opened the mux they took about
300 mV off both bitlines by charge sharing. In the macro the data lines are restored to vdd
through the mux at the end of every read, so this first read was not one the macro ever makes.

Fix
---

The read deck of ``benches/model_bench.py`` now starts the data lines and the latch nodes at vdd.
The bitlines then stand at 1.62 V when the word line opens, the clean read splits 1591 mV, and the
read under the fault splits 66 mV and still reads correctly.

Run
---

``signoff sim signoff/nunvex.toml model --corner ss --out build/model_ss``, and the same command
in a copy of the project with ``tests/faults/wordline_pullup_minimum.patch`` applied.
