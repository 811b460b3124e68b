# transmission gate measurement tests

source tcl/measure_tgate.tcl

# Write a sweep whose unit resistance peaks at a known level, the groups at a half and a quarter of it
proc tgate_sweep {path levels {sign 1}} {
    set rows {}
    foreach level $levels {
        set row [list $level $level]
        foreach units {1 2 4} {
            set resistance [expr {(560.0 - 1000.0 * pow($level - 0.86, 2)) / $units}]
            set across 3.6e-3
            lappend row [expr {$level + $across / 2}] [expr {$level - $across / 2}] [expr {-$sign * $across / $resistance}]
        }
        lappend rows $row
    }
    write_table $path {v-sweep v(level) v(a1) v(b1) i(va1) v(a2) v(b2) i(va2) v(a4) v(b4) i(va4)} $rows
}

set path [file join $::scratch tgate.txt]
set rising {}
for {set step 0} {$step <= 120} {incr step} {
    lappend rising [format %.3f [expr {0.21 + 0.01 * $step}]]
}

# Find the known peak and the groups' shares of it
puts "tgate: known sweep"
tgate_sweep $path $rising
set figures [tgate::figures [wrdata::read $path] 1.62]
check_near "unit peak" [dict get $figures ron_unit_max_ohm] 560.0 1e-6
check_near "unit peak level" [dict get $figures ron_unit_worst_level_v] 0.86 1e-6
check_near "two-unit switch is half the unit" [dict get $figures ron_switch_max_ohm] 280.0 1e-6
check_near "four-unit short is a quarter of the unit" [dict get $figures ron_short_max_ohm] 140.0 1e-6
check_near "unit least at the low end" [dict get $figures ron_unit_min_ohm] [expr {560.0 - 1000.0 * pow(0.21 - 0.86, 2)}] 1e-6

# Find the same peak in a sweep that runs downwards
puts "tgate: falling sweep"
tgate_sweep $path [lreverse $rising]
set figures [tgate::figures [wrdata::read $path] 1.62]
check_near "unit peak, falling sweep" [dict get $figures ron_unit_max_ohm] 560.0 1e-6
check_near "unit peak level, falling sweep" [dict get $figures ron_unit_worst_level_v] 0.86 1e-6

# Refuse a reversed current, a short sweep, a missing column and a missing run
puts "tgate: bad inputs"
tgate_sweep $path $rising -1
check_error "reversed current fails" {tgate::figures [wrdata::read $path] 1.62} "*1-unit gate has*"
tgate_sweep $path [lrange $rising 10 end]
check_error "sweep short of the signal range fails" {tgate::figures [wrdata::read $path] 1.62} "*sweep covers*"
tgate_sweep $path $rising
check_error "sweep for a lower supply fails at 1.8 V" {tgate::figures [wrdata::read $path] 1.8} "*sweep covers*"
write_table $path {v-sweep v(level) v(a1) v(b1) i(va1)} {{0 0.21 0.211 0.209 -1e-5} {1 1.41 1.411 1.409 -1e-5}}
check_error "missing group fails" {tgate::figures [wrdata::read $path] 1.62} "*no column*"
set ::env(SIGNOFF_VDD) 1.8
check_error "missing run fails" {tgate::report [file join $::scratch no_run]} "*no file*"
unset ::env(SIGNOFF_VDD)
check_error "missing supply voltage fails" {tgate::report $::scratch} "*SIGNOFF_VDD*"
set code [catch {exec env -u SIGNOFF_DIR tclsh tcl/measure_tgate.tcl 2>@1}]
check "script fails without a run folder" {$code != 0}
set code [catch {exec env SIGNOFF_DIR=[file join $::scratch no_run] SIGNOFF_VDD=1.8 tclsh tcl/measure_tgate.tcl 2>@1}]
check "script fails on an empty run folder" {$code != 0}
