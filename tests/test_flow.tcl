# flow bench parsing tests

source tcl/flow_bench.tcl

proc flow_case {name} {
    return [wrdata::text [file join tests cases flow_$name] flow]
}

# Read the routed block's timing at each corner
puts "flow: corner timing"
set slow [flowbench::corner [flow_case slow.txt]]
set fast [flowbench::corner [flow_case fast.txt]]
check_near "slow setup slack" [dict get $slow setup] 13.5321 1e-9
check_near "slow hold slack" [dict get $slow hold] 0.8012 1e-9
check_near "fast setup slack" [dict get $fast setup] 15.0468 1e-9
check_near "fast hold slack" [dict get $fast hold] 0.1124 1e-9
check "clean corner has no electrical violations" {[dict get $slow electrical] == 0}
check "clean corner has no antenna violations" {[dict get $slow antenna] == 0}

# Keep the sign of a missed slack and add up every violation
set negative [flowbench::corner [flow_case negative.txt]]
check_near "negative setup slack" [dict get $negative setup] -0.25 1e-9
check_near "negative hold slack" [dict get $negative hold] -0.031 1e-9
set violations [flowbench::corner [flow_case violations.txt]]
check "slew and capacitance violations add up" {[dict get $violations electrical] == 3}
check "antenna nets and pins add up" {[dict get $violations antenna] == 3}

# Refuse a session that is incomplete, doubtful or untimed
puts "flow: bad timing sessions"
check_error "warning in the session fails" {flowbench::corner [flow_case warning.txt]} "*reports '\\\[WARNING STA-0366\\\]*"
check_error "recovery and removal left out fails" {flowbench::corner [flow_case noremoval.txt]} "*leaves out recovery and removal*"
check_error "missing hold slack fails" {flowbench::corner [flow_case nohold.txt]} "*no worst hold slack*"
check_error "slack reported twice fails" {flowbench::corner [flow_case twice.txt]} "*worst setup slack is reported 2 times*"
check_error "unconstrained slack fails" {flowbench::corner [flow_case unconstrained.txt]} "*'INF', not a number*"
check_error "missing antenna count fails" {flowbench::corner [flow_case noantenna.txt]} "*no antenna pin count*"
check_error "empty session fails" {flowbench::corner ""} "*recovery and removal setting*"

# Take the router's last count, whether it rose or fell
puts "flow: router and DRC counts"
check "falling count reads its last value" {[flowbench::route_violations [flow_case route_clean.txt]] == 0}
check "rising count reads its last value" {[flowbench::route_violations [flow_case route_rising.txt]] == 4}
check_error "garbled router count fails" {flowbench::route_violations [flow_case route_garbled.txt]} "*reads 'many'*"
check_error "router log cut short fails" {flowbench::route_violations [flow_case route_cut.txt]} "*no violation count*"

# Read the DRC deck's count
check "clean DRC count" {[flowbench::drc_violations [flow_case drc_clean.rpt]] == 0}
check "three DRC violations" {[flowbench::drc_violations [flow_case drc_three.rpt]] == 3}
check_error "empty DRC count fails" {flowbench::drc_violations [flow_case drc_empty.rpt]} "*DRC count reads ''*"
check_error "unsupported DRC fails" {flowbench::drc_violations [flow_case drc_unsupported.rpt]} "*DRC not supported*"
check_error "missing report fails" {flow_case no_such_report.rpt} "*no file*"
