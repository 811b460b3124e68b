# function bench measurement tests

source tcl/measure_function.tcl

# Write a run of eight samples whose outputs are gain times the inputs, with a common mode of cm about 0.9 V
proc function_case {path inputs gains {cm 0.9}} {
    set rows {}
    set k 0
    foreach input $inputs gain $gains {
        set base [expr {$k * 200e-9}]
        set output [expr {$gain * $input}]
        foreach offset {0 96e-9 98e-9 150e-9 196e-9 197e-9} {
            set time [expr {$base + $offset}]
            set out [expr {$offset < 100e-9 ? 0.0 : $output}]
            lappend rows [list $time [expr {0.9 + $input / 2}] [expr {0.9 - $input / 2}] \
                [expr {$cm + $out / 2}] [expr {$cm - $out / 2}] 0.9]
        }
        incr k
    }
    write_table $path {time v(inp) v(inn) v(outp) v(outn) v(vcmo)} $rows
}
set inputs {0.6 -0.45 0.3 -0.15 0.15 -0.3 0.45 -0.6}
set path [file join $::scratch function.txt]

# Find a known gain error
function_case $path $inputs {1.98 1.98 1.98 1.98 1.98 1.98 1.98 1.98}
check_near "gain of 1.98 reads 1%" [function::worst [function::gain_errors [wrdata::read $path]]] 1.0 1e-6

# Catch a gain of one and an inverted output
function_case $path $inputs {1 2 2 2 2 2 2 2}
check_near "gain of one reads 50%" [function::worst [function::gain_errors [wrdata::read $path]]] 50.0 1e-6
function_case $path $inputs {2 2 2 2 2 2 2 -2}
check_near "inverted sample reads 200%" [function::worst [function::gain_errors [wrdata::read $path]]] 200.0 1e-6

# Pick the worst sample wherever it stands
function_case $path $inputs {1.99 1.98 2 2 2 2 2 2}
check_near "worst first" [function::worst [function::gain_errors [wrdata::read $path]]] 1.0 1e-6
function_case $path $inputs {2 2 2 2 2 2 1.98 1.99}
check_near "worst last" [function::worst [function::gain_errors [wrdata::read $path]]] 1.0 1e-6

# Read the starting common-mode error
function_case $path $inputs {2 2 2 2 2 2 2 2} 0.903
check_near "common-mode error of 3 mV" [sampling::cm_error_mv [wrdata::read $path] 95e-9] 3.0 1e-6

# Refuse a short run, a dead input and a garbled file
function_case $path [lrange $inputs 0 6] {2 2 2 2 2 2 2}
check_error "seven samples fail" {function::gain_errors [wrdata::read $path]} "*outside*"
function_case $path {0.6 0 0.3 -0.15 0.15 -0.3 0.45 -0.6} {2 2 2 2 2 2 2 2}
check_error "dead input fails" {function::gain_errors [wrdata::read $path]} "*at the input*"
set chan [open $path w]
puts $chan "time v(inp)\n0 x"
close $chan
check_error "garbled run fails" {function::report $::scratch} "*not a number*"
file delete $path
check_error "missing run fails" {function::report $::scratch} "*no file*"
