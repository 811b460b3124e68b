# results table tests

source tcl/results_table.tcl

# Write a configuration with one row of each bound
set config [file join $::scratch results.toml]
set chan [open $config w]
puts $chan {[[spec]]
name = "settling"
figure = "settle.tsettle_ns"
max = 80
unit = "ns"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"}
close $chan
set csv [file join $::scratch values.csv]

# Write a values file from rows of row, where and value
proc values_case {path rows} {
    set chan [open $path w]
    puts $chan "row,where,value,unit,netlist"
    foreach row $rows {
        lassign $row name where value
        puts $chan "$name,$where,$value,x,schematic"
    }
    close $chan
}

# Take the largest of a max row and the smallest of a min row, in either order
values_case $csv {{settling tt 40} {settling {tt sample 2} 55} {phase_margin tt 70} {phase_margin {tt vdd=1.62} 65}}
set table [results::table $config $csv ci]
check "max row takes the larger, second" {[string match "*| settling | at most 80 ns | 55 |*" $table]}
check "min row takes the smaller, second" {[string match "*| phase_margin | at least 60 deg | 65 |*" $table]}
values_case $csv {{settling {tt sample 2} 55} {settling tt 40} {phase_margin {tt vdd=1.62} 65} {phase_margin tt 70}}
set table [results::table $config $csv ci]
check "max row takes the larger, first" {[string match "*| settling | at most 80 ns | 55 |*" $table]}
check "min row takes the smaller, first" {[string match "*| phase_margin | at least 60 deg | 65 |*" $table]}

# Keep corners apart and mark a row with no value as not built
values_case $csv {{settling tt 40} {settling ss_hot 70}}
set table [results::table $config $csv ci]
check "corners kept apart" {[string match "*| settling | at most 80 ns | 40 | - | 70 | - | schematic | ci |*" $table]}
check "row with no value not built" {[string match "*| phase_margin | at least 60 deg | - | - | - | - | not built | - |*" $table]}

# Refuse a garbled value, a wrong header and a missing file
values_case $csv {{settling tt abc}}
check_error "garbled value fails" {results::table $config $csv ci} "*not a number*"
set chan [open $csv w]
puts $chan "name,value\nsettling,40"
close $chan
check_error "wrong header fails" {results::table $config $csv ci} "*header*"
file delete $csv
check_error "missing file fails" {results::table $config $csv ci} "*no file*"
