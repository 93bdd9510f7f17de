Systematic offset from the latch routing
========================================

The first extraction of the sense amplifier gave -3.7 mV of offset at tt with
no mismatch, against -0.06 mV on the schematic. Equalising the capacitance of
s and sb in a copy of the extracted netlist brought it to -0.02 mV, so the
routing was the cause. Side sb had 0.05 fF more coupling to the tail, side s
had 0.06 fF more to vdd (a track over the n-well), and the two sides differed
by 0.02 fF of coupling to sae, which matters most because sae moves during the
decision.

The tail strap was moved further away, the s track was moved off the n-well,
the sae track was put midway between the two cross-coupling tracks, and each
cross-coupling track now crosses one isolation gate line. The offset with no
mismatch is now +0.29 mV, from ``signoff sim signoff/sense_amp.toml sa_offset
--corner tt --samples 0`` (extracted).
