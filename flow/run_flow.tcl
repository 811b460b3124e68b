#!/usr/bin/env tclsh
# trim register flow

set root [file dirname [file dirname [file normalize [info script]]]]
set stages {synth floorplan place cts route finish drc}

# Take the work folder from the command line
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run_flow.tcl WORK_FOLDER"
    exit 2
}
set work [file normalize [lindex $argv 0]]

# Check the kit and the flow
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: $name does not name a folder"
        exit 1
    }
}

# Start from an empty work folder so that no stage is taken from an older run
file delete -force $work
file mkdir $work

# Give yosys-abc a temporary folder that it can write
set env(TMPDIR) /tmp

# Run each stage, keeping the flow's output out of this script's own
foreach stage $stages {
    puts "flow: $stage"
    set log [file join $work $stage.log]
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work $stage]
    if {[catch {exec {*}$command >& $log} message]} {
        puts stderr "flow: $stage failed, see $log"
        exit 1
    }
}
puts "flow: done in $work"
