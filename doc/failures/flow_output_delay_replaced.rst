Output budget silently replaced by the hold constraint
======================================================

``flow/constraint.sdc`` times the registered outputs against the word-line pulse
with ``set_output_delay -max`` on one clock, and gives them a hold bound with
``set_output_delay -min`` on clk. Written without ``-add_delay``, the second command
replaced the first, because an output delay on another clock overrides every earlier
one on the port. The outputs had no setup check, and ``report_checks -to ra[4]``
printed "No paths found" while ra[4] came 0.1 ns after the word-line pulse at the
slow corner.

The hold bound now carries ``-add_delay``, and the same report shows the ra[4] path
against the wl_en clock forwarded from the phase_clk fall. The run was ``openroad``
with ``flow/timing.tcl`` on the routed design, before and after the change.
