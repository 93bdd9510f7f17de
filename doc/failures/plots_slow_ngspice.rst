Plots left in the ngspice session
=================================

Case
----

The is_write bench at ss took 0.24 s of CPU for each margin, three times the
0.08 s that a short run of the same worker measured, and each ngspice process
had grown to 1.3 GB after about 1,300 margins.

Cause
-----

Every DC sweep in an interactive ngspice session leaves a new plot with its
vectors, and the session keeps them all. The growing plot list slows every
later analysis.

Fix
---

The worker destroys all plots after it has written each sweep to its table
file. A worker now holds between 0.08 and 0.09 s a margin over 400 margins.

Run
---

``signoff sim signoff/nunvex.toml is_write --corner ss`` with 800 samples a
region, stopped after six minutes, and the same worker timed over four blocks
of 100 margins after the fix (the bench then took 100 s).
