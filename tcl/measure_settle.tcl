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

    # The supply currents are averaged over 2 ns before every figure of the enhancer, so displacement current
    # through wiring on VDDX and VSSX cancels while the firing, about 10 ns long, keeps its charge.
    variable average_window 2e-9
    variable ota_path xcore.xota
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

# Return the mean of a waveform over a window of a given width centred on each sample
#
# The window is cut short at the ends of the record. The waveform is taken as piecewise linear between samples.
proc settle::moving_mean {times values width} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "settle: no waveform to average"
    }
    if {$width <= 0} {
        error "settle: averaging window of [format %.3g $width] s"
    }

    # running integral at each sample
    set integral {0.0}
    set total 0.0
    for {set i 1} {$i < $count} {incr i} {
        set total [expr {$total + ([lindex $times $i] - [lindex $times [expr {$i - 1}]]) * ([lindex $values $i] + [lindex $values [expr {$i - 1}]]) / 2.0}]
        lappend integral $total
    }

    # difference of the integral across each window, with cursors that only move forward
    set first [lindex $times 0]
    set last [lindex $times end]
    set low_cursor 0
    set high_cursor 0
    set result {}
    foreach t $times {
        set low [expr {max($first, $t - $width / 2.0)}]
        set high [expr {min($last, $t + $width / 2.0)}]
        set area [expr {[settle::integral_at $times $values $integral high_cursor $high] - [settle::integral_at $times $values $integral low_cursor $low]}]
        lappend result [expr {$area / ($high - $low)}]
    }
    return $result
}

# Return the running integral at time t, moving the caller's cursor to the sample at or before t
proc settle::integral_at {times values integral cursor_name t} {
    upvar 1 $cursor_name cursor
    set last [expr {[llength $times] - 1}]
    while {$cursor < $last - 1 && [lindex $times [expr {$cursor + 1}]] <= $t} {
        incr cursor
    }
    set t0 [lindex $times $cursor]
    set t1 [lindex $times [expr {$cursor + 1}]]
    set y0 [lindex $values $cursor]
    set y1 [lindex $values [expr {$cursor + 1}]]
    set y [expr {$t1 > $t0 ? $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0) : $y0}]
    return [expr {[lindex $integral $cursor] + ($t - $t0) * ($y0 + $y) / 2.0}]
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

# Return the enhancer's activity from one auxiliary-current waveform: peak, firings, quiet and sampling currents
proc settle::activity {times aux full small} {
    variable samples
    variable p1_window
    variable p2_window
    variable firing_share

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
    return [dict create peak $peak counts $counts quiet $quiet sampling $sampling]
}

# Compute every figure from the columns of the bench
proc settle::figures {data} {
    variable average_window
    variable samples
    variable p2_window
    variable p2_end
    variable tolerance

    set times [wrdata::column $data time]
    set vod [wrdata::column $data vod]
    set vocm [wrdata::column $data vocm]
    set push [wrdata::column $data ipush]
    set pull [wrdata::column $data ipull]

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

    # take the auxiliary current as the larger of push and pull, each averaged over the window
    set aux {}
    foreach a [settle::moving_mean $times $push $average_window] b [settle::moving_mean $times $pull $average_window] {
        lappend aux [expr {max(abs($a), abs($b))}]
    }
    set activity [settle::activity $times $aux $full $small]
    set peak [dict get $activity peak]

    # log the same figures before averaging, for comparison
    set raw [settle::activity $times [lmap a $push b $pull {expr {max(abs($a), abs($b))}}] $full $small]
    puts [format "settle: before averaging, peak %.4f mA, small steps %.3f%%, sampling phases %.3f%%, firings %s" \
        [expr {1000.0 * [dict get $raw peak]}] [expr {100.0 * [dict get $raw quiet] / [dict get $raw peak]}] \
        [expr {100.0 * [dict get $raw sampling] / [dict get $raw peak]}] [dict get $raw counts]]

    # settling, worst of the full-scale polarities
    set tsettle 0.0
    foreach k $full {
        set start [settle::cycle_start $k]
        set value [settle::settling_time $times $vod [expr {$start + [lindex $p2_window 0]}] [expr {$start + $p2_end}] $tolerance]
        set tsettle [expr {max($tsettle, $value)}]
    }

    # common mode at the end of the lead-in amplification phase
    set cm [wrdata::at $times $vocm [expr {[settle::cycle_start 0] + $p2_end}]]

    set counts [dict get $activity counts]
    return [dict create \
        tsettle_ns [expr {$tsettle * 1e9}] \
        aux_small_pct [expr {100.0 * [dict get $activity quiet] / $peak}] \
        sre_firings_min [tcl::mathfunc::min {*}$counts] \
        sre_firings_max [tcl::mathfunc::max {*}$counts] \
        aux_p1_pct [expr {100.0 * [dict get $activity sampling] / $peak}] \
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
        set held [lmap name [dict keys $data] {expr {[string match v(*) $name] ? [string range $name 2 end-1] : [continue]}}]
        set name [ota::pick_name $held [ota::net_names $ota_path $node] "settle: the folding-node record"]
        set values [wrdata::column $data v($name)]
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
