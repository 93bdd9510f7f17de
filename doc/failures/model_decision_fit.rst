Model's decision time fitted only at large splits
=================================================

Case
----

The model bench fitted the latch's decision time, t_sense + tau ln(split_ref / split), from
two runs of the extracted amplifier at the working split (1458 mV at ss) and a quarter of
it. That gave tau = 3.5 ps, so the model read any split above its 1.25 mV resolution in
about 0.37 ns. The same sense deck at ss decided in 0.430 ns at 40 mV, 0.505 ns at 20 mV,
0.765 ns at 5 mV and 0.970 ns at 2.5 mV, so a small split read up to 0.6 ns late (16% of
access) would have passed as on time.

Cause
-----

The decision time of a latch is flat at large splits and grows only near its offset.
Two points far above the offset give the flat part alone.

Fix
---

The slope is now fitted between the working split and 20 mV, and the bench hands the model
that lower end as ``split_low_mv``. The model drives dout unknown, with a message, for a
read whose split lies below it, rather than extrapolating the fit. A test
(``tests/test_model.py``) raises ``split_low_mv`` above the budget split and expects the
read to fail.

Run
---

The sense deck of ``benches/model_bench.py`` at ss with its timing measures, at 2.5, 5,
20, 40 and 1458 mV.
