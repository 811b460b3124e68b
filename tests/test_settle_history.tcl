# settle-history measurement tests

source tcl/measure_settle_history.tcl

# cycle indices of the two long phases in the bench's schedule
set ::history_positive 7
set ::history_negative 14

# Write a bench-like record of the settle-history schedule
#
# The output of each cycle is zero in p1 and twice its input times a shape of the time since p2 rose, taken from
# the dict shapes by cycle index, else an exponential of 5 ns. The record ends at last (s).
proc history_table {path shapes {last 4600e-9} {step 0.5e-9}} {
    set exponential {{t} {expr {1 - exp(-$t / 5e-9)}}}
    set cycles [settle_history::cycles]
    set rows {}
    set index 0
    for {set i 0} {$i * $step <= $last + 1e-15} {incr i} {
        set t [expr {$i * $step}]
        while {$index < [llength $cycles] - 1 && $t >= [dict get [lindex $cycles [expr {$index + 1}]] start] - 1e-15} {
            incr index
        }
        set cycle [lindex $cycles $index]
        set local [expr {$t - [dict get $cycle start]}]
        set vod 0.0
        if {$local >= 100e-9 && $local <= [dict get $cycle length] - 3e-9} {
            set shape [expr {[dict exists $shapes $index] ? [dict get $shapes $index] : $exponential}]
            set vod [expr {2.0 * [dict get $cycle input] * [apply $shape [expr {$local - 100e-9}]]}]
        }
        lappend rows [list $t $vod 0.004]
    }
    write_table $path {time vod vocm} $rows
}

# Return an exponential step of time constant tau that settles to a given share of its target
proc history_step {tau {share 1.0}} {
    return [list {t} [format {expr {%.12g * (1 - exp(-$t / %.12g))}} $share $tau]]
}

set path [file join $::scratch settle_history_known.txt]
set time_constants [expr {log(1000)}]

# Measure a known exponential in both long phases
puts "settle history: known exponential"
history_table $path [dict create $::history_positive [history_step 8e-9] $::history_negative [history_step 8e-9]]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history tsettle of 8 ns reads 6.91 tau" [dict get $figures tsettle_ns] [expr {8 * $time_constants}] 0.01
check_near "history positive step alike" [dict get $figures tsettle_pos_ns] [expr {8 * $time_constants}] 0.01
check_near "history negative step alike" [dict get $figures tsettle_neg_ns] [expr {8 * $time_constants}] 0.01
check_near "history late error of 8 ns reads exp(-10)" [dict get $figures late_error_pct] [expr {100 * exp(-10)}] 0.01

# Unequal polarities in both orders
puts "settle history: unequal polarities"
history_table $path [dict create $::history_positive [history_step 8e-9] $::history_negative [history_step 5e-9]]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history slower positive step is the worst" [dict get $figures tsettle_ns] [expr {8 * $time_constants}] 0.01
check_near "history faster negative step read alone" [dict get $figures tsettle_neg_ns] [expr {5 * $time_constants}] 0.01
history_table $path [dict create $::history_positive [history_step 5e-9] $::history_negative [history_step 8e-9]]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history slower negative step is the worst" [dict get $figures tsettle_ns] [expr {8 * $time_constants}] 0.01
check_near "history faster positive step read alone" [dict get $figures tsettle_pos_ns] [expr {5 * $time_constants}] 0.01

# Each long phase is judged against its own end, here 1.5% short of twice its input, not against its target
puts "settle history: own settled value"
history_table $path [dict create $::history_positive [history_step 5e-9 0.985] $::history_negative [history_step 5e-9 0.985]]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history step short of its target settles to its own end" [dict get $figures tsettle_ns] [expr {5 * $time_constants}] 0.01

