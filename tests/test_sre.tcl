# enhancer measurement tests

source tcl/measure_sre.tcl

# Return the bench's differential summing-node voltage at a time in ns
proc sre_input {t} {
    set points {0 0 30 0 230 0.2 231 0.4 240 0.4 246.06 0 260 0 460 -0.2 461 -0.4 470 -0.4 476.06 0 490 0}
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    return [wrdata::at $times $values [expr {max(0.0, min(490.0, $t))}]]
}

# Return the current of a model enhancer: proportional to the input above its threshold, delayed, and full at 0.4 V
proc sre_model {input threshold peak} {
    return [expr {$peak * max(0.0, min(1.0, ($input - $threshold) / (0.4 - $threshold)))}]
}

# Write a run in which each polarity and output has its own threshold, peak and delay in ns
proc sre_run {path models {options {}}} {
    set rows {}
    for {set i 0} {$i <= 9800} {incr i} {
        set t [expr {$i * 0.05}]
        set input [sre_input $t]
        set currents {}
        foreach polarity {positive negative} sign {1.0 -1.0} {
            foreach device {push pull} {
                lassign [dict get $models $polarity $device] threshold peak delay
                dict set currents $polarity $device [sre_model [expr {$sign * [sre_input [expr {$t - $delay}]]}] $threshold $peak]
            }
        }
        set push [expr {[dict get $currents positive push] + [dict get $currents negative push]}]
        set pull [expr {[dict get $currents positive pull] + [dict get $currents negative pull]}]
        if {[dict exists $options rest] && $t >= 20} {
            set push [expr {$push + [dict get $options rest]}]
        }
        if {[dict exists $options reversed]} {
            set push [expr {-$push}]
        }
        set outp [expr {0.9 + 500.0 * ($push - $pull) / 2}]
        if {[dict exists $options excursion] && $i == 4700} {
            set outp 1.6
        }
        lassign [expr {[dict exists $options ota] ? [dict get $options ota] : {0.105e-3 -0.115e-3}}] opa ona
        lappend rows [list [expr {$t * 1e-9}] [expr {0.3 + $input / 2}] [expr {0.3 - $input / 2}] $outp [expr {1.8 - $outp}] 0.9 [expr {-$push}] $pull $opa $ona]
    }
    set columns {time v(sp) v(sn) v(outp) v(outn) v(vcmo) i(vvddx) i(vvssx) i(vopa) i(vona)}
    if {[dict exists $options drop]} {
        set keep [lsearch -exact -not -all $columns [dict get $options drop]]
        set columns [lmap k $keep {lindex $columns $k}]
        set rows [lmap row $rows {lmap k $keep {lindex $row $k}}]
    }
    write_table $path $columns $rows
}

# Return the known figures of one model: threshold, delay and charge after release in V, ns and C
proc sre_expected {threshold peak delay} {
    set measured [expr {$threshold + 0.01 * (0.4 - $threshold) + 0.001 * $delay}]
    set off_level [expr {$threshold + 0.1 * (0.4 - $threshold)}]
    set turnoff [expr {$delay - ($off_level - $measured) / 0.066}]
    set excess [expr {$measured + 0.066 * $delay - $threshold}]
    set charge [expr {$peak * $excess / (0.4 - $threshold) * ($excess / 0.066 * 1e-9) / 2}]
    return [list $measured $turnoff $charge]
}

set models {
    positive {push {0.100 0.25e-3 1.0} pull {0.110 0.30e-3 1.2}}
    negative {push {0.095 0.20e-3 0.8} pull {0.120 0.28e-3 1.5}}
}
set swapped [dict create positive [dict get $models negative] negative [dict get $models positive]]
set path [file join $::scratch sre.txt]

# Work out the answers of the models
set thresholds {}
set delays {}
set charges {}
set bounds {}
foreach polarity {positive negative} {
    foreach device {push pull} {
        lassign [dict get $models $polarity $device] threshold peak delay
        lassign [sre_expected $threshold $peak $delay] measured turnoff charge
        lappend thresholds $measured
        lappend delays $turnoff
        lappend charges $charge
        lappend bounds [expr {($peak + 0.11e-3) * $turnoff * 1e-9}]
    }
}

