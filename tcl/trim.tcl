# production bias trim

namespace eval trim {
    variable bits 4
    variable codes 16
}

# Tell whether a value is a finite number
proc trim::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Call the measurement command for one code and check what it returns
proc trim::measure {command code} {
    set value [string trim [uplevel #0 [linsert $command end $code]]]
    if {$value eq ""} {
        error "trim: measurement at code $code returned nothing"
    }
    if {![trim::finite $value]} {
        error "trim: measurement at code $code returned '$value', not a number"
    }
    return $value
}

# Search for the code whose current is nearest the target
#
# The current must rise with the code. The bit decisions keep a bit while the current stays at or below the
# target, so the code found is the highest one at or below it. That code and the one above it are then
# compared, which is how 0 and 15 can be returned. Each code is measured once at most.
proc trim::search {command target} {
    variable bits
    variable codes
    if {![trim::finite $target] || $target <= 0} {
        error "trim: target '$target' is not a positive number"
    }
    set tried [dict create]

    # decide the bits, most significant first
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set current [trim::measure $command $trial]
        dict set tried $trial $current
        puts "trim: code $trial current $current"
        if {$current <= $target} {
            set code $trial
        }
    }

    # measure the code found and the one above it where untried
    set best {}
    foreach candidate [list $code [expr {$code + 1}]] {
        if {$candidate >= $codes} {
            continue
        }
        if {![dict exists $tried $candidate]} {
            set current [trim::measure $command $candidate]
            dict set tried $candidate $current
            puts "trim: code $candidate current $current"
        }
        set error [expr {abs([dict get $tried $candidate] - $target)}]
        if {$best eq "" || $error < $bestError} {
            set best $candidate
            set bestError $error
        }
    }
    puts "trim: kept code $best"
    return [dict create code $best current [dict get $tried $best] tried $tried]
}

# Read a table of code and current, one pair a line, with # comments
proc trim::read_table {path} {
    if {![file exists $path]} {
        error "trim: no table $path"
    }
    set chan [open $path r]
    set lines [split [read $chan] "\n"]
    close $chan
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "trim: $path line $number is not a code and a current: '$line'"
        }
        dict set table [lindex $fields 0] [lindex $fields 1]
    }
    if {[dict size $table] == 0} {
        error "trim: table $path holds no codes"
    }
    return $table
}

# Look a code up in a table, returning nothing when it is absent
proc trim::table_current {table code} {
    if {[dict exists $table $code]} {
        return [dict get $table $code]
    }
    return ""
}

# Return the worst error of a list of currents from the target, in percent
proc trim::worst_error_pct {target currents} {
    if {![trim::finite $target] || $target <= 0} {
        error "trim: target '$target' is not a positive number"
    }
    if {[llength $currents] == 0} {
        error "trim: no currents to judge"
    }
    set worst 0.0
    foreach current $currents {
        if {![trim::finite $current]} {
            error "trim: current '$current' is not a number"
        }
        set worst [expr {max($worst, abs(double($current) - $target) / $target * 100.0)}]
    }
    return $worst
}
