Word-line rise too coarse to time at CI's step
==============================================

Case
----

The datasheet's read plot measured the 10-90% rise of wl15 at ss, 1.62 V, -40 C from the
waveforms of the read deck, and got 210 ps. The architecture asks for a rise under 150 ps at tt,
so the figure looked like a miss at the slow corner.

Cause
-----

The read deck runs at CI's setting, with steps of up to 100 ps. In the written waveform the
word line goes from -0.03 V to 0.49 V to 1.33 V to 1.60 V on successive points 100 ps apart, so
the 10% and 90% crossings are each interpolated across a whole step, and the figure carries an
error of the order of that step.

Fix
---

``scripts/plots.py`` times only 50% crossings, interpolated as ngspice's own measures are, which
give the same access (3.677 ns) as the CI run. The rise time is not quoted. A rise figure needs a
run with a step of 10 ps or less (``doc/access_convergence.rst`` gives the cost of such runs).

Run
---

``make doc/read_ss.png``, which runs ``signoff sim scripts/plots.toml read_waves --corner ss``,
and the written table ``build/plots/read/spec/read_waves/ss/read_waves.txt`` read around 62 ns.
