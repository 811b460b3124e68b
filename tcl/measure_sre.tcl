# enhancer figures

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval sre {
    # ramp start, ramp end, hold start, fall start and window end of each polarity, in s
    variable windows {
        positive {30e-9 230e-9 231e-9 240e-9 260e-9}
        negative {260e-9 460e-9 461e-9 470e-9 490e-9}
    }
    variable fire_share 0.01
    variable off_share 0.1
    variable swing 0.6

    # The amplifier's own output current, read from the bench's separate copy of it with its inputs held 0.4 V
    # apart, must be at least this much, or its copy is not biased
    variable ota_floor 1e-6
}

# Return the amplifier's current per output: half the difference of its two output currents at the end of the
# run, which must flow in opposite directions
proc sre::ota_current {data} {
    variable ota_floor
    set times [wrdata::column $data time]
    set end [lindex $times end]
    set positive [wrdata::at $times [wrdata::column $data i(vopa)] $end]
    set negative [wrdata::at $times [wrdata::column $data i(vona)] $end]
    if {$positive * $negative >= 0} {
        error "sre: the amplifier's outputs carry [format %.3g $positive] and [format %.3g $negative] A, not opposite currents"
    }
    set current [expr {(abs($positive) + abs($negative)) / 2.0}]
    if {$current < $ota_floor} {
        error "sre: the amplifier's output current [format %.3g $current] A is below [format %.3g $ota_floor] A"
    }
    return $current
}

