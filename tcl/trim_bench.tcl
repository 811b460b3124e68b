# trim bench

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
source [file join $projectRoot tcl trim.tcl]
source [file join $projectRoot tcl wrdata.tcl]

# Design target: the quiescent VDD current at code 6, IREF 10 uA, tt, 27 C and 1.8 V. It was measured
# on the schematic by this script with the argument "target", run as the trim bench at corner tt, and
# must be measured again whenever the stage's bias currents change. At tt the bench fails when the
# current at code 6 has moved more than target_tolerance_pct from it.
set target 666.746e-6
set target_tolerance_pct 1.0

# Reference currents, as shares of nominal
set scales {0.8 1.0 1.2}

# Currents already measured in this run, by deck name, and the IREF pin's room below its supply
set measured [dict create]
set room [dict create]

# Run length, and the window that the current is averaged over
set stop 300e-9
set window {150e-9 300e-9}

# Inline a netlist whose own includes are relative to the project root
proc inline {path} {
    set chan [open [file join $::projectRoot $path] r]
    set lines [split [read $chan] "\n"]
    close $chan
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            append text [inline $included]
        } else {
            append text $line "\n"
        }
    }
    return $text
}

# Fail when the quiescent current at code 6 and nominal IREF is too far from the design target
proc check_target {current target} {
    if {![trim::finite $current] || $current <= 0} {
        error "trim bench: the quiescent current at code 6, '$current', is not a positive number"
    }
    if {![trim::finite $target] || $target <= 0} {
        error "trim bench: the design target, '$target', is not a positive number"
    }
    set error_pct [expr {abs($current - $target) / $target * 100.0}]
    if {$error_pct > $::target_tolerance_pct} {
        error [format "trim bench: the quiescent current at code 6 and nominal IREF is %.3f uA, %.2f%% from the design target of %.3f uA (at most %.1f%%); measure the target again with the argument target" \
            [expr {$current * 1e6}] $error_pct [expr {$target * 1e6}] $::target_tolerance_pct]
    }
    return $error_pct
}

