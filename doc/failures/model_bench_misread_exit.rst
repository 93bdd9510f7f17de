Model bench stopped on a read that came out wrong
=================================================

Under the planted fault ``tests/faults/wordline_pullup_minimum.patch`` (the word-line driver's
pull-up at 0.42 um in place of 4 um) the model bench measured t_wl 2.968 ns at ss, well over the
2.45 ns of model_word_line, and then exited 1. Its cut-down transistor read no longer read the
far cell: the far word line peaked at 1.28 V, the split at sense enable was 20 mV, and dout7 never
rose, so the measure of its 50% crossing failed and the bench took the failed measure for a
broken simulation. signoff then had no value for model_word_line, and the fault counted as not
caught (CI run of 1978c42 on this machine, and every run since 5fbae0d).

A read that returns wrong data is what the design did, not a tool failure. The bench now judges
each read and write by its level at a fixed time (dout7 9.5 ns after clk, the far cell after its
write pulse), measures edges only where they took place, and prints the counts as figures with
rows of their own. It exits non-zero only when ngspice or Icarus fails, a file is missing or a
figure can't be read. Under the fault it prints t_wl 2.968 ns and transistor_reads_ok 1, so
model_word_line catches the fault with a value and transistor_reads fails beside it.
