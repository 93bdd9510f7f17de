Floating data lines cut the first split after a long idle
=========================================================

The split bench starts from the operating point with precharge on and both
mux halves off, which is the state after a long idle. At tt, 1.62 V, -40 C
the operating point left dlb at 0.74 V while dl stayed at 1.62 V. When
column 0 was selected, the data line shared its charge with blb0 and pulled
it to 1.27 V, so the first read gave 1266 mV of split against 1673 mV for
the later reads. At -40 C every corner lost 50 to 410 mV on its first read
in the same way, and at 125 C less than 20 mV.

The data lines float whenever neither mux half is on, and the latch pair
with its tail off lets one side settle low through leakage and the
simulator's gmin. We tried a stacked tail pair to cut the leakage, and the
operating point still settled at 0.74 V, only on the other side, so the tail
is not the cause and the single tail device was kept.

No fix is in the blocks. Every read still clears the 100 mV row by more than
1.1 V, and the bench keeps the floating start as its worst case. A data line
that is precharged in idle cycles (its mux half on, or a precharge pair in
the sense amplifier on pre_n) would remove the error. The runs were
``signoff sim signoff/nunvex.toml split --corner tt,ss,ff,fs,sf --samples 0
--at vdd=1.62,1.98 --at temp=-40,125`` and plain ngspice copies of the bench
with the stacked tail.