# Measure the known models in both orders of the polarities
# The amplifier's copy carries 0.105 and 0.115 mA, in one order and then the other: 0.11 mA per output.
foreach {name case ota} [list "as given" $models {0.105e-3 -0.115e-3} "polarities swapped" $swapped {-0.115e-3 0.105e-3}] {
    puts "sre: models, $name"
    sre_run $path $case [list ota $ota]
    set figures [sre::figures [wrdata::read $path]]
    check_near "lowest threshold, $name" [dict get $figures threshold_min_mv] [expr {1e3 * [tcl::mathfunc::min {*}$thresholds]}] 2e-3
    check_near "highest threshold, $name" [dict get $figures threshold_max_mv] [expr {1e3 * [tcl::mathfunc::max {*}$thresholds]}] 2e-3
    check_near "largest peak, $name" [dict get $figures peak_max_ma] 0.30 1e-6
    check_near "smallest peak, $name" [dict get $figures peak_min_ma] 0.20 1e-6
    check_near "slowest turn-off, $name" [dict get $figures turnoff_ns] [tcl::mathfunc::max {*}$delays] 0.02
    check_near "charge bound, $name" [dict get $figures charge_bound_pc] [expr {1e12 * [tcl::mathfunc::max {*}$bounds]}] 0.02
    check_near "charge after release, $name" [dict get $figures charge_after_pc] [expr {1e12 * [tcl::mathfunc::max {*}$charges]}] 0.05
    check_near "amplifier current, $name" [dict get $figures ota_current_ma] 0.11 1e-6
}

# Refuse an amplifier copy whose outputs carry currents of one sign, none, or no column
puts "sre: bad amplifier copy"
sre_run $path $models {ota {0.105e-3 0.115e-3}}
check_error "amplifier outputs of one sign fail" {sre::figures [wrdata::read $path]} "*not opposite*"
sre_run $path $models {ota {1e-9 -1e-9}}
check_error "unbiased amplifier fails" {sre::figures [wrdata::read $path]} "*below*"
sre_run $path $models {drop i(vona)}
check_error "missing amplifier ammeter fails" {sre::figures [wrdata::read $path]} "*no column*"

# Refuse an enhancer that fires at rest or never fires, a reversed ammeter and an output beyond the swing
puts "sre: bad inputs"
sre_run $path $models {rest 5e-6}
check_error "current at rest fails" {sre::figures [wrdata::read $path]} "*at rest*"
set silent {
    positive {push {0.1 0 1.0} pull {0.1 0 1.0}}
    negative {push {0.1 0 1.0} pull {0.1 0 1.0}}
}
sre_run $path $silent
check_error "silent enhancer fails" {sre::figures [wrdata::read $path]} "*never fired*"
sre_run $path $models {reversed 1}
check_error "reversed push ammeter fails" {sre::figures [wrdata::read $path]} "*never fired*"
sre_run $path $models {excursion 1}
check_error "output beyond the swing fails" {sre::figures [wrdata::read $path]} "*beyond the swing*"
set late {
    positive {push {0.100 0.25e-3 25.0} pull {0.110 0.30e-3 1.2}}
    negative {push {0.095 0.20e-3 0.8} pull {0.120 0.28e-3 1.5}}
}
sre_run $path $late
check_error "current still on at the end of the window fails" {sre::figures [wrdata::read $path]} "*does not fall*"
write_table $path {time v(sp) v(sn)} {{0 0.3 0.3} {1e-9 0.3 0.3}}
check_error "missing ammeter fails" {sre::figures [wrdata::read $path]} "*no column*"
check_error "missing run fails" {sre::report [file join $::scratch no_run]} "*no file*"
set code [catch {exec env -u SIGNOFF_DIR tclsh tcl/measure_sre.tcl 2>@1}]
check "script fails without a run folder" {$code != 0}
set code [catch {exec env SIGNOFF_DIR=[file join $::scratch no_run] tclsh tcl/measure_sre.tcl 2>@1}]
check "script fails on an empty run folder" {$code != 0}

