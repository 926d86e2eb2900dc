# Routed counter at one library: worst setup and hold slack with a 5 % derate
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

set ::clock_tree_built 1
# The SDC carries the 5 % derate, so the flow repairs against the same figure
read_sdc $::env(COUNTER_SDC)

read_spef $results/6_final.spef

# An unclocked register or a port without its delay would drop out of the slack unseen
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
  puts $problems
  error "check_setup found unconstrained timing"
}

report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts [format "setup_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_ns = %.4f" [sta::worst_slack -min]]
