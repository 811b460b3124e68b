# startup bench figures

source [file join [file dirname [info script]] sampling.tcl]

namespace eval startup {
    variable deadline 5e-6
}

# Return the index of the last sample whose p2 ends before the deadline
proc startup::last_sample {} {
    variable deadline
    set k [expr {int(floor($deadline / $sampling::period))}]
    while {$k >= 0 && [sampling::output_time $k] >= $deadline} {
        incr k -1
    }
    if {$k < 0} {
        error "startup: no p2 ends before $deadline s"
    }
    return $k
}

# Print the figures of one run
proc startup::report {folder} {
    set data [wrdata::read [file join $folder startup.txt]]
    set time [sampling::output_time [startup::last_sample]]
    puts [format "read at %.1f ns" [expr {$time * 1e9}]]
    wrdata::figure cm_error_mv [sampling::cm_error_mv $data $time]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_startup.tcl"} {
    wrdata::post startup startup::report
}
