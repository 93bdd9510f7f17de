Stepping note taken for a failed sweep
======================================

Case
----

A write sweep whose operating point needed gmin stepping stopped the bench
with "Warning: Dynamic gmin stepping failed", although ngspice went on to
true gmin stepping, converged and returned every point of the sweep.

Cause
-----

The worker treated any line containing "failed" as a failed analysis. ngspice
prints that word when one stepping method gives up and the next takes over.

Fix
---

Only lines that end an analysis count as failures (error, aborted, interrupted,
iteration limit, timestep too small, singular, could not converge), and each
sweep must still return the points it was asked for and start from 0 V.

Run
---

The zero-shift test at ss with delvto set to the shift alone, which moves the
cell far enough from its corner to need gmin stepping in one sweep.
