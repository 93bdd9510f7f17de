# Sequencer constraints, read by the flow and by flow/timing.tcl

current_design sequencer

# Clocks
# phase_clk rises on every clk rise, so the two are timed as one synchronous family. The
# pins may be up to 0.1 ns apart either way, which the inter-clock uncertainty carries on
# top of 0.05 ns of jitter.
create_clock -name clk -period 10.0 -waveform {0 5.0} [get_ports clk]
create_clock -name phase_clk -period 2.5 -waveform {0 1.25} [get_ports phase_clk]
set jitter 0.05
set skew 0.1
set_clock_uncertainty $jitter [all_clocks]
foreach {from to} {clk phase_clk phase_clk clk} {
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] [expr {$jitter + $skew}]
}
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Sense enable loop
# The a21oi holds sense enable through its own A1 input, so that arc is cut. The set arc
# (B1, the sense gate's pulse) and the reset arc (A2, clk) are timed.
set_disable_timing -from A1 -to Y [get_cells sense_hold]

# Request latches into the access window
# window_flop samples on every phase_clk fall, but access_l and write_l matter only at the
# 8.75 ns fall (a read's window) and at 1.25 ns (a write's), because clk_seen is high at the
# 3.75 and 6.25 ns falls and holds the window shut. The latches open at the clk fall, so the
# first fall that uses them is 8.75 ns, the second after it.
set request_latches [get_pins {access_latch/Q write_latch/Q}]
set_multicycle_path -setup 2 -through $request_latches -to [get_pins window_flop/D]
set_multicycle_path -hold 1 -through $request_latches -to [get_pins window_flop/D]

# write_l enables the word gate only at its 1.25 ns opening. At the 6.25 and 8.75 ns
# openings the window is low, so the gate is shut whatever write_l does.
set_multicycle_path -setup 3 -through [get_pins write_latch/Q] -to [get_pins word_gate/GATE]
set_multicycle_path -hold 2 -through [get_pins write_latch/Q] -to [get_pins word_gate/GATE]

# Row address before the next write opens
# The row latches reopen at the clk fall, so a write's window must have closed by then, or
# the word line of the next row would flash. This is a hold of the window against the fall.
# A data check pairs each launch with the reference edge before it (the 6.25 ns fall with
# the 5.0 ns clk fall), so its setup is one phase_clk period less 0.05 ns, which times the
# window's close at 3.75 ns against the 5.0 ns fall with 0.05 ns to spare.
set_data_check -fall_from [get_pins row_latch1/GATE_N] -fall_to [get_pins write_gate/A] -setup -2.45

# write_l changes only while clk is low, when the window is shut (3.75 to 8.75 ns) or
# clk_seen is low (6.25 to 11.25 ns), so it never moves the write window. Its arc through
# write_gate is cut, so it cannot stand in as an edge of the window.
set_disable_timing -from B -to X [get_cells write_gate]

# Write column before the write window
# column_q comes from the data clock on the clk rise, and the write window opens at the
# 1.25 ns fall, so it must reach the enable gates first. The same pairing applies, the clk
# rise with the 8.75 ns fall before it.
foreach pin {wen0_gate/A_N wen1_gate/A} {
  set_data_check -rise_from [get_pins write_gate/X] -to [get_pins $pin] -setup -2.45
}

