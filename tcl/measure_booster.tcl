# booster loop figures

source [file join [file dirname [info script]] measure_loop.tcl]

namespace eval booster {
    variable sides {p n}
    variable ota_path xcore.xota
}

# Read one driving-point impedance run as frequencies and complex values
proc booster::impedance {path} {
    set data [wrdata::read $path]
    return [list [wrdata::column $data frequency] [loopgain::complex $data z]]
}

# Return the return ratio T = Zdead/Zclosed - 1 at each frequency
proc booster::return_ratio {dead closed} {
    set result {}
    foreach zd $dead zc $closed {
        lappend result [loopgain::add [loopgain::div $zd $zc] {-1 0}]
    }
    return $result
}

# Fail unless the loop is negative feedback with gain at the low end of the sweep
#
# A loop of the other sign starts near 180 degrees, where the margin formula would read it as stable.
proc booster::check_sign {values} {
    set first [lindex $values 0]
    if {[loopgain::magnitude $first] <= 1.0} {
        error "booster: no loop gain at the low end of the sweep (|T| = [format %.3g [loopgain::magnitude $first]])"
    }
    if {[lindex $first 0] <= 0} {
        error "booster: the loop is positive feedback at the low end of the sweep (T = [format %.3g [lindex $first 0]] + j[format %.3g [lindex $first 1]])"
    }
}

# Return the worst phase margin over every downward unity crossing of |T|, and the frequency of that crossing
proc booster::margin {freqs values} {
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        error "booster: no loop-gain sweep"
    }
    booster::check_sign $values
    set phases [loopgain::phase $values]
    set worst {}
    set last_db {}
    foreach f $freqs value $values angle $phases {
        set db [expr {20 * log10(max([loopgain::magnitude $value], 1e-30))}]
        if {$last_db ne "" && $last_db > 0 && $db <= 0} {
            set share [expr {$last_db / ($last_db - $db)}]
            set crossing [expr {exp(log($last_f) + $share * (log($f) - log($last_f)))}]
            set margin [expr {180.0 + $last_angle + $share * ($angle - $last_angle)}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $crossing]
            }
        }
        set last_db $db
        set last_f $f
        set last_angle $angle
    }
    if {$worst eq ""} {
        error "booster: |T| never crosses unity"
    }
    return $worst
}

# Return the peaking of the closed loop T/(1 + T) in dB over its value at the low end of the sweep
proc booster::peaking_db {values} {
    set closed [lmap value $values {
        loopgain::magnitude [loopgain::div $value [loopgain::add $value {1 0}]]
    }]
    return [expr {20 * log10([tcl::mathfunc::max {*}$closed] / [lindex $closed 0])}]
}

# Measure one side from its two impedance runs
proc booster::side {folder side} {
    lassign [booster::impedance [file join $folder booster_${side}_closed.txt]] freqs closed
    lassign [booster::impedance [file join $folder booster_${side}_dead.txt]] dead_freqs dead
    if {$freqs ne $dead_freqs} {
        error "booster: the $side side's two runs have different sweeps"
    }
    set values [booster::return_ratio $dead $closed]
    lassign [booster::margin $freqs $values] margin crossing
    return [dict create pm $margin crossover $crossing peaking [booster::peaking_db $values] \
        low_db [expr {20 * log10([loopgain::magnitude [lindex $values 0]])}]]
}

# Return the figures of one run folder and the operating-point problems
#
# The margins are withheld on a bad operating point, as in the loop bench, so their rows fail for want of a value.
proc booster::figures {folder} {
    variable sides
    variable ota_path
    puts "booster: reading $folder"

    lassign [loopgain::operating_point [file join $folder booster_op.txt] $ota_path] cm sat device margins
    loopgain::print_margins booster $margins
    set problems [loopgain::op_problems $cm $sat $device]
    if {[llength $problems] > 0} {
        return [list {} $problems]
    }

    # worst of both sides
    set results {}
    foreach side $sides {
        set result [booster::side $folder $side]
        puts [format "booster: %s side margin %.1f deg at %.2f MHz, peaking %.2f dB, low-frequency loop gain %.1f dB" \
            [string toupper $side] [dict get $result pm] [expr {[dict get $result crossover] / 1e6}] \
            [dict get $result peaking] [dict get $result low_db]]
        lappend results $result
    }
    set figures [dict create \
        pm_deg [tcl::mathfunc::min {*}[lmap result $results {dict get $result pm}]] \
        peaking_db [tcl::mathfunc::max {*}[lmap result $results {dict get $result peaking}]] \
        crossover_mhz [expr {[tcl::mathfunc::min {*}[lmap result $results {dict get $result crossover}]] / 1e6}]]
    return [list $figures $problems]
}

# Print the figures of one run folder and report a bad operating point
proc booster::main {folder} {
    return [loopgain::report booster {*}[booster::figures $folder]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wrdata::post booster booster::main
}
