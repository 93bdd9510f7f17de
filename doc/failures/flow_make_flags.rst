The flow bench failed under make -j
===================================

``make check`` now runs pytest and the three ``signoff run`` side by side through a sub-make with
``-j 4``. In the first CI run of that change (commit 45e3f8a, on a clean clone) the flow bench
exited at once, and flow_setup_slack, flow_hold_slack and flow_route_violations got no value:
the stock flow's make stopped on "No rule to make target ... 2_1_floorplan.sdc" while it was
still writing the floorplan's first files.

The sub-make's ``MAKEFLAGS`` (with ``-j`` and its job server) passed through signoff into
``flow/run.sh`` and from there into OpenROAD-flow-scripts' own make, which then ran its rules in
parallel, and those rules are not written for it. ``flow/run.sh`` now clears ``MAKEFLAGS``,
``MFLAGS``, ``GNUMAKEFLAGS`` and ``MAKELEVEL`` before it calls the flow, which then runs as it did
under a serial ``make check``. ``make -j 4 --output-sync=target flow`` then gave the same
figures as before (setup slack 0.000 ns, hold slack 0.1442 ns, no route violation).
