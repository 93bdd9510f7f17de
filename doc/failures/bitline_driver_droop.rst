Bitline droop through a weak bench driver
=========================================

Case
----

With the bitlines of the read butterfly held high by sky130_fd_sc_hd__inv_2,
the read SNM came out 311 mV at sf, 1.62 V, 125 C, and 383 mV at ff, 1.98 V,
125 C. With inv_16 it was 303 mV and 373 mV.

Cause
-----

The read current of the low storage node flows through the driver's PMOS, so
the bitline droops below vdd by tens of millivolts. A lower bitline disturbs
the low node less and the eye grows. The write margin depends in the same way
on the driver that pulls the low bitline, by 18 mV between inv_2 and inv_16
at ss.

Fix
---

The butterfly holds its bitlines with inv_8, which is within 1.3 mV of inv_16.
The write bench pulls its low bitline with inv_8 and holds the high one with
inv_4, which leaves the margin within 3 mV of inv_16 drivers both at zero
shift and at the failure point (0.06 sigma of the access device). Word lines
draw no current and use inv_1.

Run
---

The butterfly at sf and ff, and the write margin at ss at zero shift and at
the failure point, with inv_16, inv_8, inv_4 and inv_2 drivers.
