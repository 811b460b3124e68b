# clock buffer figures

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval clkbuf {
    variable phases {c1 c1d c2}
    variable transitions {c1 c2 c1d c2 c2 c1 c2 c1d}
    variable off_share 0.1
    variable pair_window 1e-9
}

# Return the times at which a waveform crosses a level in one direction, rise or fall
proc clkbuf::crossings {times values level direction} {
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set rising [expr {$previous_value < $level && $value >= $level}]
            set falling [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
                lappend found [expr {$previous_time + ($time - $previous_time) * ($level - $previous_value) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Return the time in a list nearest to a given time
proc clkbuf::nearest {time candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq "" || abs($candidate - $time) < abs($best - $time)} {
            set best $candidate
        }
    }
    return $best
}

# Pair each time of one list with the nearest of another, failing when a pair lies too far apart
proc clkbuf::pairs {first second what} {
    variable pair_window
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "clkbuf: $what has [llength $first] and [llength $second] edges"
    }
    set result {}
    foreach time $first {
        set other [clkbuf::nearest $time $second]
        if {abs($other - $time) > $pair_window} {
            error "clkbuf: $what has an edge at [format %.4g $time] s with no partner within [format %.3g $pair_window] s"
        }
        lappend result [list $time $other]
    }
    return $result
}

# Return the largest misalignment between the edges of a phase and its complement, in s
proc clkbuf::skew {times true complement vdd name} {
    set half [expr {$vdd / 2.0}]
    set worst 0.0
    foreach {up down} {rise fall fall rise} {
        set edges [clkbuf::crossings $times $true $half $up]
        set others [clkbuf::crossings $times $complement $half $down]
        foreach pair [clkbuf::pairs $edges $others "$name $up"] {
            lassign $pair edge other
            set worst [expr {max($worst, abs($edge - $other))}]
        }
    }
    return $worst
}

# Return the instants at which a phase's switches are fully open or start to close
#
# A switch is open once its gate is below a tenth of the supply and its complement above nine tenths, and it
# starts to close as soon as either leaves that band.
proc clkbuf::instants {times true complement vdd name event} {
    variable off_share
    set low [expr {$off_share * $vdd}]
    set high [expr {(1.0 - $off_share) * $vdd}]
    if {$event eq "open"} {
        set pairs [clkbuf::pairs [clkbuf::crossings $times $true $low fall] [clkbuf::crossings $times $complement $high rise] "$name opening"]
        return [lmap pair $pairs {tcl::mathfunc::max {*}$pair}]
    }
    set pairs [clkbuf::pairs [clkbuf::crossings $times $true $low rise] [clkbuf::crossings $times $complement $high fall] "$name closing"]
    return [lmap pair $pairs {tcl::mathfunc::min {*}$pair}]
}

# Compute every figure from the buffered phases
proc clkbuf::figures {data} {
    variable phases
    variable transitions

    set times [wrdata::column $data time]
    set vdd [lindex [wrdata::column $data v(vdd)] 0]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "clkbuf: no supply voltage"
    }
    set signals [dict create]
    foreach phase $phases {
        dict set signals $phase [wrdata::column $data v(xdut.$phase)]
        dict set signals ${phase}b [wrdata::column $data v(xdut.${phase}b)]
    }

    # alignment of each phase with its complement
    set figures [dict create]
    set largest 0.0
    foreach phase $phases {
        set skew [clkbuf::skew $times [dict get $signals $phase] [dict get $signals ${phase}b] $vdd $phase]
        dict set figures skew_${phase}_ps [expr {1e12 * $skew}]
        set largest [expr {max($largest, $skew)}]
    }
    dict set figures skew_max_ps [expr {1e12 * $largest}]

    # gap between one phase opening and the next closing
    set gaps {}
    foreach {opening closing} $transitions {
        set opens [clkbuf::instants $times [dict get $signals $opening] [dict get $signals ${opening}b] $vdd $opening open]
        set closes [clkbuf::instants $times [dict get $signals $closing] [dict get $signals ${closing}b] $vdd $closing close]
        foreach close $closes {
            set gap [expr {$close - [clkbuf::nearest $close $opens]}]
            puts [format "clkbuf: %s opens %.3f ns before %s closes at %.3f ns" $opening [expr {1e9 * $gap}] $closing [expr {1e9 * $close}]]
            lappend gaps $gap
        }
    }
    dict set figures nonoverlap_ns [expr {1e9 * [tcl::mathfunc::min {*}$gaps]}]

    # delay of the bottom-plate opening after the top plate
    set half [expr {$vdd / 2.0}]
    set delays {}
    foreach pair [clkbuf::pairs [clkbuf::crossings $times [dict get $signals c1] $half fall] \
            [clkbuf::crossings $times [dict get $signals c1d] $half fall] "p1 and p1d opening"] {
        lassign $pair top bottom
        lappend delays [expr {$bottom - $top}]
    }
    dict set figures p1d_delay_ns [expr {1e9 * [tcl::mathfunc::min {*}$delays]}]
    return $figures
}

# Print the figures of one run
proc clkbuf::report {folder} {
    dict for {name value} [clkbuf::figures [wrdata::read [file join $folder clkbuf.txt]]] {
        wrdata::figure $name $value
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_clkbuf.tcl"} {
    wrdata::post clkbuf clkbuf::report
}
