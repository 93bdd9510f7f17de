# Hand-placed cells of the RTL
# The clock gates, the sense-enable loop, the slot flip-flops and the line drivers are kit
# cells instantiated in rtl/sequencer.sv. Repair must neither remove nor resize them,
# because the slot timing and the line drives were chosen with them.
set_dont_touch [get_cells {
  phase_inverter clk_buffer run_flop
  access_latch write_latch row_latch1 row_latch2 row_latch3 row_latch4
  clk_sample window_flop
  word_gate write_gate word_driver sense_gate sense_hold sense_driver
  pre_driver row_driver read0_flop read1_flop sel0_driver sel0_n_driver sel1_driver sel1_n_driver read_flop
  data_gate column_flop wen0_gate wen0_driver wen1_gate wen1_driver
}]

# clk_b is the whole clk tree, so repair must not buffer it.
set_dont_touch [get_nets clk_b]