# Write and run one deck, returning the mean VDD current over the window
#
# The phases are stopped in p1, so the clock buffers draw no switching current and the output short
# and summing-node switches hold every node of the stage at DC. The search decks set 27 C and 1.8 V
# after the header, and the held decks keep the corner's own.
proc quiescent {scale held code} {
    set bits [list [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
    set name [format "quiescent_%s_%02d_%s" [string map {. p} $scale] $code [expr {$held ? "held" : "trim"}]]
    if {[dict exists $::measured $name]} {
        return [dict get $::measured $name]
    }
    set deck $name.sp
    set data $name.txt
    file delete -force $data

    set chan [open $deck w]
    puts $chan "* trim bench, quiescent current at code $code"
    puts $chan ".include $::env(SIGNOFF_HEADER)"
    if {!$held} {
        puts $chan ".temp 27"
        puts $chan ".param vdd=1.8"
    }
    puts $chan ".include $::env(SIGNOFF_NETLIST)"
    puts $chan ".param iref_scale=$scale t3=[lindex $bits 0] t2=[lindex $bits 1] t1=[lindex $bits 2] t0=[lindex $bits 3]"
    puts $chan ".include stage_inlined.spice"
    puts $chan ""
    puts $chan "* phases stopped in p1"
    puts $chan "vp1 p1_src 0 {vdd}"
    puts $chan "rp1 p1_src P1 50"
    puts $chan "vp1d p1d_src 0 {vdd}"
    puts $chan "rp1d p1d_src P1D 50"
    puts $chan "vp2 p2_src 0 0"
    puts $chan "rp2 p2_src P2 50"
    puts $chan "vp2n p2n_src 0 {vdd}"
    puts $chan "rp2n p2n_src P2B 50"
    puts $chan ""
    puts $chan "* inputs at mid-supply"
    puts $chan "vinp inp_src 0 {vdd/2}"
    puts $chan "rinp inp_src INP 100"
    puts $chan "vinn inn_src 0 {vdd/2}"
    puts $chan "rinn inn_src INN 100"
    puts $chan ""
    puts $chan ".control"
    puts $chan "set num_threads=1"
    puts $chan "set wr_singlescale"
    puts $chan "set wr_vecnames"
    puts $chan "save vvdd#branch v(VREFSUP) v(IREF)"
    puts $chan "tran 1n $::stop"
    puts $chan "wrdata $data i(vvdd) v(VREFSUP) v(IREF)"
    puts $chan "quit 0"
    puts $chan ".endc"
    puts $chan ".end"
    close $chan

    if {[catch {exec ngspice -b $deck > $name.log 2>@1} message]} {
        error "trim bench: ngspice failed on $deck: $message"
    }
    set chan [open $name.log r]
    set log [read $chan]
    close $chan
    set problem [log_problem $log]
    if {$problem ne ""} {
        error "trim bench: $deck: $problem"
    }

    set columns [wrdata::read $data]
    set times [wrdata::column $columns time]
    set current [supply_mean $times [wrdata::column $columns i(vvdd)] {*}$::window]
    set room_mv [pin_room_mv $times [wrdata::column $columns v(vrefsup)] [wrdata::column $columns v(iref)] {*}$::window]
    if {$held} {
        puts "trim bench: IREF [format %.2f $scale] code $code held at the corner, [format %.3f [expr {$current * 1e6}]] uA, the pin [format %.1f $room_mv] mV below its supply"
    }
    dict set ::measured $name $current
    dict set ::room $name $room_mv
    return $current
}

# Return the line of an ngspice log that shows a failed run, or nothing
#
# A failed operating point falls back to a transient one, which can start the stage in a wrong state.
# Dynamic gmin stepping may fail before true gmin or source stepping converges, so only the last
# stepping step decides.
proc log_problem {log} {
    if {[regexp -line -nocase {^.*(error|aborted|timestep too small|transient op).*$} $log problem]} {
        return $problem
    }
    set steps [regexp -all -inline -line -nocase {^.*stepping (failed|completed).*$} $log]
    if {[llength $steps] > 0 && [string match -nocase "*failed*" [lindex $steps end-1]]} {
        return [lindex $steps end-1]
    }
    return ""
}

# Average the current drawn from a supply over a window, failing when it has not settled
#
# The current is an ngspice source current, negative while the supply delivers it. The two halves of
# the window must agree within 0.2%.
proc supply_mean {times currents start stop} {
    set middle [expr {($start + $stop) / 2.0}]
    set halves {}
    foreach {from to} [list $start $middle $middle $stop] {
        lappend halves [expr {-[wrdata::mean $times $currents $from $to]}]
    }
    lassign $halves first second
    set mean [expr {($first + $second) / 2.0}]
    if {$mean <= 0} {
        error "trim bench: the supply draws no current ($mean A)"
    }
    if {abs($first - $second) > 0.002 * $mean} {
        error "trim bench: the supply current has not settled ($first A, then $second A)"
    }
    return $mean
}

# Return the mean room of the IREF pin below the reference's supply over a window, in mV
#
# The reference current flows from its supply into the pin, so the pin must sit below that supply.
proc pin_room_mv {times supply pin start stop} {
    set room {}
    foreach high $supply low $pin {
        if {![string is double -strict $high] || ![string is double -strict $low]} {
            error "trim bench: the IREF pin's voltage '$low' or its supply's '$high' is not a number"
        }
        lappend room [expr {$high - $low}]
    }
    set mean [expr {1000.0 * [wrdata::mean $times $room $start $stop]}]
    if {$mean <= 0} {
        error "trim bench: the IREF pin sits [format %.1f [expr {-$mean}]] mV above its supply"
    }
    return $mean
}

# Trim at each reference current, hold each code at the corner and print the worst error
proc main {arguments} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "trim bench: $name is not set"
        }
    }
    cd $::env(SIGNOFF_DIR)

    # gather the stage and the fixture into one file
    set chan [open stage_inlined.spice w]
    puts -nonewline $chan [inline spice/stage.spice]
    foreach fixture {supplies nextstage dut warm} {
        puts -nonewline $chan [inline benches/fixture/$fixture.spice]
    }
    close $chan

    # measure the design value when asked for it
    if {[lindex $arguments 0] eq "target"} {
        wrdata::figure quiescent_target_ua [expr {[quiescent 1.0 0 6] * 1e6}]
        return
    }
    if {![trim::finite $::target]} {
        error "trim bench: no design target is set"
    }

    # check the design target at tt, where it was measured
    if {$::env(SIGNOFF_CORNER) eq "tt"} {
        set current [quiescent 1.0 0 6]
        set error_pct [check_target $current $::target]
        puts "trim bench: code 6 at nominal IREF draws [format %.3f [expr {$current * 1e6}]] uA, [format %.2f $error_pct]% from the design target"
    } else {
        puts "trim bench: the design target is checked at tt only, not at $::env(SIGNOFF_CORNER)"
    }

    # search at 27 C and 1.8 V, then hold at the corner
    set codes {}
    set held {}
    foreach scale $::scales {
        puts "trim bench: search at IREF [format %.2f $scale] of nominal"
        set code [dict get [trim::search [list quiescent $scale 0] $::target] code]
        lappend codes $code
        lappend held [quiescent $scale 1 $code]
    }

    # report the codes, the held currents and the worst error
    foreach scale $::scales code $codes current $held {
        set percent [expr {round($scale * 100)}]
        wrdata::figure code_iref_$percent $code
        wrdata::figure held_ua_iref_$percent [expr {$current * 1e6}]
        set name [format "quiescent_%s_%02d_held" [string map {. p} $scale] $code]
        wrdata::figure iref_room_mv_iref_$percent [dict get $::room $name]
    }
    wrdata::figure bias_error_pct [trim::worst_error_pct $::target $held]
}

# Run only when started as a script, so that the tests can load the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
