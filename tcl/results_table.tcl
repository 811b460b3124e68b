# results table for the README

source [file join [file dirname [info script]] crossings_table.tcl]

namespace eval results {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}

    # Benches that simulate no netlist of the stage, or compare one with the model, name their own view,
    # and so do rows that read one block of such a bench. Their runs still hold the stage's cells.
    variable own_views {
        model "model against extracted core"
        logic "RTL in Icarus"
        flow "routed layout, OpenROAD"
        trim_range_top "bias schematic, model bench"
        trim_range_bottom "bias schematic, model bench"
    }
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

# Return a row's margin over its limit, positive when met, or a dash for a row without a limit
proc results::margin {bound limit worst} {
    switch -- $bound {
        max { return [format %.4g [expr {$limit - $worst}]] }
        min { return [format %.4g [expr {$worst - $limit}]] }
        none { return "-" }
    }
    error "results: unknown bound '$bound'"
}

# Print the table in Markdown, one line a row, worst over supplies, temperatures and samples at each corner
proc results::table {config path run} {
    variable corners
    set values [results::values $path]
    set lines {}
    variable own_views
    lappend lines "| row | limit | [join $corners { | }] | margin | view | run |"
    lappend lines "|[string repeat {---|} [expr {[llength $corners] + 5}]]"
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
        set all {}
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
                set worst [results::worst $bound $found]
                lappend cells [format %.4g $worst]
                lappend all $worst
            }
        }
        set view "not built"
        set margin "-"
        set bench [dict get $row bench]
        if {[llength $views]} {
            if {[dict exists $own_views $name]} {
                set view [dict get $own_views $name]
            } elseif {[dict exists $own_views $bench]} {
                set view [dict get $own_views $bench]
            } else {
                set view [crossings::view [crossings::extracted [file dirname $path] $bench] $views]
            }
            set margin [results::margin $bound [dict get $row limit] [results::worst $bound $all]]
        }
        set where [expr {[llength $views] ? $run : "-"}]
        lappend lines "| $name | [string trim $limit] | [join $cells { | }] | $margin | $view | $where |"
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