# Inputs
# The compensator drives ce, we, addr, din and rst_n from its own clk registers. rst_n is
# timed like the others, so its release reaches the reset flip-flop before the clk rise.
set inputs [get_ports {rst_n ce we addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_input_delay -max 5.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

# The write data and column registers are clocked through the write gate, about 1 ns
# behind the clk pin at the slow corner, so din and addr[0] must hold 1.5 ns after the
# clk rise. A controller's own clk registers hold longer than that at that corner.
set_input_delay -min 1.5 -clock clk [get_ports {din[*] addr[0]}]

# Reset removal
# If rst_n rises so soon after a clk rise that run_flop still sees the release there, the
# next access is performed whole instead of dropped whole, because the request latches take
# run_n only while clk is low. Recovery against the next rise is timed.
set_false_path -hold -from [get_ports rst_n] -to [get_pins {run_flop/RESET_B run_flop/D}]

# run_n gates the data gate, so data_clk has no edge on the clk rise that releases it, and
# the data registers' removal check against that rise has nothing to check.
# run_n rises after the clk rise that releases reset, while access_l is still low, so
# window_flop samples 0 at the 1.25 ns fall whether it is still held or already released.
set_false_path -from [get_pins run_flop/CLK] -to [get_pins window_flop/RESET_B]

set data_resets {}
foreach pin [get_pins -of_objects [get_nets data_clk]] {
  set reset [get_pins -quiet [get_full_name [get_cells -of_objects $pin]]/RESET_B]
  if { [llength $reset] } { lappend data_resets $reset }
}
set_false_path -hold -from [get_pins run_flop/CLK] -to $data_resets

# Outputs
# Loads of the macro's lines, each the wire estimate of cells/array.spice or
# cells/macro.spice plus the gates it drives at about 1.5 fF a micron of width
set_load 0.0067 [get_ports {wd[*] wd_n[*]}]
set_load 0.049 [get_ports {wen0 wen1}]
set_load 0.040 [get_ports {sel0 sel0_n sel1 sel1_n}]
set_load 0.039 [get_ports pre_n]
set_load 0.018 [get_ports {ra[*]}]
set_load 0.024 [get_ports {row_en wl_en}]
set_load 0.140 [get_ports sae]

# Row, column select and precharge release must reach the predecoder and the mux 0.2 ns
# before a read's word-line pulse, so they are timed against wl_en as a clock forwarded
# from the phase_clk fall. A write's window opens later than that pulse, so the read
# is the binding case. This clock is created once the tree is built, because only then
# is its latency real. The write data need only be on the write drivers 0.2 ns before
# their own enable, which the drivers take last, so each gets a data check against the
# rise of wen0 and wen1 at their drivers. A data check is zero-cycle, so the multicycle
# of 1 moves its reference from the 8.75 ns fall to the 1.25 ns fall that opens the
# write. The references through write_l and column_q are no edges of wen, because
# both change only while the window is shut.
set registered [get_ports {pre_n sel0 sel0_n sel1 sel1_n}]
set latched [get_ports {row_en ra[*]}]
set write_data [get_ports {wd[*] wd_n[*]}]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  create_generated_clock -name word_pulse -source [get_ports phase_clk] -divide_by 1 -invert \
    -master_clock phase_clk [get_ports wl_en]
  set_propagated_clock [get_clocks word_pulse]
  set_output_delay -max 0.2 -clock word_pulse [concat $registered $latched]
  set word_clock word_pulse
} else {
  set_output_delay -max 0.2 -clock phase_clk -clock_fall [concat $registered $latched]
  set word_clock phase_clk
}

# The row latches change only while clk is low, and the word line opens only at 1.25 ns,
# so their first binding word-line edge is the one a whole cycle after the clk fall.
set_multicycle_path -setup 3 -from [get_clocks clk] -through [get_pins {access_latch/Q row_latch*/Q}] \
  -to [get_clocks $word_clock]
set_multicycle_path -hold 2 -from [get_clocks clk] -through [get_pins {access_latch/Q row_latch*/Q}] \
  -to [get_clocks $word_clock]
foreach data $write_data {
  foreach half {0 1} {
    set_data_check -rise_from [get_pins wen${half}_driver/Y] -to $data -setup 0.2
  }
}
set_multicycle_path -setup 1 -to $write_data

set_output_delay -min 0.0 -clock clk -add_delay [concat $registered $latched $write_data]

# pre_n falls (precharge on) after the clk fall and after sae, which feeds its gate, so the
# sense latch is shut before the lines rise. No word line opens until 1.25 ns of the next
# cycle, so the fall has no word-line edge to meet. The read bench measures sae falling to
# precharge starting at the far column instead.
set_false_path -setup -fall_to [get_ports pre_n]

# In a read, sae rises while pre_n is already high from the clk rise, so its rise never
# moves pre_n, and the word-line edge at 3.75 ns that it would be paired with is gated off.
set_false_path -setup -rise_through [get_pins pre_driver/B1] -rise_to [get_ports pre_n]
