# flow bench

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval flowbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable liberty {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

# Return the number that a pattern captures on exactly one line
proc flowbench::one {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    set count [expr {[llength $matches] / 2}]
    if {$count == 0} {
        error "flow: no $what in the report"
    }
    if {$count > 1} {
        error "flow: $what is reported $count times"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "flow: $what reads '$value', not a number"
    }
    return $value
}

# Read the detailed router's last violation count from its log
proc flowbench::route_violations {text} {
    set counts [regexp -all -inline -line {Number of violations = (\S+)\.?$} $text]
    if {[llength $counts] == 0} {
        error "flow: the router's log gives no violation count"
    }
    set value [string trimright [lindex $counts end] .]
    if {![string is integer -strict $value] || $value < 0} {
        error "flow: the router's violation count reads '$value'"
    }
    return $value
}

# Read the flow's KLayout DRC count, a file of one number
proc flowbench::drc_violations {text} {
    if {![regexp {^\s*(\d+)\s*$} $text -> value]} {
        error "flow: the DRC count reads '[string trim $text]'"
    }
    return [scan $value %d]
}

# Fail on an error or warning in a timing session
proc flowbench::clean_session {text} {
    foreach line [split $text "\n"] {
        if {[regexp {\[(ERROR|WARNING) } $line] || [regexp {^Error} $line]} {
            error "flow: the timing session reports '[string trim $line]'"
        }
    }
    if {[flowbench::one $text {^recovery and removal checks: (\S+)$} "recovery and removal setting"] != 1} {
        error "flow: the timing session leaves out recovery and removal checks"
    }
}

# Read the figures of one corner's timing session
proc flowbench::corner {text} {
    flowbench::clean_session $text
    dict set result setup [flowbench::one $text {^worst slack max (\S+)$} "worst setup slack"]
    dict set result hold [flowbench::one $text {^worst slack min (\S+)$} "worst hold slack"]
    set slew [flowbench::one $text {^max slew violation count (\S+)$} "slew violation count"]
    set load [flowbench::one $text {^max capacitance violation count (\S+)$} "capacitance violation count"]
    dict set result electrical [expr {int($slew + $load)}]
    set nets [flowbench::one $text {Found (\S+) net violations} "antenna net count"]
    set pins [flowbench::one $text {Found (\S+) pin violations} "antenna pin count"]
    dict set result antenna [expr {int($nets + $pins)}]
    return $result
}

# Time the routed block at one corner in a session of its own
proc flowbench::time_corner {results name} {
    variable root
    variable liberty
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_LIBERTY) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $liberty $name]]
    set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
    puts "flow bench: time the $name corner"
    set log timing_$name.log
    if {[catch {exec openroad -exit -no_init -no_splash -threads 2 [file join $root flow report_corner.tcl] >& $log} message]} {
        error "flow: the $name timing session failed ($message), see [file normalize $log]"
    }
    return [flowbench::corner [wrdata::text $log flow]]
}

# Run the flow, then read its reports and time both corners
proc flowbench::main {} {
    variable root
    foreach tool {openroad yosys klayout make} {
        if {[auto_execok $tool] eq ""} {
            error "flow: $tool is not on the path"
        }
    }
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "flow: $name is not set"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build flow]
    }
    file mkdir $folder
    cd $folder

    # run the flow
    set work [file join [pwd] work]
    if {[catch {exec tclsh [file join $root flow run_flow.tcl] $work >@ stdout 2>@ stderr} message]} {
        error "flow: the flow failed: $message"
    }
    set design sky130hd/trim_register/base
    set results [file join $work results $design]
    set reports [file join $work reports $design]
    set logs [file join $work logs $design]
    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        if {![file exists [file join $results $name]]} {
            error "flow: the flow left no $name"
        }
    }

    # read the router's and the DRC deck's counts
    set route [flowbench::route_violations [wrdata::text [file join $logs 5_2_route.log] flow]]
    wrdata::text [file join $reports 6_drc.lyrdb] flow
    set drc [flowbench::drc_violations [wrdata::text [file join $reports 6_drc_count.rpt] flow]]

    # time each corner alone
    set slow [flowbench::time_corner $results slow]
    set fast [flowbench::time_corner $results fast]

    set electrical [expr {[dict get $slow electrical] + [dict get $fast electrical]}]
    set antenna [dict get $slow antenna]
    puts "flow bench: route $route, DRC $drc, antenna $antenna, slew and capacitance $electrical"
    puts "violations = [expr {$route + $drc + $antenna + $electrical}]"
    puts "setup_slack_ns = [dict get $slow setup]"
    puts "hold_slack_ns = [dict get $fast hold]"
    puts "setup_slack_fast_ns = [dict get $fast setup]"
    puts "hold_slack_slow_ns = [dict get $slow hold]"
}

# Run only when started as a script, so that the tests can load the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flowbench::main} message]} {
        puts stderr $message
        exit 1
    }
}
