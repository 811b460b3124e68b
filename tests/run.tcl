#!/usr/bin/env tclsh
# test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $here harness.tcl]
set ::scratch [file join $root build tests]
file mkdir $::scratch

# Run each test file in turn
foreach path [lsort [glob -nocomplain [file join $here test_*.tcl]]] {
    puts "[file tail $path]"
    if {[catch {source $path} message]} {
        incr ::failed
        puts "  FAIL  [file tail $path] stopped: $message"
    }
}

# Print the known misses, which do not fail the run
foreach miss $::misses {
    puts "  miss  $miss"
}

puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
