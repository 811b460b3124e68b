# production trim tests

source tcl/trim.tcl

# Run the search on a table, counting each code that it measures
proc table_trim {name target} {
    set ::calls {}
    set table [trim::read_table [file join tests cases trim_$name.txt]]
    return [trim::search [list counted_current $table] $target]
}

proc counted_current {table code} {
    lappend ::calls $code
    return [trim::table_current $table $code]
}

proc measured_once {} {
    return [expr {[llength $::calls] == [llength [lsort -unique $::calls]]}]
}

# Find the known answer at the nominal reference
puts "trim: nominal table"
set result [table_trim nominal 450]
check "nominal reference gives code 6" {[dict get $result code] == 6}
check_near "nominal current is the target" [dict get $result current] 450 1e-9
check "nominal search measures four codes" {[llength $::calls] == 4}
check "nominal search measures each code once" {[measured_once]}

# Keep the nearer of two unequal currents, whichever comes first
puts "trim: nearer code above"
set result [table_trim above 450]
check "code above kept when nearer" {[dict get $result code] == 4}
check_near "code above current" [dict get $result current] 453.6 1e-9
check "search measures each code once" {[measured_once]}

puts "trim: nearer code below"
set result [table_trim below 450]
check "code found kept when nearer" {[dict get $result code] == 3}
check_near "code found current" [dict get $result current] 445.5 1e-9

# Reach both end codes
puts "trim: end codes"
set result [table_trim zero 450]
check "high reference gives code 0" {[dict get $result code] == 0}
check "code 0 measured after the bit decisions" {[lindex $::calls end] == 0}
check "code 0 search measures each code once" {[measured_once]}

# Answer every code, 16 and above too, so that a measurement above 15 is seen rather than refused
proc any_code_current {code} {
    lappend ::calls $code
    return [expr {360.0 + 15.0 * $code}]
}
set ::calls {}
set result [trim::search any_code_current 600]
check "target above the range gives code 15" {[dict get $result code] == 15}
check "no code above 15 measured" {[tcl::mathfunc::max {*}$::calls] <= 15}
set result [table_trim fifteen 450]
check "low reference gives code 15" {[dict get $result code] == 15}

# Refuse a missing table, a garbled table and a measurement that is missing or not a number
puts "trim: bad inputs"
check_error "missing table fails" {table_trim no_such_table 450} "*no table*"
check_error "garbled table fails" {table_trim garbled 450} "*line 6 is not a code and a current*"
check_error "code missing from the table fails" {table_trim gap 450} "*code 4 returned nothing*"
check_error "empty measurement fails" {trim::search {return -level 0 ""} 450} "*returned nothing*"
check_error "text measurement fails" {trim::search {apply {{code} {return "timeout"}}} 450} "*'timeout', not a number*"
check_error "nan measurement fails" {trim::search {apply {{code} {return nan}}} 450} "*not a number*"
check_error "garbled target fails" {trim::search {apply {{code} {return 1}}} 4x0} "*target*"

# Pick the worst bias error, whichever order the currents come in
puts "trim: bias error"
check_near "worst error, low current last" [trim::worst_error_pct 450 {459 441 423}] 6.0 1e-9
check_near "worst error, low current first" [trim::worst_error_pct 450 {423 441 459}] 6.0 1e-9
check_near "worst error, high current last" [trim::worst_error_pct 450 {441 450 477}] 6.0 1e-9
check_near "worst error, high current first" [trim::worst_error_pct 450 {477 450 441}] 6.0 1e-9
check_near "error of a single current" [trim::worst_error_pct 10e-6 {10.2e-6}] 2.0 1e-9
check_error "garbled current fails" {trim::worst_error_pct 450 {441 4S0}} "*not a number*"
check_error "no currents fail" {trim::worst_error_pct 450 {}} "*no currents*"
check_error "zero target fails" {trim::worst_error_pct 0 {441}} "*target*"

