# sample timing of the benches

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval sampling {
    variable period 200e-9
    variable input_at 97e-9
    variable output_at 196.5e-9
}

# Return the time at which sample k's input is read, at the end of its p1
proc sampling::input_time {k} {
    variable period
    variable input_at
    return [expr {$k * $period + $input_at}]
}

# Return the time at which sample k's output is read, just before its p2 ends
proc sampling::output_time {k} {
    variable period
    variable output_at
    return [expr {$k * $period + $output_at}]
}

# Return the differential voltage of two columns at a time
proc sampling::differential {data positive negative time} {
    set times [wrdata::column $data time]
    set high [wrdata::at $times [wrdata::column $data $positive] $time]
    set low [wrdata::at $times [wrdata::column $data $negative] $time]
    return [expr {$high - $low}]
}

# Return the output common-mode error against VCMO at a time, in mV
proc sampling::cm_error_mv {data time} {
    set times [wrdata::column $data time]
    set outp [wrdata::at $times [wrdata::column $data v(outp)] $time]
    set outn [wrdata::at $times [wrdata::column $data v(outn)] $time]
    set vcmo [wrdata::at $times [wrdata::column $data v(vcmo)] $time]
    return [expr {1000.0 * abs(($outp + $outn) / 2.0 - $vcmo)}]
}
