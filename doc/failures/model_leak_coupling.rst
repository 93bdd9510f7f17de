Cell leak swamped by the bitline ramp
=====================================

Case
----

The model bench first measured the leak of the 15 unaccessed cells on the held bitline of the bit
pair whose other bitline it ramps to find the read current and the bitline capacitance. It gave
0.040 uA a cell at ss, -40 C and 0.058 uA at ff, 125 C, nearly the same at both ends of the
temperature range. Taken over a window before the ramp instead, it came out negative at ff
(-0.006 uA).

Cause
-----

Subthreshold leak grows by orders of magnitude from -40 C to 125 C, so a flat figure cannot be
leak. About 2.5 fF of latch and wiring couple the ramped bitline into the held one, and at
0.3 V/ns that is 0.75 uA, twenty times the true leak of all 15 cells. Before the ramp, the
settling of the floating nodes left currents of a few nA, still larger than the leak.

Fix
---

The leak now comes from a column of its own with both bitlines held at vdd, every word line off
and every cell holding 1, as the current of the bitline that the cells pull less that of the other,
which carries the same write-driver and junction leak. It gives 60 pA a cell at ff, 125 C and
86 pA at sf, 125 C, and a few pA or less, either sign, at the cold and typical corners, which is
within the simulator's current tolerance.

Run
---

``signoff sim signoff/nunvex.toml model --corner ff --out build/model_ff`` and the same at ss.
