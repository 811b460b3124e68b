# generated tables of the README and datasheet

source [file join [file dirname [info script]] results_table.tcl]
source [file join [file dirname [info script]] fom_table.tcl]

namespace eval doctables {}

# Replace the lines between a block's opening and closing comments, keeping both comments
proc doctables::splice {text name body} {
    set open [string first "<!-- $name: " $text]
    if {$open < 0} {
        error "doc tables: no opening comment of block $name"
    }
    set start [string first "\n" $text $open]
    set close [string first "<!-- end of $name -->" $text $start]
    if {$start < 0 || $close < 0} {
        error "doc tables: block $name is not closed"
    }
    return "[string range $text 0 $start]$body\n[string range $text $close end]"
}

# Rewrite every generated block of one document
proc doctables::update {path blocks} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    dict for {name body} $blocks {
        set text [splice $text $name $body]
    }
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    puts "doc tables: wrote [join [dict keys $blocks] { and }] into $path"
}

# Write the results table into the README and the datasheet, and the comparison into the datasheet
proc doctables::main {config spec run readme datasheet} {
    set csv [file join $spec values.csv]
    set results [results::table $config $csv $run]
    set comparison [lindex [fom::table $csv $run] 1]
    update $readme [dict create results $results]
    update $datasheet [dict create results $results fom $comparison]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "doc_tables.tcl"} {
    if {[llength $::argv] != 5} {
        puts stderr "usage: tclsh tcl/doc_tables.tcl CONFIG SPEC_FOLDER RUN README DATASHEET"
        exit 1
    }
    if {[catch {doctables::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
