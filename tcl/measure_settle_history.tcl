# settle-history bench measurement
#
# Times each long amplification phase of benches/settle_history.sp against the value that the same phase reaches
# at its end, after six 200 ns samples of the other sign, and reads the largest distance from that value after
# 80 ns into p2 (late_error_pct), which shows how close a step that settles in time comes to leaving the band
# again. The band, the window of p2 and the settled value are those of the settle bench.

source [file join [file dirname [info script]] measure_settle.tcl]

namespace eval settle_history {
    # the bench's schedule: length in s, differential input in V and kind of each cycle, in order
    variable schedule {
        {200e-9 0.0 lead}
        {200e-9 -0.6 sample} {200e-9 -0.6 sample} {200e-9 -0.6 sample}
        {200e-9 -0.6 sample} {200e-9 -0.6 sample} {200e-9 -0.6 sample}
        {1000e-9 0.6 long}
        {200e-9 0.6 sample} {200e-9 0.6 sample} {200e-9 0.6 sample}
        {200e-9 0.6 sample} {200e-9 0.6 sample} {200e-9 0.6 sample}
        {1000e-9 -0.6 long}
    }
    # samples of the other sign that must come straight before each long phase
    variable history 6
    # time into p2 from which the late error is read: the specification's settling time
    variable late_from 80e-9
}

# Return the largest distance of vod from settled, as a share of it, from late_from into p2 to the end value
proc settle_history::late_error {times vod cycle settled} {
    variable late_from
    lassign [settle::p2_window $cycle] from
    set largest 0.0
    foreach index [settle::window $times [expr {$from + $late_from}] [settle::p2_end $cycle]] {
        set largest [expr {max($largest, abs([lindex $vod $index] - $settled) / abs($settled))}]
    }
    return $largest
}

# Return the cycles of the bench, each a dict of start, length, input and kind, as settle::cycles gives them
proc settle_history::cycles {} {
    variable schedule
    set cycles {}
    set start 0.0
    foreach entry $schedule {
        lassign $entry length input kind
        lappend cycles [dict create start $start length $length input $input kind $kind]
        set start [expr {$start + $length}]
    }
    return $cycles
}

# Return the settling time of each long phase, keyed pos and neg, failing when a long phase does not follow
# the bench's run of samples of the other sign
proc settle_history::settling {times vod cycles} {
    variable history
    set result {}
    set index 0
    foreach cycle $cycles {
        if {[dict get $cycle kind] eq "long"} {
            set input [dict get $cycle input]
            set before [lrange $cycles [expr {$index - $history}] [expr {$index - 1}]]
            if {$index < $history || [llength [lmap other $before {
                expr {[dict get $other input] * $input < 0 && abs([dict get $other input]) >= 0.3 ? 1 : [continue]}
            }]] != $history} {
                error "settle_history: the long phase of [format %+.2f $input] V does not follow $history full-scale samples of the other sign"
            }
            set settled [settle::settled_value $times $vod $cycle]
            lassign [settle::p2_window $cycle] from
            set time [settle::settling_time $times $vod $from [settle::p2_end $cycle] $settled $settle::tolerance]
            set sign [expr {$input > 0 ? "pos" : "neg"}]
            if {[dict exists $result $sign]} {
                error "settle_history: two long phases of [format %+.2f $input] V"
            }
            dict set result $sign [dict create input $input settled $settled time $time \
                late [settle_history::late_error $times $vod $cycle $settled]]
        }
        incr index
    }
    foreach sign {pos neg} {
        if {![dict exists $result $sign]} {
            error "settle_history: no long phase of each polarity in the schedule"
        }
    }
    return $result
}

# Compute every figure from the columns of the bench
proc settle_history::figures {data} {
    set times [wrdata::column $data time]
    set vod [wrdata::column $data vod]
    set settling [settle_history::settling $times $vod [settle_history::cycles]]
    dict for {sign entry} $settling {
        puts [format "settle_history: %+.2f V after six samples of the other sign settles to %.5f V in %.2f ns, at most %.4f%% from it after %.0f ns" \
            [dict get $entry input] [dict get $entry settled] [expr {[dict get $entry time] * 1e9}] \
            [expr {100.0 * [dict get $entry late]}] [expr {$settle_history::late_from * 1e9}]]
    }
    set positive [dict get [dict get $settling pos] time]
    set negative [dict get [dict get $settling neg] time]
    set late_positive [dict get [dict get $settling pos] late]
    set late_negative [dict get [dict get $settling neg] late]
    return [dict create \
        tsettle_ns [expr {1e9 * max($positive, $negative)}] \
        tsettle_pos_ns [expr {1e9 * $positive}] \
        tsettle_neg_ns [expr {1e9 * $negative}] \
        late_error_pct [expr {100.0 * max($late_positive, $late_negative)}] \
        late_error_pos_pct [expr {100.0 * $late_positive}] \
        late_error_neg_pct [expr {100.0 * $late_negative}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {
        dict for {name value} [settle_history::figures [wrdata::read [file join $folder settle_history.txt]]] {
            wrdata::figure $name $value
        }
    } message]} {
        puts stderr "measure_settle_history: $message"
        exit 1
    }
}
