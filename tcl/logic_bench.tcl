# logic bench

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable register rtl/trim_register.sv
    variable benches {
        bench {rtl/trim_register.sv model/bias_model.sv rtl/tb/trim_register_tb.sv}
        reset {rtl/trim_register.sv rtl/tb/trim_register_reset_tb.sv}
    }
}

# Return the counts printed as "name: N", each exactly once
proc logic::counts {text names} {
    set result [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*:.*$" $text]
        if {[llength $lines] == 0} {
            error "logic: no count of $name in the output"
        }
        if {[llength $lines] > 1} {
            error "logic: $name is printed [llength $lines] times"
        }
        if {![regexp "^\\s*$name\\s*:\\s*(\\d+)\\s*$" [lindex $lines 0] -> value]} {
            error "logic: cannot read '[string trim [lindex $lines 0]]'"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# Fail on a simulator error in the output
proc logic::errors {text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {\m(error|fatal)\M} $line]} {
            error "logic: the simulation reports '[string trim $line]'"
        }
    }
}

# Read one count of a testbench's output and check it against the lines that list its items: the count under
# the key count, with total (which must not be zero) as the number of checks or samples it was drawn from
proc logic::listed_count {text total count prefix who noun none} {
    logic::errors $text
    set result [logic::counts $text [list $total $count]]
    if {[dict get $result $total] == 0} {
        error "logic: $who $none"
    }
    set listed [llength [regexp -all -inline -line "^$prefix " $text]]
    if {$listed != [dict get $result $count]} {
        error "logic: $who counts [dict get $result $count] $noun but lists $listed"
    }
    return [dict get $result $count]
}

# Read the failed checks of the testbench, matching the FAIL lines
proc logic::failures {text} {
    return [logic::listed_count $text checks failures FAIL "the testbench" failures "ran no checks"]
}

# Read the unknown outputs of the reset test, matching the UNKNOWN lines
proc logic::reset_unknowns {text} {
    return [logic::listed_count $text samples unknowns UNKNOWN "the reset test" "unknown outputs" "took no samples"]
}

# Compile one testbench and run it, returning its output
proc logic::simulate {name sources} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            error "logic: no source $source"
        }
        lappend paths $path
    }

    # compile
    puts "logic bench: compile $name"
    if {[catch {exec iverilog -g2012 -Wall -o $name.vvp {*}$paths >& $name.compile.log} message]} {
        puts [wrdata::text $name.compile.log logic]
        error "logic: iverilog failed on the $name testbench: $message"
    }

    # run
    puts "logic bench: run $name"
    if {[catch {exec vvp -n $name.vvp >& $name.log} message]} {
        puts [wrdata::text $name.log logic]
        error "logic: vvp failed on the $name testbench: $message"
    }
    set text [wrdata::text $name.log logic]
    puts -nonewline $text
    return $text
}

# Run both testbenches and print their counts
proc logic::main {} {
    variable root
    variable benches
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: $tool is not on the path"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    cd $folder

    set failures [logic::failures [logic::simulate bench [dict get $benches bench]]]
    set unknowns [logic::reset_unknowns [logic::simulate reset [dict get $benches reset]]]
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

# Run only when started as a script, so that the tests can load the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
