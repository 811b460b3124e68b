# power bench measurement tests

source tcl/measure_power.tcl

# Write a run whose supplies draw the currents given at each time
proc power_case {path rows} {
    set table {}
    foreach row $rows {
        lassign $row time main aux ref
        lappend table [list $time 1.8 [expr {-$main}] [expr {-$aux}] [expr {-$ref}] 0.9 0.9 0.9]
    }
    write_table $path {time v(vdd) i(vvdd) i(vvddx) i(vvref) v(outp) v(outn) v(vcmo)} $table
}
set path [file join $::scratch power.txt]

# Read a steady draw of 0.5 mA as 0.9 mW
power_case $path {{0 5e-4 0 0} {400e-9 5e-4 0 0}}
check_near "steady 0.5 mA is 0.9 mW" [power::static_mw [wrdata::read $path] 200e-9] 0.9 1e-9

# Average a pulse of 1 mA over the first half of the period
power_case $path {{0 0 0 0} {200e-9 0 0 0} {200.001e-9 1e-3 0 0} {300e-9 1e-3 0 0} {300.001e-9 0 0 0} {400e-9 0 0 0}}
check_near "half-period pulse is 0.9 mW" [power::static_mw [wrdata::read $path] 200e-9] 0.9 1e-4

# Count every supply, the auxiliary one and the reference too
power_case $path {{0 1e-4 2e-4 1e-5} {400e-9 1e-4 2e-4 1e-5}}
check_near "all supplies add up" [power::static_mw [wrdata::read $path] 200e-9] 0.558 1e-9

# Refuse a sign error, a short run and a missing file
power_case $path {{0 -5e-4 0 0} {400e-9 -5e-4 0 0}}
check_error "supplies absorbing power fail" {power::static_mw [wrdata::read $path] 200e-9} "*absorb*"
power_case $path {{0 5e-4 0 0} {300e-9 5e-4 0 0}}
check_error "run shorter than the window fails" {power::static_mw [wrdata::read $path] 200e-9} "*outside*"
file delete $path
check_error "missing run fails" {power::report $::scratch} "*no file*"
