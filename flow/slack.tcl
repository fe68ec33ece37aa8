# worst setup and hold slack of the final database at one library corner
read_db $::env(FLOW_DB)
read_liberty $::env(FLOW_LIB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# after the SDC, because a load set after the parasitics is timed wrongly
read_spef $::env(FLOW_SPEF)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "endpoints = [llength [sta::endpoints]]"
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
