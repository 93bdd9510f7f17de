Routed sequencer timed without its wires
========================================

Case
----

The first timing script of the flow (``flow/timing.tcl``) called ``extract_parasitics``
and went straight on to the reports. ``report_parasitic_annotation`` on the same routed
database then gave 116 unannotated drivers, so OpenSTA had timed every net as a bare pin
load. With the wires read in, the slow corner's worst setup slack moved from -0.650 to
-0.753 ns and the fast one from 0.522 to 0.472 ns.

Cause
-----

OpenRCX extracts into the database, but OpenSTA only sees parasitics that are written
out and read back (or read from a SPEF), as the flow's own final report does.

Fix
---

``flow/timing.tcl`` reads the SPEF that the flow writes beside its final database
(``6_final.spef``) and prints ``report_parasitic_annotation``. ``flow/figures.py`` stops
with an error unless both the unannotated and the partially unannotated counts are
printed and zero, and ``tests/test_flow_figures.py`` holds it to that.

Run
---

``openroad -exit flow/timing.tcl`` on ``build/flow/results/sky130hd/sequencer/base``
at both corners, with and without the SPEF.
