# loop measurement tests

source tcl/measure_loop.tcl

# Write Tian injection files for a known two-pole loop gain T = T0/((1 + s/p1)(1 + s/p2)) and impedance ratio r,
# using Tv = T(1 + r) + r and Ti = T(1 + 1/r) + 1/r
proc write_injections {prefix t0 p1 p2 r} {
    set vrows {}
    set irows {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10 ** (2 + $k / 20.0)}]
        set a [loopgain::div [list $t0 0] [loopgain::mul [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]]
        set tv [loopgain::add [loopgain::mul $a [list [expr {1 + $r}] 0]] [list $r 0]]
        set ti [loopgain::add [loopgain::mul $a [list [expr {1 + 1.0 / $r}] 0]] [list [expr {1.0 / $r}] 0]]
        # take vb = 1 and ib = 1, so va = -Tv and ia = Ti
        lappend vrows [list $f [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}] 1 0 [expr {1000 * [lindex $a 0] / $t0}] [expr {1000 * [lindex $a 1] / $t0}]]
        lappend irows [list $f [lindex $ti 0] [lindex $ti 1] 1 0]
    }
    write_table ${prefix}_v.txt {frequency va va vb vb vo vo} $vrows
    write_table ${prefix}_i.txt {frequency ia ia ib ib} $irows
}

# Expected margin of the two-pole loop, found by bisection on |T| = 1
proc expected_margin {t0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set mag [expr {$t0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$mag > 1} { set low $f } else { set high $f }
    }
    set ::expected_crossing $f
    return [expr {180 - atan($f / $p1) * 180 / acos(-1) - atan($f / $p2) * 180 / acos(-1)}]
}

# Recover a known margin through Tian's combination
set prefix [file join $::scratch loop_known]
write_injections $prefix 300.0 1e5 60e6 0.3
lassign [loopgain::from_files ${prefix}_v.txt ${prefix}_i.txt] freqs values vdata
lassign [loopgain::margin $freqs $values] pm crossing
check_near "two-pole margin" $pm [expected_margin 300.0 1e5 60e6] 0.01
check_near "crossover found" $crossing $::expected_crossing 0.01
check_near "gain of 1000 at 1 kHz is 60 dB, first pole far above" [loopgain::gain_db $freqs [loopgain::complex $vdata vo] [loopgain::complex $vdata vb] 1e3] 60.0 0.01

# A second pole at a lower frequency must lower the margin, and the impedance ratio must not matter
write_injections $prefix 300.0 1e5 20e6 3.0
lassign [loopgain::from_files ${prefix}_v.txt ${prefix}_i.txt] freqs values
set low_pm [lindex [loopgain::margin $freqs $values] 0]
check_near "lower second pole" $low_pm [expected_margin 300.0 1e5 20e6] 0.01
check "margin falls with the second pole" {$low_pm < $pm - 10}

# A voltage injection alone overstates the loop gain, so swapping the runs must change the answer
write_injections $prefix 300.0 1e5 60e6 0.3
file copy -force ${prefix}_i.txt ${prefix}_swap_v.txt
file copy -force ${prefix}_v.txt ${prefix}_swap_i.txt
check_error "swapped runs have no matching columns" {loopgain::from_files ${prefix}_swap_v.txt ${prefix}_swap_i.txt} "*no column*"

# Operating point: worst margin is picked in either order, and a device out of saturation fails
set path [file join $::scratch loop_op.txt]
write_table $path {vdd vocm sat_m1 sat_m2} {{1.8 -0.004 0.050 0.020}}
check "least margin, second listed" {[lrange [loopgain::operating_point $path] 0 2] eq {4.0 20.0 sat_m2}}
write_table $path {vdd vocm sat_m1 sat_m2} {{1.8 0.004 0.020 0.050}}
check "least margin, first listed" {[lrange [loopgain::operating_point $path] 0 2] eq {4.0 20.0 sat_m1}}

set folder [file join $::scratch loop_run]
file mkdir $folder
write_injections [file join $folder loop_dm] 300.0 1e5 60e6 0.3
write_injections [file join $folder loop_cm] 100.0 1e5 60e6 1.0
write_table [file join $folder loop_op.txt] {vdd vocm sat_m1} {{1.8 0.002 0.030}}
lassign [loopgain::figures $folder] figures problems
check "clean run has no problem" {[llength $problems] == 0}
check "clean run gives every figure" {[dict keys $figures] eq {cm_op_mv sat_margin_mv pm_deg crossover_mhz gain_db cm_pm_deg cm_crossover_mhz}}
write_table [file join $folder loop_op.txt] {vdd vocm sat_m1} {{1.8 0.002 -0.010}}
lassign [loopgain::figures $folder] figures problems
check "device out of saturation reported" {[string match "*out of saturation*" $problems]}
check "device out of saturation withholds the small-signal figures" {[dict keys $figures] eq {cm_op_mv sat_margin_mv}}
check_near "device out of saturation prints its margin" [dict get $figures sat_margin_mv] -10.0 1e-9
write_table [file join $folder loop_op.txt] {vdd vocm sat_m1} {{1.8 0.012 0.030}}
lassign [loopgain::figures $folder] figures problems
check "common-mode error above 10 mV reported" {[string match "*common mode*" $problems]}
check "common-mode error withholds the small-signal figures" {[dict keys $figures] eq {cm_op_mv sat_margin_mv}}

# Missing and garbled inputs fail
write_table [file join $folder loop_op.txt] {vdd vocm sat_m1} {{1.8 0.002 0.030}}
file delete [file join $folder loop_cm_i.txt]
check_error "missing current run fails" {loopgain::main $folder} "*no file*"
write_table [file join $folder loop_op.txt] {vdd vocm} {{1.8 0.002}}
check_error "no saturation margins fails" {loopgain::main $folder} "*no saturation*"
write_table [file join $folder loop_op.txt] {vdd vocm sat_m1} {{1.8 abc 0.030}}
check_error "garbled operating point fails" {loopgain::main $folder} "*not a number*"
write_table ${prefix}_flat_v.txt {frequency va va vb vb vo vo} {{1e3 -0.5 0 1 0 1 0} {1e6 -0.4 0 1 0 1 0}}
write_table ${prefix}_flat_i.txt {frequency ia ia ib ib} {{1e3 0.5 0 1 0} {1e6 0.4 0 1 0}}
lassign [loopgain::from_files ${prefix}_flat_v.txt ${prefix}_flat_i.txt] freqs values
check_error "loop gain below unity fails" {loopgain::margin $freqs $values} "*never crosses*"
