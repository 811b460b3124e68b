# results table for the README

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval results {
    variable corners {tt ss_cold ss_hot ff_cold}
}

# Read the rows of the configuration and its includes: name, bound, limit and unit
proc results::rows {config} {
    set rows {}
    set chan [open $config r]
    set text [read $chan]
    close $chan
    if {[regexp {(?n)^include\s*=\s*"([^"]+)"} $text -> included]} {
        set rows [results::rows $included]
    }
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text "\x01"] "\x01"] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block "\x02"] "\x02"] 0]
        if {![regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "results: a row in $config has no name"
        }
        set unit ""
        regexp {(?n)^unit\s*=\s*"([^"]*)"} $block -> unit
        set stretch [regexp {(?n)^stretch\s*=\s*true} $block]
        if {![regexp {(?n)^figure\s*=\s*"([^".]+)\.[^"]+"} $block -> bench]} {
            error "results: row $name has no figure of the form BENCH.NAME"
        }
        if {[regexp {(?n)^max\s*=\s*([-0-9.eE+]+)} $block -> limit]} {
            set bound max
        } elseif {[regexp {(?n)^min\s*=\s*([-0-9.eE+]+)} $block -> limit]} {
            set bound min
        } elseif {$stretch} {
            # a printed row without a limit shows its largest value
            set bound none
            set limit ""
        } else {
            error "results: row $name has no bound"
        }
        lappend rows [dict create name $name bound $bound limit $limit unit $unit stretch $stretch bench $bench]
    }
    return $rows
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

# Return the view of a row: the cells that its bench's runs simulated extracted, read from the header
# lines "* CELL, extracted by Magic" of each run's cells.spice, or the netlist kind of values.csv where no
# run extracted a cell. The runs are the folders of the bench under the spec folder; a bench with no run
# folder, or a run without cells.spice, fails.
proc results::view {spec bench kinds} {
    set folders [glob -nocomplain -type d [file join $spec $bench *]]
    if {[llength $folders] == 0} {
        error "results: no run folder of bench $bench under $spec"
    }
    set extracted {}
    foreach folder $folders {
        set cells [file join $folder cells.spice]
        if {![file exists $cells]} {
            error "results: no file $cells"
        }
        set chan [open $cells r]
        set text [read $chan]
        close $chan
        foreach {-> cell} [regexp -all -inline -line {^\* (\S+), extracted by Magic$} $text] {
            lappend extracted $cell
        }
    }
    set extracted [lsort -unique $extracted]
    if {[llength $extracted] == 0} {
        return [join [lsort -unique $kinds] ", "]
    }
    return "extracted [join $extracted {, }]"
}

# Print the table in Markdown, one line a row, worst over supplies, temperatures and samples at each corner
proc results::table {config path run} {
    variable corners
    set values [results::values $path]
    set lines {}
    lappend lines "| row | limit | [join $corners { | }] | view | run |"
    lappend lines "|[string repeat {---|} [expr {[llength $corners] + 4}]]"
    foreach row [results::rows $config] {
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
        set view [expr {[llength $views] ? [results::view [file dirname $path] [dict get $row bench] $views] : "not built"}]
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
