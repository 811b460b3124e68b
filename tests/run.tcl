#!/usr/bin/env tclsh
# test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $here}]
cd $root
source [file join $here harness.tcl]
set ::scratch [file join $root build tests]
file mkdir $::scratch

# Run each test file in turn
set files [lsort [glob -nocomplain [file join $folder test_*.tcl]]]
if {[llength $files] == 0} {
    incr ::failed
    puts "  FAIL  no test files in $folder"
}
foreach path $files {
    puts "[file tail $path]"
    if {[catch {source $path} message]} {
        incr ::failed
        puts "  FAIL  [file tail $path] stopped: $message"
    }
}
unseen_misses

# Print the known misses, which do not fail the run
foreach miss $::misses {
    puts "  miss  $miss"
}

puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
