# Hand-placed cells of the RTL
# The pulse edges and the line drivers are kit cells instantiated in rtl/sequencer.sv.
# Repair must neither remove nor resize them, because the slot timing and the line
# drives were chosen with them, and the floorplan's own repair removes buffers.
set_dont_touch [get_cells {
  phase_inverter phase_delay
  word_latch word_first_gate word_second_gate word_driver
  sense_first_gate sense_latch sense_second_gate sense_or sense_gate sense_driver
  clear_gate pre_driver row_driver
  sel0_driver sel0_n_driver sel1_driver sel1_n_driver
  wen0_gate wen0_driver wen1_gate wen1_driver
}]
