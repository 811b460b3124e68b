# settle bench measurement

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] measure_loop.tcl]

namespace eval settle {
    variable period 200e-9
    variable samples {0.6 -0.6 -0.6 0.6 0.6 0.05 -0.05}
    variable long_period 1000e-9
    variable long_samples {0.6 -0.6}
    variable p1_end 98e-9
    variable p2_start 100e-9
    variable tolerance 1e-3
    variable firing_share 0.1

    # Each p2 is read up to 2.5 ns before the next cycle and its end value 3.5 ns before it, on the flat part
    # before the falling edge of p2.
    variable p2_margin 2.5e-9
    variable end_margin 3.5e-9

    # The supply currents are averaged over 2 ns before every figure of the enhancer, so displacement current
    # through wiring on VDDX and VSSX cancels while the firing, about 10 ns long, keeps its charge.
    variable average_window 2e-9
    variable ota_path xcore.xota
}

# Return the cycles of the bench, each a dict of start, length, input and kind (lead, sample or long)
proc settle::cycles {} {
    variable period
    variable samples
    variable long_period
    variable long_samples
    set cycles [list [dict create start 0.0 length $period input 0.0 kind lead]]
    set start $period
    foreach sample $samples {
        lappend cycles [dict create start $start length $period input $sample kind sample]
        set start [expr {$start + $period}]
    }
    foreach sample $long_samples {
        lappend cycles [dict create start $start length $long_period input $sample kind long]
        set start [expr {$start + $long_period}]
    }
    return $cycles
}

# Return the sampling phase, the amplification phase and the time of the end value of a cycle
proc settle::p1_window {cycle} {
    variable p1_end
    set start [dict get $cycle start]
    return [list $start [expr {$start + $p1_end}]]
}

proc settle::p2_window {cycle} {
    variable p2_start
    variable p2_margin
    set start [dict get $cycle start]
    return [list [expr {$start + $p2_start}] [expr {$start + [dict get $cycle length] - $p2_margin}]]
}

proc settle::p2_end {cycle} {
    variable end_margin
    return [expr {[dict get $cycle start] + [dict get $cycle length] - $end_margin}]
}