# The case the row exists for: the + step enters the band, then overshoots to 0.12% around 95 ns as the common
# mode returns, and re-enters the band for good at 95 + 20 (1 - 0.1/0.12) = 98.33 ns
puts "settle history: late excursion"
set excursion {{t} {expr {1 - exp(-$t / 5e-9) + 0.0012 * max(0.0, 1 - abs($t - 95e-9) / 20e-9)}}}
history_table $path [dict create $::history_positive $excursion]
set figures [settle_history::figures [wrdata::read $path]]
set expected [expr {95 + 20 * (1 - 0.1 / 0.12)}]
check "history excursion reads over 80 ns" {[dict get $figures tsettle_ns] > 80}
check_near "history excursion re-enters at 98.33 ns" [dict get $figures tsettle_pos_ns] $expected 0.002
check_near "history negative step unmoved" [dict get $figures tsettle_neg_ns] [expr {5 * $time_constants}] 0.01
check_near "history late error reads the 0.12% peak" [dict get $figures late_error_pct] 0.12 0.005
check_near "on the positive step" [dict get $figures late_error_pos_pct] 0.12 0.005
check "history negative late error below 0.0001%" {[dict get $figures late_error_neg_pct] < 1e-4}
history_table $path [dict create $::history_negative $excursion]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history excursion on the negative step" [dict get $figures tsettle_neg_ns] $expected 0.002
check_near "history positive step unmoved" [dict get $figures tsettle_pos_ns] [expr {5 * $time_constants}] 0.01
check_near "history late error on the negative step" [dict get $figures late_error_neg_pct] 0.12 0.005
check_near "and worst of both in this order" [dict get $figures late_error_pct] 0.12 0.005

# An excursion that peaks at 0.09% leaves the step inside the band from 34.5 ns, and the late error reads it
puts "settle history: excursion inside the band"
set inside {{t} {expr {1 - exp(-$t / 5e-9) + 0.0009 * max(0.0, 1 - abs($t - 95e-9) / 20e-9)}}}
history_table $path [dict create $::history_negative $inside]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history step inside the band settles early" [dict get $figures tsettle_ns] [expr {5 * $time_constants}] 0.01
check_near "history late error reads 0.09%" [dict get $figures late_error_pct] 0.09 0.005

# A slow tail, 0.15% short at 96.5 ns and falling with 45 ns, reads 96.5 + 45 ln 1.5 ns
puts "settle history: slow tail"
set tail {{t} {expr {1 - exp(-$t / 5e-9) - 0.0015 * exp((96.5e-9 - $t) / 45e-9)}}}
history_table $path [dict create $::history_negative $tail]
set figures [settle_history::figures [wrdata::read $path]]
check_near "history tail reads 96.5 + 45 ln 1.5 ns" [dict get $figures tsettle_ns] [expr {96.5 + 45 * log(1.5)}] 0.005
check_near "history tail is 0.15% exp(16.5/45) off at 80 ns" [dict get $figures late_error_pct] [expr {0.15 * exp(16.5 / 45.0)}] 0.005

# Missing, garbled, short and wrong records fail
puts "settle history: bad records"
check_error "history missing file fails" {settle_history::figures [wrdata::read [file join $::scratch settle_history_none.txt]]} "*no file*"
check_error "history garbled line fails" {settle_history::figures [wrdata::read tests/cases/settle_garbled.txt]} "*not a number*"
history_table $path {} 2000e-9
check_error "history record that ends inside the long + phase fails" {settle_history::figures [wrdata::read $path]} "*no long phase of +0.60*ends*"
history_table $path {} 4000e-9
check_error "history record that ends inside the long - phase fails" {settle_history::figures [wrdata::read $path]} "*no long phase of -0.60*ends*"
history_table $path [dict create $::history_positive [history_step 5e-9 -1.0]]
check_error "history long phase of the wrong sign fails" {settle_history::figures [wrdata::read $path]} "*no long phase of +0.60*reads*"
write_table $path {time vocm} {{0 0} {1e-9 0}}
check_error "history missing output column fails" {settle_history::figures [wrdata::read $path]} "*no column*vod*"

# A schedule whose long phase follows fewer than six samples of the other sign fails
set kept $settle_history::schedule
set settle_history::schedule [lreplace $kept 6 6 {200e-9 0.6 sample}]
history_table $path {}
check_error "history long phase after five samples of the other sign fails" {settle_history::figures [wrdata::read $path]} "*does not follow 6*"
set settle_history::schedule $kept
