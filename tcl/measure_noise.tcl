# noise estimate figures

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] measure_loop.tcl]

namespace eval noiseest {
    variable ota_path xdut.xcore.xota
    variable reset_switches {xdut.xstp1 xdut.xstp2 xdut.xstn1 xdut.xstn2}
    variable p2_length 100e-9
    variable listed 10
    variable agreement 0.02
}

# Read the integrated noise that ngspice's print writes, which must hold the total
proc noiseest::read_print {path} {
    set values [wrdata::read_print $path]
    if {![dict exists $values onoise_total]} {
        error "noise: $path holds no onoise_total"
    }
    return $values
}

# Sum in power the device totals whose names match a pattern, without their own flicker
proc noiseest::share {values pattern} {
    set power 0.0
    dict for {name value} $values {
        if {[regexp $pattern $name]} {
            set own_flicker 0.0
            if {[dict exists $values $name.1overf]} {
                set own_flicker [dict get $values $name.1overf]
            }
            set power [expr {$power + $value * $value - $own_flicker * $own_flicker}]
        }
    }
    return $power
}

# Return each noise source's output power and flicker power, keyed by its name after onoise_total
#
# A source is any total that has a flicker part beside it, which leaves out the generators inside a device.
proc noiseest::sources {values} {
    set result [dict create]
    dict for {key value} $values {
        if {![regexp {^onoise_total[._](.+)$} $key -> name]} {
            continue
        }
        foreach flicker [list $key.1overf ${key}_1overf] {
            if {[dict exists $values $flicker]} {
                dict set result $name [list [expr {$value * $value}] [expr {[dict get $values $flicker] ** 2}]]
            }
        }
    }
    return $result
}

# Tell whether a source lies in one of the open p1 switches
proc noiseest::in_reset_switch {name} {
    variable reset_switches
    foreach switch $reset_switches {
        if {[string match -nocase "m.$switch.*" $name]} {
            return 1
        }
    }
    return 0
}

# Weight of a reset integrator read a time T after its reset, |1 - exp(-j 2 pi f T)|^2
#
# Above 1/(2T) its mean of 2 is taken, because 20 points a decade cannot follow its ripple there.
proc noiseest::window {frequency length} {
    if {$frequency >= 0.5 / $length} {
        return 2.0
    }
    return [expr {4.0 * sin(acos(-1) * $frequency * $length) ** 2}]
}

# Integrate a power density over one segment, exactly where it follows a power law
proc noiseest::segment {f1 f2 p1 p2} {
    if {$p1 <= 0 || $p2 <= 0} {
        return [expr {($f2 - $f1) * ($p1 + $p2) / 2.0}]
    }
    set ratio [expr {$f2 / $f1}]
    set exponent [expr {log($p2 / $p1) / log($ratio)}]
    if {abs($exponent + 1.0) < 1e-9} {
        return [expr {$p1 * $f1 * log($ratio)}]
    }
    return [expr {$p1 * $f1 / ($exponent + 1.0) * ($ratio ** ($exponent + 1.0) - 1.0)}]
}

# Integrate a power density over a rising sweep, weighted by the reset window when a length is given
#
# The segment that holds 1/(2T) is split there, so that the window's step falls on a point.
proc noiseest::integrate {freqs powers {length ""}} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $powers]} {
        error "noise: no density to integrate"
    }
    set sum 0.0
    set corner [expr {$length eq "" ? "" : 0.5 / $length}]
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] p1 [lrange $powers 0 end-1] p2 [lrange $powers 1 end] {
        if {$f2 <= $f1 || $f1 <= 0} {
            error "noise: the sweep does not rise at $f1 Hz"
        }
        if {$corner eq ""} {
            set sum [expr {$sum + [segment $f1 $f2 $p1 $p2]}]
            continue
        }
        if {$f1 < $corner && $f2 > $corner} {
            set middle [expr {$p1 > 0 && $p2 > 0 ? $p1 * ($p2 / $p1) ** (log($corner / $f1) / log($f2 / $f1)) : $p1 + ($p2 - $p1) * ($corner - $f1) / ($f2 - $f1)}]
            set below [expr {4.0 * sin(acos(-1) * $corner * $length) ** 2}]
            set sum [expr {$sum + [segment $f1 $corner [expr {$p1 * [window $f1 $length]}] [expr {$middle * $below}]]}]
            set sum [expr {$sum + [segment $corner $f2 [expr {$middle * 2.0}] [expr {$p2 * [window $f2 $length]}]]}]
            continue
        }
        set sum [expr {$sum + [segment $f1 $f2 [expr {$p1 * [window $f1 $length]}] [expr {$p2 * [window $f2 $length]}]]}]
    }
    return $sum
}

