# test harness

set ::passed 0
set ::failed 0
set ::misses {}

# Check a condition and report it
proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "  pass  $name"
    } else {
        incr ::failed
        puts "  FAIL  $name"
    }
}

# Check that a script fails with a message that matches a pattern
proc check_error {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    if {$code == 1 && [string match -nocase $pattern $message]} {
        incr ::passed
        puts "  pass  $name ($message)"
    } else {
        incr ::failed
        puts "  FAIL  $name (code $code: $message)"
    }
}

# Check that two numbers agree within a relative tolerance
proc check_near {name value expected tolerance} {
    set ok [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
    if {$ok} {
        incr ::passed
        puts "  pass  $name ($value)"
    } else {
        incr ::failed
        puts "  FAIL  $name ($value, expected $expected)"
    }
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
