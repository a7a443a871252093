# Controller sign-off report at one corner

set results $::env(CTRL_RESULTS)
set platform $::env(FLOW_HOME)/platforms/sky130hd

# Load the routed layout
read_db $results/6_final.odb
read_liberty $::env(CTRL_LIB)
read_sdc $::env(CTRL_ROOT)/flow/ctrl.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

# Derate by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst slack each way
puts "corner = $::env(CTRL_CORNER)"
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Count antenna violations
set antenna [check_antennas]
puts "antenna_nets = $antenna"
