Extraction made the macro benches a third slower
================================================

The extracted column carries 438 capacitors, most of them coupling capacitors between
neighbouring nets, against 107 devices, so the array gains about 7,000 capacitors. At tt the read
bench took 170 CPU seconds with the extracted column against 119 s on the schematic, and the
macro march 2,028 s against about 1,600 s. At that rate the five macro corners alone would have
used most of the 12,000 CPU seconds that CI may spend.

The charge of every capacitor takes part in ngspice's truncation-error check. Loosening that
check (trtol) saved more than loosening reltol alone, 1,394 s against 1,563 s at tt, so the extra
steps seem to come from there. The march only asks whether each word reads back, so its deck now runs at reltol 3e-3
and trtol 20 with steps of up to 1 ns. That took it to 1,394 s at tt, and its 768 dout samples
came out within 0.1 uV of the run in the default setting. The timing benches keep the default
setting. Lumping every coupling capacitor to ground would have saved another 20% on the read
bench, and was not done, because it would have simulated a netlist other than the one that
signoff extracts and checks.
