# ngspice wrdata reader

namespace eval wrdata {}

# Return the whole text of a file; who names the caller in the error for a missing file
proc wrdata::text {path who} {
    if {![file exists $path]} {
        error "$who: no file $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    return $text
}

# Read a file written with wr_singlescale and wr_vecnames set; return a dict of column name to list of values
proc wrdata::read {path} {
    if {![file exists $path]} {
        error "wrdata: no file $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "wrdata: $path holds no data"
    }

    # take column names from the header
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[llength $names] < 2} {
        error "wrdata: $path has no header of vector names"
    }
    # name the imaginary column of a complex vector NAME.imag
    set unique {}
    foreach name $names {
        if {$name in $unique} {
            set name $name.imag
        }
        if {$name in $unique} {
            error "wrdata: $path repeats the column $name"
        }
        lappend unique $name
    }
    set names $unique
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    # check every data row for its width and its numbers
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wrdata: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "wrdata: $path line $row: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Read the name = value lines that ngspice's print writes for scalar vectors; return a dict keyed by lower-case name
proc wrdata::read_print {path} {
    if {![file exists $path]} {
        error "wrdata: no file $path"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set values [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "wrdata: unparsed line $row in $path: $line"
        }
        if {$value != $value || abs($value) > 1e300} {
            error "wrdata: $path line $row: '$value' is not a finite number"
        }
        dict set values [string tolower $name] $value
    }
    if {[dict size $values] == 0} {
        error "wrdata: $path holds no values"
    }
    return $values
}

# Read a values.csv that signoff leaves in a run's spec folder; return its records, each a list of row,
# where, value, unit and netlist, failing on a missing file, a wrong header, a short line or a value that
# is not a number. Errors start with who.
proc wrdata::values_csv {path who} {
    if {![file exists $path]} {
        error "$who: no file $path"
    }
    set chan [open $path r]
    set lines [split [string trim [::read $chan]] "\n"]
    close $chan
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$who: $path does not start with the header of values.csv"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "$who: $path line $number has [llength $fields] fields"
        }
        if {![string is double -strict [lindex $fields 2]]} {
            error "$who: $path line $number: '[lindex $fields 2]' is not a number"
        }
        lappend records $fields
    }
    return $records
}

# Return one column, failing when it is missing; names are matched without regard to case
proc wrdata::column {columns name} {
    set name [string tolower $name]
    if {![dict exists $columns $name]} {
        error "wrdata: no column '$name' (have [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Interpolate column y at x on an increasing scale
proc wrdata::at {xs ys x} {
    set count [llength $xs]
    if {$count == 0} {
        error "wrdata: empty waveform"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "wrdata: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $xs $mid] <= $x} {
            set low $mid
        } else {
            set high $mid
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Print a figure as signoff reads it
proc wrdata::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name has no numeric value ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

# Return the mean of a waveform over a window, integrating it piecewise-linearly
proc wrdata::mean {times values start stop} {
    if {$stop <= $start} {
        error "wrdata: empty window $start to $stop"
    }
    set area 0.0
    set previous_time $start
    set previous_value [wrdata::at $times $values $start]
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
    set last [wrdata::at $times $values $stop]
    set area [expr {$area + ($stop - $previous_time) * ($last + $previous_value) / 2.0}]
    return [expr {$area / ($stop - $start)}]
}

# Run a bench's post script on the run folder that signoff names, and exit non-zero on any failure
proc wrdata::post {bench script} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$bench: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {uplevel #0 [list {*}$script $::env(SIGNOFF_DIR)]} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
