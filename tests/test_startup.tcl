# startup bench measurement tests

source tcl/measure_startup.tcl

# Read in the p2 of the 25th period, not at 5 us where p1 begins
check_near "last p2 before 5 us" [sampling::output_time [startup::last_sample]] 4.9965e-6 1e-9

# Write a run whose outputs sit at a common mode that steps at a given time
proc startup_case {path step cm_before cm_after} {
    set rows {}
    foreach time [list 0 [expr {$step - 1e-12}] $step 5.2e-6] {
        set cm [expr {$time < $step ? $cm_before : $cm_after}]
        lappend rows [list $time 1.8 [expr {$cm + 0.1}] [expr {$cm - 0.1}] 0.9]
    }
    write_table $path {time v(vdd) v(outp) v(outn) v(vcmo)} $rows
}
set path [file join $::scratch startup.txt]

# Read the error at the right time, whichever side of the step it lies
startup_case $path 4.998e-6 0.912 0.9
check_near "error before a late step" [sampling::cm_error_mv [wrdata::read $path] [sampling::output_time [startup::last_sample]]] 12.0 1e-6
startup_case $path 4.99e-6 0.95 0.893
check_near "error after an early step" [sampling::cm_error_mv [wrdata::read $path] [sampling::output_time [startup::last_sample]]] 7.0 1e-6

# Refuse a run that stops early and a missing run
write_table $path {time v(vdd) v(outp) v(outn) v(vcmo)} {{0 0 0 0 0} {4e-6 1.8 0.9 0.9 0.9}}
check_error "short run fails" {startup::report $::scratch} "*outside*"
file delete $path
check_error "missing run fails" {startup::report $::scratch} "*no file*"
