Split bench read the wrong sign on its third read
=================================================

The first split bench at tt, 1.8 V, 27 C printed ``split_mv = -5490``, which
is more than the supply can give. The expected data of the three reads was
built with ``vector(3)``, which in ngspice holds 0, 1 and 2 rather than three
zeros, so the third read got a sign factor of 3. We now measure each read
under its own names and write the sign of each split out by hand, which also
keeps a failed measure from reusing the value of an earlier read. The rerun
with ``signoff sim signoff/nunvex.toml split --corner tt --at temp=27
--samples 0`` printed 1798.5 to 1830 mV for the three reads.
