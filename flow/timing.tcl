# Routed sequencer at one Liberty corner, with a 5% derate

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set library [dict get {
  slow sky130_fd_sc_hd__ss_n40C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
} $::env(NUNVEX_CORNER)]
set platform $::env(FLOW_HOME)/platforms/sky130hd

read_liberty $kit/$library
read_db $::env(NUNVEX_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(NUNVEX_ROOT)/flow/constraint.sdc

# Parasitics of the routed wires, as the flow extracted them
read_spef $::env(NUNVEX_RESULTS)/6_final.spef
report_parasitic_annotation

# Derate, early cells and wires fast and late ones slow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# Figures
puts "corner $::env(NUNVEX_CORNER) $library"
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
puts "setup_failing [sta::endpoint_violation_count max]"
puts "hold_failing [sta::endpoint_violation_count min]"
puts "setup_tns [format %.4f [total_negative_slack -max]]"
puts "hold_tns [format %.4f [total_negative_slack -min]]"
