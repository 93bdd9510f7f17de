# Sequencer constraints, read by the flow and by flow/timing.tcl

current_design sequencer

# Clocks
# phase_clk rises on every clk rise, so the two are timed as one synchronous family.
create_clock -name clk -period 10.0 -waveform {0 5.0} [get_ports clk]
create_clock -name phase_clk -period 2.5 -waveform {0 1.25} [get_ports phase_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Slot gates
# Each gate passes phase_clk, phase_n or a pulse made from them while its enable holds
# still. OpenSTA infers no gating check on these plain NAND, AND and o21ai cells, so
# each enable gets a data check against the clock pin of its own gate. A data check is
# zero-cycle, which puts the setup reference half a phase_clk period before the launch,
# so setup is moved to the next opening edge and hold to the closing edge of the launch.
set gate_setup 0.1
set gate_hold 0.05
set gated {}

proc gate_check { clock_pin enable_pin opening closing } {
  upvar gate_setup gate_setup gate_hold gate_hold gated gated
  set_data_check -${opening}_from [get_pins $clock_pin] -to [get_pins $enable_pin] \
    -setup $gate_setup -clock phase_clk
  set_data_check -${closing}_from [get_pins $clock_pin] -to [get_pins $enable_pin] \
    -hold $gate_hold -clock phase_clk
  lappend gated $enable_pin
}

# AND-type gates open on the rising clock pin
foreach gate {word_first_gate sense_second_gate word_second_gate clear_gate} {
  gate_check $gate/A $gate/B rise fall
}
gate_check sense_first_gate/A1 sense_first_gate/B1 rise fall

# sense_first_gate passes phase_clk OR phase_late, so slot_s1 must also hold until
# phase_late falls, one inverter after the slot flip-flops are clocked.
set_data_check -fall_from [get_pins sense_first_gate/A2] -to [get_pins sense_first_gate/B1] \
  -hold $gate_hold -clock phase_clk

# Request enables
# ce_q, we_q and the column bits move only on clk and enable the pulses of their own
# access, which open at 1.25 ns (word line, write drivers) and 2.5 ns (sense enable,
# second write slot). Every pulse of the previous access has closed by 5.0 ns, so only
# the opening edge binds. The budgets count from the register's clock pin and leave
# both latencies out, because the pulse reaches these gates about as late after its
# phase_clk edge (0.49 ns at the slow corner) as clk reaches the registers (0.43 ns).
set_max_delay 1.25 -ignore_clock_latency -from [get_clocks clk] -to [get_pins {wen0_gate/B wen1_gate/B}]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks clk] -to [get_pins {sense_gate/B word_driver/A2}]
set_false_path -hold -from [get_clocks clk] -to [get_pins {wen0_gate/B wen1_gate/B sense_gate/B word_driver/A2}]

# OpenSTA warns (STA-1551) that these pins are no endpoints, but it applies the
# multipliers to their data checks.
set_multicycle_path -setup 1 -to [get_pins $gated]
set_multicycle_path -hold -1 -to [get_pins $gated]

# Pulse hand-over
# A write pulse passes from word_first_gate to word_second_gate at 2.5 ns, and a read's
# sense enable from sense_first_gate to sense_second_gate at 3.75 ns. Each gate that
# takes over must open before the one that hands over closes, that is phase_clk must
# rise at word_second_gate before phase_n falls at word_first_gate, and phase_n must
# rise at sense_second_gate before phase_late falls at sense_first_gate. Both are
# clock-to-clock checks on the same edge, hence the hold multiplier of -1.
set_data_check -rise_from [get_pins word_second_gate/A] -fall_to [get_pins word_first_gate/A] \
  -hold 0.0 -clock phase_clk
set_data_check -rise_from [get_pins sense_second_gate/A] -fall_to [get_pins sense_first_gate/A2] \
  -hold 0.0 -clock phase_clk
set_multicycle_path -hold -1 -to [get_pins {word_first_gate/A sense_first_gate/A2}]

# Precharge release
# access_clear can fall only at the phase_clk fall at 6.25 ns that ends slot S2, so its
# release of access_q comes one phase_clk period before the 8.75 ns edge that the
# timer assumes.
set_multicycle_path -setup -start 2 -through [get_pins clear_gate/X]
set_multicycle_path -hold -start 1 -through [get_pins clear_gate/X]

# Inputs
# The compensator drives ce, we, addr and din from its own clk registers.
set inputs [get_ports {rst_n ce we addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y $inputs
set_input_delay -max 5.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

# Outputs
# Row, column select and precharge release must reach the predecoder and the mux
# 0.2 ns before the word-line pulse, so they are timed against wl_en as a clock
# forwarded from the phase_clk fall. The write data need only be on the write drivers
# 0.2 ns before their own enable (wen0, wen1), which the drivers take last. These
# clocks are created once the tree is built, because only then are their latencies real.
set registered [get_ports {pre_n row_en sel0 sel0_n sel1 sel1_n ra[*]}]
set write_data [get_ports {wd[*] wd_n[*]}]

# Loads of the macro's lines, each the wire estimate of cells/array.spice or
# cells/macro.spice plus the gates it drives at about 1.5 fF a micron of width
set_load 0.0067 [get_ports {wd[*] wd_n[*]}]
set_load 0.049 [get_ports {wen0 wen1}]
set_load 0.040 [get_ports {sel0 sel0_n sel1 sel1_n}]
set_load 0.039 [get_ports pre_n]
set_load 0.018 [get_ports {ra[*]}]
set_load 0.024 [get_ports {row_en wl_en}]
set_load 0.140 [get_ports sae]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  create_generated_clock -name word_pulse -source [get_ports phase_clk] -divide_by 1 -invert \
    [get_ports wl_en]
  set_propagated_clock [get_clocks word_pulse]
  set_output_delay -max 0.2 -clock word_pulse $registered
  foreach half {0 1} {
    create_generated_clock -name write_pulse$half -source [get_ports phase_clk] -divide_by 1 \
      -invert [get_ports wen$half]
    set_propagated_clock [get_clocks write_pulse$half]
    set_output_delay -max 0.2 -clock write_pulse$half -add_delay $write_data
  }
} else {
  set_output_delay -max 0.2 -clock phase_clk -clock_fall [concat $registered $write_data]
}
set_output_delay -min 0.0 -clock clk -add_delay [concat $registered $write_data]

# The precharge release ends on the phase_clk edge at 5.0 ns through the asynchronous
# clear of access_q. That edge is a clock path, timed by its gate, so it is no data
# path to the clk-relative output budget. For the same reason access_q is low at
# every clk edge and can only rise there, so its clock-to-output fall is no path.
set_false_path -from [get_clocks phase_clk] -to [get_ports {pre_n row_en}]
set_false_path -from [get_clocks clk] -fall_to [get_ports {pre_n row_en}]

# Reset is asynchronous and released far from any edge by the bench.
set_false_path -from [get_ports rst_n]
