Unresolved latch near its trip point
====================================

Within about 0.3 mV of a sample's offset, out and out_n of the sense
amplifier were both still high 1.2 ns after sae. A bisection that reads a
plain logic level would then take an unresolved step as a 0, and the bracket
would move the wrong way.

benches/sa_offset.sp takes the higher of the two outputs at each step, and
prints offset_mv only when the two final bracket runs have both resolved
fully.
