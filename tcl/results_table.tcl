# results table for the README

source [file join [file dirname [info script]] crossings_table.tcl]

namespace eval results {
    variable corners {tt ss_cold ss_hot ff_cold}
}

# Read values.csv into a dict of row name to a dict of corner to the list of values
proc results::values {path} {
    set values [dict create]
    foreach record [wrdata::values_csv $path results] {
        lassign $record row where value unit netlist
        set corner [lindex [split $where] 0]
        dict lappend values $row [list $corner $value $netlist]
    }
    return $values
}

# Return the worst of a list of values against a bound; a row without a bound shows its largest
proc results::worst {bound values} {
    if {[llength $values] == 0} {
        error "results: no values"
    }
    if {$bound in {max none}} {
        return [tcl::mathfunc::max {*}$values]
    }
    return [tcl::mathfunc::min {*}$values]
}

# Print the table in Markdown, one line a row, worst over supplies, temperatures and samples at each corner
proc results::table {config path run} {
    variable corners
    set values [results::values $path]
    set lines {}
    lappend lines "| row | limit | [join $corners { | }] | view | run |"
    lappend lines "|[string repeat {---|} [expr {[llength $corners] + 4}]]"
    foreach row [crossings::rows $config] {
        set name [dict get $row name]
        set bound [dict get $row bound]
        if {$bound eq "none"} {
            set limit "no limit, largest shown ([dict get $row unit])"
        } else {
            set limit "[expr {$bound eq {max} ? {at most} : {at least}}] [dict get $row limit] [dict get $row unit]"
            if {[dict get $row stretch]} {
                append limit " (stretch)"
            }
        }
        set cells {}
        set views {}
        foreach corner $corners {
            set found {}
            if {[dict exists $values $name]} {
                foreach entry [dict get $values $name] {
                    lassign $entry where value netlist
                    if {$where eq $corner} {
                        lappend found $value
                        lappend views $netlist
                    }
                }
            }
            if {[llength $found] == 0} {
                lappend cells "-"
            } else {
                lappend cells [format %.4g [results::worst $bound $found]]
            }
        }
        set view "not built"
        if {[llength $views]} {
            set view [crossings::view [crossings::extracted [file dirname $path] [dict get $row bench]] $views]
        }
        set where [expr {[llength $views] ? $run : "-"}]
        lappend lines "| $name | [string trim $limit] | [join $cells { | }] | $view | $where |"
    }
    return [join $lines "\n"]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "results_table.tcl"} {
    lassign $::argv config path run
    if {$run eq ""} {
        puts stderr "usage: tclsh tcl/results_table.tcl CONFIG VALUES_CSV RUN"
        exit 1
    }
    if {[catch {puts [results::table $config $path $run]} message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