# Count the open p1 switches over one p2 from their output-noise density
#
# Returns a dict of source name to its static power, its counted power and its counted flicker power. Every
# switch source of the integrated run must have a density, and the densities must add up to its totals.
proc noiseest::reset_switches {sources path} {
    variable p2_length
    variable agreement
    set data [wrdata::read $path]
    set freqs [wrdata::column $data frequency]

    set result [dict create]
    set static 0.0
    set integrated 0.0
    dict for {name powers} $sources {
        if {![in_reset_switch $name]} {
            continue
        }
        set density [wrdata::column $data onoise.$name]
        set flicker_density [wrdata::column $data onoise.$name.1overf]
        set power {}
        set flicker {}
        foreach value $density value_flicker $flicker_density {
            lappend power [expr {$value * $value}]
            lappend flicker [expr {$value_flicker * $value_flicker}]
        }
        set static [expr {$static + [lindex $powers 0]}]
        set integrated [expr {$integrated + [integrate $freqs $power]}]
        dict set result $name [list [lindex $powers 0] [integrate $freqs $power $p2_length] [integrate $freqs $flicker $p2_length]]
    }
    if {[dict size $result] == 0} {
        error "noise: the integrated run holds no source in the open p1 switches"
    }

    # every density column belongs to a switch source of the integrated run
    foreach column [dict keys $data] {
        if {$column eq "frequency"} {
            continue
        }
        set name [regsub {\.1overf$} [regsub {^onoise\.} $column {}] {}]
        if {![dict exists $result $name]} {
            error "noise: $path holds $column, which is no open p1 switch of the integrated run"
        }
    }
    if {abs($integrated - $static) > $agreement * $static} {
        error "noise: the switch densities integrate to [format %.4g [expr {sqrt($integrated)}]] V, their totals to [format %.4g [expr {sqrt($static)}]] V"
    }
    return $result
}

# Split the p2 output noise into the switches counted over one p2, flicker, the bottom-plate short and the rest
#
# Returns output powers in V^2: total with the switches counted, the switches static and counted, rest,
# bottom and flicker. The flicker and the rest leave the switches out.
proc noiseest::components {values switches} {
    set sources [sources $values]
    set total [expr {[dict get $values onoise_total] ** 2}]

    set static 0.0
    set counted 0.0
    dict for {name entry} $switches {
        lassign $entry own_static own_counted
        set static [expr {$static + $own_static}]
        set counted [expr {$counted + $own_counted}]
    }

    set flicker 0.0
    dict for {name powers} $sources {
        if {![dict exists $switches $name]} {
            set flicker [expr {$flicker + [lindex $powers 1]}]
        }
    }
    set bottom [share $values {^onoise_total\.m\.xdut\.xsb[0-9]+\..*\.msky130_fd_pr__[a-z0-9_]+$}]
    set rest [expr {max($total - $static - $flicker - $bottom, 0.0)}]
    return [dict create total [expr {$total - $static + $counted}] static_total $total \
        switch_static $static switch $counted rest $rest bottom $bottom flicker $flicker]
}

# Split the frozen charge into the amplifier's part through the output short and the switches' kT/C
proc noiseest::frozen {values} {
    set total [dict get $values onoise_total]
    set short [share $values {^onoise_total\.m\.xdut\.(xso[0-9]+|xcore)\..*\.msky130_fd_pr__[a-z0-9_]+$}]
    set short [expr {min(max($short, 0.0), $total * $total)}]
    return [list [expr {sqrt($total * $total - $short)}] [expr {sqrt($short)}]]
}

# Name a source as the stage's netlist does, without the kit's inner device
proc noiseest::device_name {name} {
    if {[regexp {^m\.(.+)\.[^.]+$} $name -> path]} {
        set name $path
    }
    regsub {^xdut\.} $name {} name
    return $name
}

