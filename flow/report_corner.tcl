# trim register timing at one corner

foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC} {
    if {![info exists ::env($name)]} {
        error "report_corner: $name is not set"
    }
}

# Load the routed block with its extracted parasitics
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Report the worst slacks, recovery and removal included
puts "recovery and removal checks: $::sta_recovery_removal_checks_enabled"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Count the slew and capacitance violations
#
# The kit's Liberty sets no fanout limit, and the fanout count crashes this OpenROAD without one.
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"

# Check the antenna rule on the routed nets
check_antennas
