Two write cells in one sweep
============================

Case
----

The first write-margin deck held both mirrored cells (writing 0 and writing 1),
each with its own word-line supply but swept by one source, so one DC sweep
served both regions. With the access device pg0 moved by +20 mV at ss, 1.62 V,
-40 C, the margin of the writing-1 cell came out 3 mV above its trend, where
the same cell alone gave a smooth 0.16 mV per mV of shift.

Cause
-----

Both cells are solved in one Newton iteration. At the step where one cell
flips, the large update of its nodes also moves the other cell, which sits
close to its own fold, and can knock it over early. The two cells share no
wire, only the solver.

Fix
---

A write worker holds exactly one cell and measures one region, and the two
regions run in two workers. The worker refuses a second write region.

Run
---

A sweep of the pg0 shift from 0 to 20 mV in 5 mV steps with both cells in
one deck, then with each cell in its own deck, both at ss.