# Return the largest p2 sources at the input, in uV, with their flicker part
#
# Units of a repeated device (xm13_0 to xm13_7, or xm13[7] to xm13[0] from an instance array) are summed as one device. The open p1 switches are taken
# as counted over one p2.
proc noiseest::contributors {values switches gain count} {
    set devices [dict create]
    dict for {name powers} [sources $values] {
        lassign $powers power flicker
        if {[dict exists $switches $name]} {
            lassign [dict get $switches $name] static power flicker
        }
        set path [split [device_name $name] .]
        if {[regexp {^(x[^_\[]+)(?:_[0-9]+|\[[0-9]+\])$} [lindex $path end] -> base]} {
            set path [lreplace $path end end $base]
        }
        set device [join $path .]
        set units 1
        if {[dict exists $devices $device]} {
            lassign [dict get $devices $device] sum_power sum_flicker units
            set power [expr {$power + $sum_power}]
            set flicker [expr {$flicker + $sum_flicker}]
            incr units
        }
        dict set devices $device [list $power $flicker $units]
    }
    set rows {}
    dict for {device entry} $devices {
        lassign $entry power flicker units
        lappend rows [list $device [expr {sqrt($power) / $gain * 1e6}] [expr {sqrt($flicker) / $gain * 1e6}] $units]
    }
    return [lrange [lsort -real -decreasing -index 1 $rows] 0 [expr {$count - 1}]]
}

# Print the largest p2 sources to the log
proc noiseest::print_contributors {rows} {
    puts "noise: largest sources of the p2 noise at the input, open p1 switches counted over one p2"
    set rank 0
    foreach row $rows {
        lassign $row device total flicker units
        incr rank
        set label [expr {$units > 1 ? "$device ($units units)" : $device}]
        puts [format "noise: %3d  %-36s %8.2f uV  flicker %8.2f uV" $rank $label $total $flicker]
    }
}

# Input-referred parts in uV rms from one run folder, and the largest p2 sources
proc noiseest::parts {folder} {
    variable listed
    set caps [wrdata::read [file join $folder noise_caps.txt]]
    set cs [lindex [wrdata::column $caps cs] 0]
    set cf [lindex [wrdata::column $caps cf] 0]
    set cnode [lindex [wrdata::column [wrdata::read [file join $folder noise_node.txt]] cnode] 0]
    if {$cs <= 0 || $cf <= 0 || $cnode < $cs + $cf} {
        error "noise: capacitances out of order (Cs $cs, Cf $cf, node $cnode)"
    }

    # p1: the deck prints the frozen charge over Cs, already at the input
    lassign [frozen [read_print [file join $folder noise_p1.txt]]] ktc short

    # p2: closed-loop output noise over the stage's gain Cs/Cf
    set p2 [read_print [file join $folder noise_p2.txt]]
    set switches [reset_switches [sources $p2] [file join $folder noise_p2_reset.txt]]
    set split [components $p2 $switches]
    set gain [expr {$cs / $cf}]
    set result [dict create ktc [expr {$ktc * 1e6}] short [expr {$short * 1e6}]]
    foreach {name part} {amplifier rest bottom bottom flicker flicker switch_static switch_static switch switch} {
        dict set result $name [expr {sqrt([dict get $split $part]) / $gain * 1e6}]
    }
    foreach {name part} {static_total static_total total total} {
        dict set result $name [expr {sqrt($ktc ** 2 + $short ** 2 + [dict get $split $part] / $gain ** 2) * 1e6}]
    }
    dict set result contributors [contributors $p2 $switches $gain $listed]
    return $result
}

# Return the figures of one run folder and the operating-point problems; a bad operating point withholds the noise figures
proc noiseest::figures {folder} {
    variable ota_path
    puts "noise: reading $folder, an estimate from .noise of each phase"

    lassign [loopgain::operating_point [file join $folder noise_op.txt] $ota_path] cm sat device margins
    set figures [dict create cm_op_mv $cm sat_margin_mv $sat]
    loopgain::print_margins noise $margins
    puts "noise: least margin in $device"

    set problems [loopgain::op_problems $cm $sat $device]
    if {[llength $problems] > 0} {
        return [list $figures $problems]
    }

    set parts [parts $folder]
    print_contributors [dict get $parts contributors]
    foreach {figure part} {ktc_uv ktc short_uv short amplifier_uv amplifier bottom_uv bottom flicker_uv flicker
            switch_static_uv switch_static switch_uv switch in_static_uvrms static_total in_uvrms total} {
        dict set figures $figure [dict get $parts $part]
    }
    return [list $figures $problems]
}

# Print the figures of one run folder and report a bad operating point
proc noiseest::main {folder} {
    return [loopgain::report noise {*}[figures $folder]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wrdata::post noise noiseest::main
}
