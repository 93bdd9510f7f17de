Unresolved latch near its trip point
====================================

Within about 0.3 mV of a sample's offset, out and out_n of the sense
amplifier were both still high 1.2 ns after sae. A bisection that reads a
plain logic level would then take an unresolved step as a 0, and the bracket
would move the wrong way.

benches/sa_offset.sp takes the higher of the two outputs at each step, and
prints offset_mv only when the runs at the two ends of its +-80 mV search
range have both resolved fully to opposite reads. tests/test_sa_offset.py puts
a known 10 mV source in series with dl and checks that the offset moves by
exactly that, and that a shift outside the range prints no offset.
