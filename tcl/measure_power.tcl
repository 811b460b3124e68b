# power bench figures

source [file join [file dirname [info script]] sampling.tcl]

namespace eval power {
    variable supplies {i(vvdd) i(vvddx) i(vvref)}
}

# Return the mean of a waveform over a window, integrating it piecewise-linearly
proc power::mean {times values start stop} {
    if {$stop <= $start} {
        error "power: empty window $start to $stop"
    }
    set first [wrdata::at $times $values $start]
    set last [wrdata::at $times $values $stop]
    set area 0.0
    set previous_time $start
    set previous_value $first
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time $time
        set previous_value $value
    }
    set area [expr {$area + ($stop - $previous_time) * ($last + $previous_value) / 2.0}]
    return [expr {$area / ($stop - $start)}]
}

# Return the mean power drawn from every supply over one period, in mW
proc power::static_mw {data start} {
    variable supplies
    set stop [expr {$start + $sampling::period}]
    set times [wrdata::column $data time]
    set voltage [wrdata::column $data v(vdd)]
    set total 0.0
    foreach supply $supplies {
        set delivered {}
        foreach volts $voltage amps [wrdata::column $data $supply] {
            lappend delivered [expr {-$volts * $amps}]
        }
        set total [expr {$total + [power::mean $times $delivered $start $stop]}]
    }
    if {$total <= 0} {
        error "power: the supplies absorb [format %.3g $total] W"
    }
    return [expr {1000.0 * $total}]
}

# Print the figures of one run
proc power::report {folder} {
    set data [wrdata::read [file join $folder power.txt]]
    wrdata::figure cm_start_mv [sampling::cm_error_mv $data [expr {[sampling::input_time 0] - 2e-9}]]
    wrdata::figure static_mw [power::static_mw $data $sampling::period]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_power.tcl"} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "measure_power: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {power::report $::env(SIGNOFF_DIR)} message]} {
        puts stderr "measure_power: $message"
        exit 1
    }
}
