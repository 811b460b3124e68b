# settle bench measurement

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] measure_loop.tcl]

namespace eval settle {
    variable period 200e-9
    variable samples {0.6 -0.6 0.05 -0.05}
    variable p1_window {0 98e-9}
    variable p2_window {100e-9 197.5e-9}
    variable p2_end 196.5e-9
    variable tolerance 1e-3
    variable firing_share 0.1
    variable ota_path xdut.xcore.xota
}

# Return the start of cycle k; the lead-in cycle is 0 and samples are 1 to 4
proc settle::cycle_start {k} {
    variable period
    return [expr {$k * $period}]
}

# Return the indices of the samples that lie in a time window, failing when there are none
proc settle::window {times from to} {
    set indices {}
    set index 0
    foreach t $times {
        if {$t >= $from && $t <= $to} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] < 2} {
        error "settle: no waveform between [format %.4g $from] and [format %.4g $to] s"
    }
    return $indices
}

# Return the largest absolute value of any of the given columns in a window
proc settle::largest {times columns from to} {
    set largest 0.0
    foreach index [settle::window $times $from $to] {
        foreach column $columns {
            set value [expr {abs([lindex $column $index])}]
            if {$value > $largest} {
                set largest $value
            }
        }
    }
    return $largest
}

# Return the settling time from `from` to the last exit from the band about the value at `to`
proc settle::settling_time {times values from to tolerance} {
    set final [wrdata::at $times $values $to]
    set band [expr {$tolerance * abs($final)}]
    if {$band <= 0} {
        error "settle: no step to settle at [format %.4g $to] s"
    }
    set last_out {}
    set previous {}
    foreach index [settle::window $times $from $to] {
        set error [expr {abs([lindex $values $index] - $final)}]
        if {$error > $band} {
            set last_out $index
        }
    }
    if {$last_out eq ""} {
        error "settle: the output never left its band after [format %.4g $from] s"
    }

    # interpolate the band crossing after the last sample outside it
    set next [expr {$last_out + 1}]
    set t0 [lindex $times $last_out]
    set e0 [expr {abs([lindex $values $last_out] - $final)}]
    if {$next >= [llength $times]} {
        return [expr {$t0 - $from}]
    }
    set t1 [lindex $times $next]
    set e1 [expr {abs([lindex $values $next] - $final)}]
    set crossing [expr {$e0 == $e1 ? $t1 : $t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    return [expr {$crossing - $from}]
}

# Count the rising crossings of a threshold in a window, counting a window that starts above it once
proc settle::firings {times current from to threshold} {
    set count 0
    set above 0
    foreach index [settle::window $times $from $to] {
        set now [expr {[lindex $current $index] > $threshold}]
        if {$now && !$above} {
            incr count
        }
        set above $now
    }
    return $count
}

# Compute every figure from the columns of the bench
proc settle::figures {data} {
    variable samples
    variable p1_window
    variable p2_window
    variable p2_end
    variable tolerance
    variable firing_share

    set times [wrdata::column $data time]
    set vod [wrdata::column $data vod]
    set vocm [wrdata::column $data vocm]
    set push [wrdata::column $data ipush]
    set pull [wrdata::column $data ipull]

    # take the auxiliary current as the larger of push and pull
    set aux {}
    foreach a $push b $pull {
        lappend aux [expr {max(abs($a), abs($b))}]
    }

    # split the samples into full-scale and small steps
    set full {}
    set small {}
    set k 0
    foreach sample $samples {
        incr k
        if {abs($sample) >= 0.3} {
            lappend full $k
        } else {
            lappend small $k
        }
    }

    # peak during the full-scale amplification phases
    set peak 0.0
    foreach k $full {
        set start [settle::cycle_start $k]
        set value [settle::largest $times [list $aux] [expr {$start + [lindex $p2_window 0]}] [expr {$start + [lindex $p2_window 1]}]]
        set peak [expr {max($peak, $value)}]
    }
    if {$peak < 1e-6} {
        error "settle: the enhancer never fired in a full-scale step (peak [format %.3g $peak] A)"
    }

    # settling, worst of the full-scale polarities
    set tsettle 0.0
    foreach k $full {
        set start [settle::cycle_start $k]
        set value [settle::settling_time $times $vod [expr {$start + [lindex $p2_window 0]}] [expr {$start + $p2_end}] $tolerance]
        set tsettle [expr {max($tsettle, $value)}]
    }

    # firings per full-scale step
    set counts {}
    foreach k $full {
        set start [settle::cycle_start $k]
        lappend counts [settle::firings $times $aux [expr {$start + [lindex $p2_window 0]}] [expr {$start + [lindex $p2_window 1]}] [expr {$firing_share * $peak}]]
    }

    # activity in the small steps and in every sampling phase
    set quiet 0.0
    foreach k $small {
        set start [settle::cycle_start $k]
        set quiet [expr {max($quiet, [settle::largest $times [list $aux] [expr {$start + [lindex $p2_window 0]}] [expr {$start + [lindex $p2_window 1]}]])}]
    }
    set sampling 0.0
    for {set k 1} {$k <= [llength $samples]} {incr k} {
        set start [settle::cycle_start $k]
        set sampling [expr {max($sampling, [settle::largest $times [list $aux] [expr {$start + [lindex $p1_window 0]}] [expr {$start + [lindex $p1_window 1]}]])}]
    }

    # common mode at the end of the lead-in amplification phase
    set cm [wrdata::at $times $vocm [expr {[settle::cycle_start 0] + $p2_end}]]

    return [dict create \
        tsettle_ns [expr {$tsettle * 1e9}] \
        aux_small_pct [expr {100.0 * $quiet / $peak}] \
        sre_firings_min [tcl::mathfunc::min {*}$counts] \
        sre_firings_max [tcl::mathfunc::max {*}$counts] \
        aux_p1_pct [expr {100.0 * $sampling / $peak}] \
        cm_start_mv [expr {1000.0 * abs($cm)}] \
        aux_peak_ma [expr {1000.0 * $peak}]]
}

# Return the largest excursion in mV of any folding node from its value at the start of a full-scale p2
proc settle::fold_excursion {data} {
    variable samples
    variable p2_window
    variable ota_path
    set times [wrdata::column $data time]
    set largest 0.0
    foreach node $ota::folding {
        set values [wrdata::column $data v([string tolower $ota_path.$node])]
        set k 0
        foreach sample $samples {
            incr k
            if {abs($sample) < 0.3} {
                continue
            }
            set from [expr {[settle::cycle_start $k] + [lindex $p2_window 0]}]
            set to [expr {[settle::cycle_start $k] + [lindex $p2_window 1]}]
            set before [wrdata::at $times $values $from]
            foreach index [settle::window $times $from $to] {
                set largest [expr {max($largest, abs([lindex $values $index] - $before))}]
            }
        }
    }
    return [expr {$largest * 1000.0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        set figures [settle::figures [wrdata::read [file join $folder settle.txt]]]
        dict set figures fold_excursion_mv [settle::fold_excursion [wrdata::read [file join $folder settle_nodes.txt]]]
        dict for {name value} $figures {
            wrdata::figure $name $value
        }
    } message]} {
        puts stderr "measure_settle: $message"
        exit 1
    }
}