# Return the cycles that a figure reads: full-scale and small steps, and every sample after the lead-in
proc settle::select {cycles which} {
    set chosen {}
    foreach cycle $cycles {
        set input [dict get $cycle input]
        set kind [dict get $cycle kind]
        switch $which {
            full {set keep [expr {$kind ne "lead" && abs($input) >= 0.3}]}
            small {set keep [expr {$kind ne "lead" && abs($input) < 0.3}]}
            sampled {set keep [expr {$kind ne "lead"}]}
            default {error "settle: no selection $which"}
        }
        if {$keep} {
            lappend chosen $cycle
        }
    }
    return $chosen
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

# Return the largest absolute value of a column in a window
proc settle::largest {times column window} {
    set largest 0.0
    foreach index [settle::window $times {*}$window] {
        set largest [expr {max($largest, abs([lindex $column $index]))}]
    }
    return $largest
}

# Return the time from `from` to the last entry into the band about final, within from to `to`
proc settle::settling_time {times values from to final tolerance} {
    set band [expr {$tolerance * abs($final)}]
    if {$band <= 0} {
        error "settle: no step to settle at [format %.4g $to] s"
    }
    set last_out {}
    foreach index [settle::window $times $from $to] {
        if {abs([lindex $values $index] - $final) > $band} {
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

# Return the settled value of a long phase, failing when the record holds no full-scale step there
proc settle::settled_value {times vod cycle} {
    set input [dict get $cycle input]
    set at [settle::p2_end $cycle]
    if {[lindex $times end] < $at} {
        error [format "settle: no long phase of %+.2f V, the record ends at %.1f ns, before its end at %.1f ns" \
            $input [expr {[lindex $times end] * 1e9}] [expr {$at * 1e9}]]
    }
    set settled [wrdata::at $times $vod $at]
    set ratio [expr {$settled / (2.0 * $input)}]
    if {$ratio < 0.8 || $ratio > 1.2} {
        error [format "settle: no long phase of %+.2f V, the output reads %.4f V at %.1f ns" \
            $input $settled [expr {$at * 1e9}]]
    }
    return $settled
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
proc settle::activity {times aux cycles} {
    variable firing_share

    # peak during the full-scale amplification phases
    set peak 0.0
    foreach cycle [settle::select $cycles full] {
        set peak [expr {max($peak, [settle::largest $times $aux [settle::p2_window $cycle]])}]
    }
    if {$peak < 1e-6} {
        error "settle: the enhancer never fired in a full-scale step (peak [format %.3g $peak] A)"
    }

    # firings per full-scale step
    set counts {}
    foreach cycle [settle::select $cycles full] {
        lappend counts [settle::firings $times $aux {*}[settle::p2_window $cycle] [expr {$firing_share * $peak}]]
    }

    # activity in the small steps and in every sampling phase
    set quiet 0.0
    foreach cycle [settle::select $cycles small] {
        set quiet [expr {max($quiet, [settle::largest $times $aux [settle::p2_window $cycle]])}]
    }
    set sampling 0.0
    foreach cycle [settle::select $cycles sampled] {
        set sampling [expr {max($sampling, [settle::largest $times $aux [settle::p1_window $cycle]])}]
    }
    return [dict create peak $peak counts $counts quiet $quiet sampling $sampling]
}

# Return the settling time of each long phase and the end errors of the 200 ns samples of the same input
#
# Each end error is signed against the settled value, negative when the output falls short of it. The entry of
# each polarity keeps every sample's error in the bench's order, and as worst the one of largest magnitude.
proc settle::settling {times vod cycles} {
    variable tolerance
    set result {}
    foreach cycle [settle::select $cycles full] {
        if {[dict get $cycle kind] ne "long"} {
            continue
        }
        set input [dict get $cycle input]
        set settled [settle::settled_value $times $vod $cycle]
        lassign [settle::p2_window $cycle] from
        set time [settle::settling_time $times $vod $from [settle::p2_end $cycle] $settled $tolerance]

        set errors {}
        set worst {}
        foreach other $cycles {
            if {[dict get $other kind] eq "sample" && [dict get $other input] == $input} {
                set end [wrdata::at $times $vod [settle::p2_end $other]]
                set error [expr {($end - $settled) / $settled}]
                lappend errors $error
                if {$worst eq "" || abs($error) > abs($worst)} {
                    set worst $error
                }
            }
        }
        if {$worst eq ""} {
            error "settle: no 200 ns sample of [format %+.2f $input] V beside its long phase"
        }
        dict set result [expr {$input > 0 ? "pos" : "neg"}] \
            [dict create input $input settled $settled time $time error $worst errors $errors]
    }
    foreach sign {pos neg} {
        if {![dict exists $result $sign]} {
            error "settle: no long phase of each polarity in the schedule"
        }
    }
    return $result
}

# Compute every figure from the columns of the bench
proc settle::figures {data} {
    variable average_window

    set times [wrdata::column $data time]
    set vod [wrdata::column $data vod]
    set vocm [wrdata::column $data vocm]
    set push [wrdata::column $data ipush]
    set pull [wrdata::column $data ipull]
    set cycles [settle::cycles]

    # settle against the value that each long phase reaches
    set settling [settle::settling $times $vod $cycles]
    dict for {sign entry} $settling {
        puts [format "settle: %+.2f V settles to %.5f V in %.2f ns, the 200 ns samples end %s%% from it" \
            [dict get $entry input] [dict get $entry settled] [expr {[dict get $entry time] * 1e9}] \
            [join [lmap error [dict get $entry errors] {format %+.4f [expr {100.0 * $error}]}] {, }]]
    }

    # take the auxiliary current as the larger of push and pull, each averaged over the window
    set aux {}
    foreach a [settle::moving_mean $times $push $average_window] b [settle::moving_mean $times $pull $average_window] {
        lappend aux [expr {max(abs($a), abs($b))}]
    }
    set activity [settle::activity $times $aux $cycles]
    set peak [dict get $activity peak]

    # log the same figures before averaging, for comparison
    set raw [settle::activity $times [lmap a $push b $pull {expr {max(abs($a), abs($b))}}] $cycles]
    puts [format "settle: before averaging, peak %.4f mA, small steps %.3f%%, sampling phases %.3f%%, firings %s" \
        [expr {1000.0 * [dict get $raw peak]}] [expr {100.0 * [dict get $raw quiet] / [dict get $raw peak]}] \
        [expr {100.0 * [dict get $raw sampling] / [dict get $raw peak]}] [dict get $raw counts]]

    # common mode at the end of the lead-in amplification phase
    set cm [wrdata::at $times $vocm [settle::p2_end [lindex $cycles 0]]]

    set positive [dict get $settling pos]
    set negative [dict get $settling neg]
    set counts [dict get $activity counts]
    return [dict create \
        tsettle_ns [expr {1e9 * max([dict get $positive time], [dict get $negative time])}] \
        tsettle_pos_ns [expr {1e9 * [dict get $positive time]}] \
        tsettle_neg_ns [expr {1e9 * [dict get $negative time]}] \
        end_error_pos_pct [expr {100.0 * [dict get $positive error]}] \
        end_error_neg_pct [expr {100.0 * [dict get $negative error]}] \
        end_error_pct [expr {100.0 * max(abs([dict get $positive error]), abs([dict get $negative error]))}] \
        aux_small_pct [expr {100.0 * [dict get $activity quiet] / $peak}] \
        sre_firings_min [tcl::mathfunc::min {*}$counts] \
        sre_firings_max [tcl::mathfunc::max {*}$counts] \
        aux_p1_pct [expr {100.0 * [dict get $activity sampling] / $peak}] \
        cm_start_mv [expr {1000.0 * abs($cm)}] \
        aux_peak_ma [expr {1000.0 * $peak}]]
}

# Return the largest excursion in mV of any folding node from its value at the start of a full-scale p2
proc settle::fold_excursion {data} {
    variable ota_path
    set times [wrdata::column $data time]
    set largest 0.0
    foreach node $ota::folding {
        set held [lmap name [dict keys $data] {expr {[string match v(*) $name] ? [string range $name 2 end-1] : [continue]}}]
        set name [ota::pick_name $held [ota::net_names $ota_path $node] "settle: the folding-node record"]
        set values [wrdata::column $data v($name)]
        foreach cycle [settle::select [settle::cycles] full] {
            lassign [settle::p2_window $cycle] from to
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