# Average the supply current over the bench's window
puts "trim: supply current"
source tcl/trim_bench.tcl
set times {0 100e-9 149e-9 150e-9 180e-9 181e-9 240e-9 300e-9}
set currents {-1e-3 -1e-3 -1e-3 -450e-6 -450e-6 -450e-6 -450e-6 -450e-6}
check_near "start-up current left out of the window" [supply_mean $times $currents 150e-9 300e-9] 450e-6 1e-9
set currents {-1e-3 -1e-3 -1e-3 -449.9e-6 -450.1e-6 -449.9e-6 -450.1e-6 -449.9e-6}
check_near "small ripple averaged" [supply_mean $times $currents 150e-9 300e-9] 450e-6 1e-3
set currents {1e-3 1e-3 1e-3 450e-6 450e-6 450e-6 450e-6 450e-6}
check_error "absorbing supply fails" {supply_mean $times $currents 150e-9 300e-9} "*draws no current*"
set currents {-1e-3 -1e-3 -1e-3 -440e-6 -444e-6 -444e-6 -452e-6 -460e-6}
check_error "drifting current fails" {supply_mean $times $currents 150e-9 300e-9} "*not settled*"
check_error "window past the run fails" {supply_mean $times $currents 150e-9 400e-9} "*outside*"

# Read the IREF pin's room below its supply over the same window
puts "trim: IREF pin room"
set times {0 100e-9 150e-9 225e-9 300e-9}
set supply {1.62 1.62 1.62 1.62 1.62}
check_near "pin 144 mV below its supply" [pin_room_mv $times $supply {1.2 1.3 1.476 1.476 1.476} 150e-9 300e-9] 144.0 1e-6
check_near "start-up left out of the window" [pin_room_mv $times $supply {0.0 0.5 1.494 1.494 1.494} 150e-9 300e-9] 126.0 1e-6
check_error "pin above its supply fails" {pin_room_mv $times $supply {1.7 1.7 1.7 1.7 1.7} 150e-9 300e-9} "*above its supply*"
check_error "garbled pin voltage fails" {pin_room_mv $times $supply {1.4 1.4 1.4x 1.4 1.4} 150e-9 300e-9} "*not a number*"
check_error "missing pin voltage fails" {pin_room_mv $times $supply {1.4 1.4} 150e-9 300e-9} "*not a number*"

# Hold the design target to the current at code 6 within 1%, above and below
puts "trim: design target"
check_near "current on the target" [check_target 478e-6 478e-6] 0.0 1e-9
check_near "current 0.5% above passes" [check_target 480.39e-6 478e-6] 0.5 1e-6
check_near "current 0.5% below passes" [check_target 475.61e-6 478e-6] 0.5 1e-6
check_error "current 1.5% above fails with both numbers" {check_target 485.17e-6 478e-6} "*485.170 uA, 1.50% from the design target of 478.000 uA*"
check_error "current 1.5% below fails with both numbers" {check_target 470.83e-6 478e-6} "*470.830 uA, 1.50% from the design target of 478.000 uA*"
check_error "current twice the target fails" {check_target 956e-6 478e-6} "*100.00% from the design target*"
check_error "garbled current fails" {check_target 4x8e-6 478e-6} "*not a positive number*"
check_error "missing current fails" {check_target "" 478e-6} "*not a positive number*"
check_error "zero target fails" {check_target 478e-6 0} "*design target*not a positive number*"
check "the bench's own target is set" {[trim::finite $::target] && $::target > 0}

# Tell a converged operating point from a failed one in the ngspice log
puts "trim bench: operating-point log"
set converged_log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
check "gmin stepping that converges at its second try passes" {[log_problem $converged_log] eq ""}
check "dynamic gmin stepping that completes passes" {[log_problem "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"] eq ""}
set failing_log "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
check "stepping that fails to the end fails" {[string match "*source stepping failed*" [log_problem $failing_log]]}
check "transient fallback fails" {[string match -nocase "*transient op*" [log_problem "Note: Transient op started\nNote: Transient op finished successfully\n"]]}
check "error line fails" {[string match "*Error*" [log_problem "Error: no such vector\n"]]}