# Clamps and ceilings of the amplifier copies: known values with the larger figure on one side, then the other
puts "sre: folding-node clamps and ceilings"
proc clamp_run {path values} {
    set names {time fold_p fold_n rest_fp rest_fn rest_vref clamp_p clamp_n copy_p copy_n mirror_p mirror_n
        rest_gp rest_gn rest_vgrp rest_vgrn ceiling_p ceiling_n}
    write_table $path $names [list [concat 0 $values] [concat 4.9e-7 $values]]
}
set path [file join $::scratch sre_clamps.txt]
foreach {name values} {
    "p side worse" {0.49 0.12 0.15 0.14 0.25 1.5e-6 0.4e-6 3.5e-6 0.9e-6 -1.2e-6 -0.3e-6 0.80 0.81 0.83 0.85 2e-9 0.5e-9}
    "n side worse" {0.12 0.49 0.14 0.15 0.25 0.4e-6 1.5e-6 0.9e-6 3.5e-6 -0.3e-6 -1.2e-6 0.81 0.80 0.85 0.83 0.5e-9 2e-9}
} {
    clamp_run $path $values
    set figures [sre::clamps [wrdata::read $path]]
    check_near "steered folding node, $name" [dict get $figures fold_steered_mv] 490 1e-6
    check_near "reference above the higher folding node, $name" [dict get $figures reference_gap_mv] 100 1e-6
    check_near "clamp at rest, $name" [dict get $figures clamp_rest_ua] 1.5 1e-6
    check_near "clamp copy at rest, $name" [dict get $figures clamp_copy_rest_ua] 3.5 1e-6
    check_near "mirror at rest, $name" [dict get $figures mirror_rest_ua] 1.2 1e-6
    check_near "ceiling trip above the higher cascode gate, $name" [dict get $figures ceiling_gap_mv] 30 1e-6
    check_near "ceiling at rest, $name" [dict get $figures ceiling_rest_ua] 0.002 1e-6
}

# A reference below its node at rest would fire the clamp or the ceiling, and must show as a negative gap
clamp_run $path {0.49 0.12 0.15 0.14 0.13 1.5e-6 0.4e-6 3.5e-6 0.9e-6 -1.2e-6 -0.3e-6 0.80 0.86 0.83 0.85 2e-9 0.5e-9}
set figures [sre::clamps [wrdata::read $path]]
check_near "reference below a folding node keeps its sign" [dict get $figures reference_gap_mv] -20 1e-6
check_near "ceiling trip below its cascode gate keeps its sign" [dict get $figures ceiling_gap_mv] -10 1e-6
clamp_run $path {0.12 0.12 0.15 0.14 0.25 1.5e-6 0.4e-6 3.5e-6 0.9e-6 -1.2e-6 -0.3e-6 0.80 0.81 0.83 0.85 2e-9 0.5e-9}
check_error "steered copy not above the copy at rest fails" {sre::clamps [wrdata::read $path]} "*stands above*"
write_table $path {time fold_p fold_n} {{0 0.49 0.12} {1e-9 0.49 0.12}}
check_error "missing clamp column fails" {sre::clamps [wrdata::read $path]} "*no column*"
set values {0.49 0.12 0.15 0.14 1.5e-6 0.4e-6 3.5e-6 0.9e-6 -1.2e-6 -0.3e-6 0.80 0.81 0.83 0.85 2e-9 0.5e-9}
write_table $path {time fold_p fold_n rest_fp rest_fn clamp_p clamp_n copy_p copy_n mirror_p mirror_n rest_gp rest_gn rest_vgrp rest_vgrn ceiling_p ceiling_n} \
    [list [concat 0 $values] [concat 1e-9 $values]]
check_error "missing reference column fails" {sre::clamps [wrdata::read $path]} "*no column*"