# Return the time at which a waveform first rises through a level in a window
proc sre::first_rise {times values level from to} {
    set previous_time {}
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        if {$value > $level} {
            if {$previous_time eq ""} {
                return $time
            }
            return [expr {$previous_time + ($time - $previous_time) * ($level - $previous_value) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return {}
}

# Return the time after which a waveform stays at or below a level until the end of a window
#
# Nothing is returned when the waveform ends above the level or never falls through it.
proc sre::last_fall {times values level from to} {
    set crossing {}
    set previous_time {}
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        if {$previous_time ne "" && $previous_value > $level && $value <= $level} {
            set crossing [expr {$previous_time + ($time - $previous_time) * ($previous_value - $level) / ($previous_value - $value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$previous_time eq "" || $previous_value > $level} {
        return {}
    }
    return $crossing
}

# Return the largest value of a waveform in a window
proc sre::largest {times values from to} {
    set largest {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && ($largest eq "" || $value > $largest)} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "sre: no waveform between [format %.4g $from] and [format %.4g $to] s"
    }
    return $largest
}

# Measure one output current in one polarity: threshold, peak, turn-off delay and charge after release
#
# The enhancer fires when its current passes a share of its peak on the slow ramp. The turn-off delay runs
# from the falling input crossing that threshold to the current falling for good below a tenth of the peak.
proc sre::polarity {times input current window} {
    variable fire_share
    variable off_share
    lassign $window start ramp_end hold fall stop

    set peak [sre::largest $times $current $hold $fall]
    if {$peak < 1e-6} {
        error "sre: the enhancer never fired at full input (peak [format %.3g $peak] A)"
    }

    # threshold on the rising ramp
    set level [expr {$fire_share * $peak}]
    if {[wrdata::at $times $current $start] > $level} {
        error "sre: the current is above [format %.3g $level] A at rest, before the ramp"
    }
    set fired [sre::first_rise $times $current $level $start $ramp_end]
    if {$fired eq ""} {
        error "sre: no firing on the ramp between [format %.4g $start] and [format %.4g $ramp_end] s"
    }
    set threshold [wrdata::at $times $input $fired]

    # turn-off after the falling input crosses the threshold
    set crossed [sre::first_rise $times [lmap value $input {expr {-$value}}] [expr {-$threshold}] $fall $stop]
    if {$crossed eq ""} {
        error "sre: the input never fell below its threshold after [format %.4g $fall] s"
    }
    set off [sre::last_fall $times $current [expr {$off_share * $peak}] $fall $stop]
    if {$off eq ""} {
        error "sre: the current does not fall for good below a tenth of its peak between [format %.4g $fall] and [format %.4g $stop] s"
    }
    set charge [expr {[wrdata::mean $times $current $crossed $stop] * ($stop - $crossed)}]

    return [dict create threshold $threshold peak $peak delay [expr {$off - $crossed}] charge $charge]
}

# Compute every figure from the columns of the bench
proc sre::figures {data} {
    variable windows
    variable swing

    set times [wrdata::column $data time]
    set sp [wrdata::column $data v(sp)]
    set sn [wrdata::column $data v(sn)]
    set push [lmap value [wrdata::column $data i(vvddx)] {expr {-$value}}]
    set pull [wrdata::column $data i(vvssx)]

    # outputs must stay within the signal swing, or the peak is read on devices out of saturation
    set vcmo [wrdata::column $data v(vcmo)]
    set excursion 0.0
    foreach outp [wrdata::column $data v(outp)] outn [wrdata::column $data v(outn)] reference $vcmo {
        set excursion [expr {max($excursion, abs($outp - $reference), abs($outn - $reference))}]
    }
    if {$excursion > $swing} {
        error "sre: an output moved [format %.3f $excursion] V from VCMO, beyond the swing"
    }

    set results {}
    foreach {name window} $windows {
        set sign [expr {$name eq "positive" ? 1.0 : -1.0}]
        set input [lmap p $sp n $sn {expr {$sign * ($p - $n)}}]
        foreach {device current} [list push $push pull $pull] {
            set result [sre::polarity $times $input $current $window]
            puts [format "sre: %s %s threshold %.1f mV, peak %.3f mA, turn-off %.3f ns, charge after release %.4f pC" \
                $name $device [expr {1e3 * [dict get $result threshold]}] [expr {1e3 * [dict get $result peak]}] \
                [expr {1e9 * [dict get $result delay]}] [expr {1e12 * [dict get $result charge]}]]
            lappend results $result
        }
    }

    set thresholds [lmap result $results {dict get $result threshold}]
    set peaks [lmap result $results {dict get $result peak}]
    set delays [lmap result $results {dict get $result delay}]
    set charges [lmap result $results {dict get $result charge}]
    set ota_current [sre::ota_current $data]
    set bounds [lmap result $results {expr {([dict get $result peak] + $ota_current) * [dict get $result delay]}}]
    return [dict create \
        threshold_min_mv [expr {1e3 * [tcl::mathfunc::min {*}$thresholds]}] \
        threshold_max_mv [expr {1e3 * [tcl::mathfunc::max {*}$thresholds]}] \
        peak_min_ma [expr {1e3 * [tcl::mathfunc::min {*}$peaks]}] \
        peak_max_ma [expr {1e3 * [tcl::mathfunc::max {*}$peaks]}] \
        turnoff_ns [expr {1e9 * [tcl::mathfunc::max {*}$delays]}] \
        charge_bound_pc [expr {1e12 * [tcl::mathfunc::max {*}$bounds]}] \
        charge_after_pc [expr {1e12 * [tcl::mathfunc::max {*}$charges]}] \
        ota_current_ma [expr {1e3 * $ota_current}] \
        output_excursion_mv [expr {1e3 * $excursion}]]
}

# Return the figures of the amplifier copies' clamps and ceilings at the end of the run: the highest folding
# node of the steered copy, and of the copy at rest the clamp reference's height above the folding nodes and
# the ceilings' trip level above the cascode gates (lower side), and the clamp, clamp-copy, mirror and
# ceiling pull-down currents (larger side)
#
# Both gaps keep their sign, so a reference at or below its node shows as zero or less.
proc sre::clamps {data} {
    set times [wrdata::column $data time]
    set end [lindex $times end]
    foreach name {fold_p fold_n rest_fp rest_fn rest_vref clamp_p clamp_n copy_p copy_n mirror_p mirror_n
            rest_gp rest_gn rest_vgrp rest_vgrn ceiling_p ceiling_n} {
        set $name [wrdata::at $times [wrdata::column $data $name] $end]
    }
    set fold [expr {max($fold_p, $fold_n)}]
    if {$fold <= max($rest_fp, $rest_fn)} {
        error "sre: no folding node of the steered copy stands above the copy at rest ([format %.3f $fold] V)"
    }
    return [dict create \
        fold_steered_mv [expr {1e3 * $fold}] \
        reference_gap_mv [expr {1e3 * ($rest_vref - max($rest_fp, $rest_fn))}] \
        clamp_rest_ua [expr {1e6 * max(abs($clamp_p), abs($clamp_n))}] \
        clamp_copy_rest_ua [expr {1e6 * max(abs($copy_p), abs($copy_n))}] \
        mirror_rest_ua [expr {1e6 * max(abs($mirror_p), abs($mirror_n))}] \
        ceiling_gap_mv [expr {1e3 * min($rest_vgrp - $rest_gp, $rest_vgrn - $rest_gn)}] \
        ceiling_rest_ua [expr {1e6 * max(abs($ceiling_p), abs($ceiling_n))}]]
}

# Print the figures of one run
proc sre::report {folder} {
    set figures [sre::figures [wrdata::read [file join $folder sre.txt]]]
    set figures [dict merge $figures [sre::clamps [wrdata::read [file join $folder sre_clamps.txt]]]]
    dict for {name value} $figures {
        wrdata::figure $name $value
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_sre.tcl"} {
    wrdata::post sre sre::report
}
