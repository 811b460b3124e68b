# transmission gate figures

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval tgate {
    variable swing 0.6
    variable groups {1 unit 2 switch 4 short}
}

# Return the on-resistance at each point of the sweep for one group of units
#
# The current is the ngspice current of the source on the A side, which is negative while it
# drives current from A to B.
proc tgate::resistances {data units} {
    set across {}
    set levels [wrdata::column $data v(level)]
    foreach a [wrdata::column $data v(a$units)] b [wrdata::column $data v(b$units)] \
            current [wrdata::column $data i(va$units)] level $levels {
        set volts [expr {$a - $b}]
        set amps [expr {-$current}]
        if {$volts <= 0 || $amps <= 0} {
            error "tgate: $units-unit gate has [format %.3g $volts] V and [format %.3g $amps] A at [format %.3f $level] V"
        }
        lappend across [expr {$volts / $amps}]
    }
    return $across
}

# Check that the sweep covers the signal range about vdd/2
proc tgate::check_range {levels vdd} {
    variable swing
    set low [expr {$vdd / 2.0 - $swing}]
    set high [expr {$vdd / 2.0 + $swing}]
    set first [tcl::mathfunc::min {*}$levels]
    set last [tcl::mathfunc::max {*}$levels]
    if {$first > $low + 1e-6 || $last < $high - 1e-6} {
        error "tgate: the sweep covers [format %.3f $first] to [format %.3f $last] V, not [format %.3f $low] to [format %.3f $high] V"
    }
}

# Return the largest resistance and the level where it occurs
proc tgate::worst {levels resistances} {
    if {[llength $resistances] == 0} {
        error "tgate: empty sweep"
    }
    set worst -1.0
    set where {}
    foreach level $levels resistance $resistances {
        if {$resistance > $worst} {
            set worst $resistance
            set where $level
        }
    }
    return [list $worst $where]
}

# Compute the figures of one sweep
proc tgate::figures {data vdd} {
    variable groups
    set levels [wrdata::column $data v(level)]
    tgate::check_range $levels $vdd
    set figures [dict create]
    foreach {units name} $groups {
        set resistances [tgate::resistances $data $units]
        lassign [tgate::worst $levels $resistances] worst where
        dict set figures ron_${name}_max_ohm $worst
        if {$name eq "unit"} {
            dict set figures ron_unit_min_ohm [tcl::mathfunc::min {*}$resistances]
            dict set figures ron_unit_worst_level_v $where
        }
    }
    return $figures
}

# Print the figures of one run
proc tgate::report {folder} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set figures [tgate::figures [wrdata::read [file join $folder tgate.txt]] $::env(SIGNOFF_VDD)]
    dict for {name value} $figures {
        wrdata::figure $name $value
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_tgate.tcl"} {
    wrdata::post tgate tgate::report
}
