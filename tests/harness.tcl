# test harness

set ::passed 0
set ::failed 0
set ::misses {}
set ::listed [dict create]

# List a failing case as a known miss, with the reason that it stays
proc known_miss {name reason} {
    dict set ::listed $name [dict create reason $reason seen 0]
}

# Count one case, holding a listed case to its listing
proc record {name ok detail} {
    set suffix [expr {$detail eq "" ? "" : " ($detail)"}]
    if {[dict exists $::listed $name]} {
        dict set ::listed $name seen 1
        if {$ok} {
            incr ::failed
            puts "  FAIL  $name passes but is listed as a known miss$suffix"
        } else {
            lappend ::misses "$name: [dict get $::listed $name reason]"
            puts "  miss  $name$suffix"
        }
        return
    }
    if {$ok} {
        incr ::passed
        puts "  pass  $name$suffix"
    } else {
        incr ::failed
        puts "  FAIL  $name$suffix"
    }
}

# Fail every listed miss that no test ran
proc unseen_misses {} {
    dict for {name entry} $::listed {
        if {![dict get $entry seen]} {
            incr ::failed
            puts "  FAIL  $name is listed as a known miss but never ran"
        }
    }
}

# Check a condition and report it
proc check {name condition} {
    record $name [uplevel 1 [list expr $condition]] ""
}

# Check that a script fails with a message that matches a pattern
proc check_error {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    if {$code == 1 && [string match -nocase $pattern $message]} {
        record $name 1 $message
    } else {
        record $name 0 "code $code: $message"
    }
}

# Check that two numbers agree within a relative tolerance
proc check_near {name value expected tolerance} {
    set ok [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
    record $name $ok [expr {$ok ? $value : "$value, expected $expected"}]
}

# Write a wrdata-style file from a list of names and a list of rows
proc write_table {path names rows} {
    set chan [open $path w]
    puts $chan [join $names " "]
    foreach row $rows {
        puts $chan [join $row " "]
    }
    close $chan
}

# Write a values.csv as a sign-off run leaves it, from rows of row, where and value
proc values_case {path rows} {
    set chan [open $path w]
    puts $chan "row,where,value,unit,netlist"
    foreach row $rows {
        lassign $row name where value
        puts $chan "$name,$where,$value,x,schematic"
    }
    close $chan
}
