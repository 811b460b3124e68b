# booster measurement tests

source tcl/measure_booster.tcl

# Return a known two-pole loop T = A/((1 + s/w1)(1 + s/w2)) at frequency f
proc two_pole {f gain f1 f2} {
    return [loopgain::div [list $gain 0] [loopgain::mul [list 1 [expr {$f / $f1}]] [list 1 [expr {$f / $f2}]]]]
}

# Write the two impedance runs of one side for a loop, as the bench writes them
#
# The dead impedance is 1 kohm beside 0.5 pF. The closed one is Zdead/(1 + sign T), so a sign of -1 makes the
# same loop positive feedback. A current of -1 A reverses both impedances, as a test current drawn out would.
proc write_side {folder side gain f1 f2 {sign 1} {current 1}} {
    set closed_rows {}
    set dead_rows {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 40.0)}]
        set dead [loopgain::div [list [expr {1e3 * $current}] 0] [list 1 [expr {2 * acos(-1) * $f * 1e3 * 0.5e-12}]]]
        set loop [two_pole $f $gain $f1 $f2]
        set closed [loopgain::div $dead [loopgain::add {1 0} [list [expr {$sign * [lindex $loop 0]}] [expr {$sign * [lindex $loop 1]}]]]]
        lappend closed_rows [list $f {*}$closed]
        lappend dead_rows [list $f {*}$dead]
    }
    write_table [file join $folder booster_${side}_closed.txt] {frequency z z} $closed_rows
    write_table [file join $folder booster_${side}_dead.txt] {frequency z z} $dead_rows
}

# Margin of the two-pole loop at its unity crossing, by bisection
proc expected_pm {gain f1 f2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {[loopgain::magnitude [two_pole $f $gain $f1 $f2]] > 1} { set low $f } else { set high $f }
    }
    return [expr {180 - (atan($f / $f1) + atan($f / $f2)) * 180 / acos(-1)}]
}

# Peaking of the closed two-pole loop over its DC value: 1/(2 zeta sqrt(1 - zeta^2)) below zeta = 0.707
proc expected_peaking {gain f1 f2} {
    set natural [expr {sqrt($f1 * $f2 * (1 + $gain))}]
    set zeta [expr {($f1 + $f2) / (2 * $natural)}]
    return [expr {-20 * log10(2 * $zeta * sqrt(1 - $zeta ** 2))}]
}

# Write an operating-point print in which every device of the OTA table has its margin
proc write_booster_op {path} {
    set channel [open $path w]
    foreach {name value} {vdd 1.8 vss 0 outp 0.901 outn 0.899 vcmo 0.9 temperature 27 xcore.xota.tc 1.5
        xcore.xota.tail 1.2 xcore.xota.dp 0.6 xcore.xota.dn 0.6 xcore.xota.fp 0.2 xcore.xota.fn 0.2
        xcore.xota.lp 1.5 xcore.xota.ln 1.5} {
        puts $channel "$name = $value"
    }
    close $channel
}

set folder [file join $::scratch booster]
file mkdir $folder
write_booster_op [file join $folder booster_op.txt]

# Blackman's ratio gives back the loop that made the impedances
puts "booster: return ratio"
write_side $folder p 1e4 1e4 100e6
lassign [booster::impedance [file join $folder booster_p_closed.txt]] freqs closed
lassign [booster::impedance [file join $folder booster_p_dead.txt]] freqs dead
set values [booster::return_ratio $dead $closed]
set index 160
set known [two_pole [lindex $freqs $index] 1e4 1e4 100e6]
check_near "real part of T at 10 MHz" [lindex $values $index 0] [lindex $known 0] 1e-9
check_near "imaginary part of T at 10 MHz" [lindex $values $index 1] [lindex $known 1] 1e-9

# Known margin and peaking of a negative-feedback loop
puts "booster: known loop"
set result [booster::side $folder p]
check_near "margin of the known loop" [dict get $result pm] [expected_pm 1e4 1e4 100e6] 0.005
check_near "peaking of the known loop" [dict get $result peaking] [expected_peaking 1e4 1e4 100e6] 0.01
check "known loop margin lies near 52 degrees" {abs([dict get $result pm] - 51.8) < 1}
write_side $folder p 1e4 1e4 40e6
set result [booster::side $folder p]
check_near "margin of a lower second pole" [dict get $result pm] [expected_pm 1e4 1e4 40e6] 0.005
check_near "peaking of a lower second pole" [dict get $result peaking] [expected_peaking 1e4 1e4 40e6] 0.01

# Both sign conventions: a test current drawn out gives the same loop, positive feedback fails
puts "booster: signs"
write_side $folder p 1e4 1e4 100e6 1 -1
check_near "current drawn out of the node" [dict get [booster::side $folder p] pm] [expected_pm 1e4 1e4 100e6] 0.005
write_side $folder p 1e4 1e4 100e6 -1
check_error "positive feedback fails" {booster::side $folder p} "*positive feedback*"
write_side $folder p 1e4 1e4 100e6
file rename -force [file join $folder booster_p_dead.txt] [file join $folder swap.txt]
file rename -force [file join $folder booster_p_closed.txt] [file join $folder booster_p_dead.txt]
file rename -force [file join $folder swap.txt] [file join $folder booster_p_closed.txt]
check_error "swapped runs fail" {booster::side $folder p} "*no loop gain*"

# The worst side in either order
puts "booster: worst side"
write_side $folder p 1e4 1e4 100e6
write_side $folder n 1e4 1e4 40e6
lassign [booster::figures $folder] figures problems
check_near "lower margin on the N side" [dict get $figures pm_deg] [expected_pm 1e4 1e4 40e6] 0.005
check_near "higher peaking on the N side" [dict get $figures peaking_db] [expected_peaking 1e4 1e4 40e6] 0.01
write_side $folder p 1e4 1e4 40e6
write_side $folder n 1e4 1e4 100e6
lassign [booster::figures $folder] figures problems
check_near "lower margin on the P side" [dict get $figures pm_deg] [expected_pm 1e4 1e4 40e6] 0.005
check_near "higher peaking on the P side" [dict get $figures peaking_db] [expected_peaking 1e4 1e4 40e6] 0.01
check "clean run has no problem" {[llength $problems] == 0}

# A bad operating point withholds the margins
set channel [open [file join $folder booster_op.txt] a]
puts $channel "xcore.xota.fn = 0.05"
close $channel
lassign [booster::figures $folder] figures problems
check "device out of saturation withholds the margins" {[dict size $figures] == 0 && [string match "*out of saturation*" $problems]}
write_booster_op [file join $folder booster_op.txt]

# Missing, garbled and mismatched inputs fail
puts "booster: bad inputs"
write_table [file join $folder booster_n_dead.txt] {frequency z z} {{1e3 1 0} {2e3 abc 0}}
check_error "garbled run fails" {booster::figures $folder} "*not a number*"
write_table [file join $folder booster_n_dead.txt] {frequency z z} {{1e3 1 0} {2e3 1 0}}
check_error "runs of different sweeps fail" {booster::figures $folder} "*different sweeps*"
file delete [file join $folder booster_n_dead.txt]
check_error "missing run fails" {booster::figures $folder} "*no file*"
write_side $folder n 0.5 1e4 40e6
check_error "loop below unity fails" {booster::figures $folder} "*no loop gain*"
file delete [file join $folder booster_op.txt]
check_error "missing operating point fails" {booster::figures $folder} "*no file*"
check "script exits non-zero without its files" {[catch {exec env SIGNOFF_DIR=$::scratch/none tclsh tcl/measure_booster.tcl}] == 1}
