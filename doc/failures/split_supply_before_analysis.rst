Split bench read the supply before any analysis
===============================================

Every run of the first split bench, at tt, 125 C and in 20 mismatch samples,
was voided by ``Error: RHS "0.5*v(vdd)" invalid`` followed by a malformed
``alterparam`` line. The control section took the 50% threshold from
``v(vdd)`` before the first transient, when no vector exists yet. The
threshold is now taken from ``v(vdd)[0]`` after the short transient that
places sense enable, and the 0.85 ns target is read from the deck's own
parameter through ``.csparam``. The bench then ran at tt and ss with read_ok = 1.
