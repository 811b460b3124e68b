# power bench figures

source [file join [file dirname [info script]] sampling.tcl]

namespace eval power {
    variable supplies {i(vvdd) i(vvddx) i(vvref)}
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
        set total [expr {$total + [wrdata::mean $times $delivered $start $stop]}]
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
    wrdata::post power power::report
}
