# noise estimate figures

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] measure_loop.tcl]

namespace eval noiseest {
    variable ota_path xdut.xcore.xota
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

# Split one integrated output noise into flicker, the bottom-plate short and the rest, in V rms
proc noiseest::components {values} {
    set flicker 0.0
    dict for {name value} $values {
        if {[string match onoise_total.*.1overf $name] || [string match onoise_total_*_1overf $name]} {
            set flicker [expr {$flicker + $value * $value}]
        }
    }
    set bottom [share $values {^onoise_total\.m\.xdut\.xsb[0-9]+\..*\.msky130_fd_pr__[a-z0-9_]+$}]
    set total [dict get $values onoise_total]
    set rest [expr {$total * $total - $flicker - $bottom}]
    return [list $total [expr {sqrt(max($rest, 0.0))}] [expr {sqrt(max($bottom, 0.0))}] [expr {sqrt($flicker)}]]
}

# Split the frozen charge into the amplifier's part through the output short and the switches' kT/C
proc noiseest::frozen {values} {
    set total [dict get $values onoise_total]
    set short [share $values {^onoise_total\.m\.xdut\.(xso[0-9]+|xcore)\..*\.msky130_fd_pr__[a-z0-9_]+$}]
    set short [expr {min(max($short, 0.0), $total * $total)}]
    return [list [expr {sqrt($total * $total - $short)}] [expr {sqrt($short)}]]
}

# Input-referred parts in uV rms from one run folder
proc noiseest::parts {folder} {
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
    lassign [components [read_print [file join $folder noise_p2.txt]]] total amplifier bottom flicker
    set gain [expr {$cs / $cf}]
    set total [expr {sqrt($ktc ** 2 + $short ** 2 + ($total / $gain) ** 2)}]
    set result [dict create]
    foreach name {ktc short amplifier bottom flicker total} {
        set value [set $name]
        if {$name ne "ktc" && $name ne "short" && $name ne "total"} {
            set value [expr {$value / $gain}]
        }
        dict set result $name [expr {$value * 1e6}]
    }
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
    foreach {figure part} {ktc_uv ktc short_uv short amplifier_uv amplifier bottom_uv bottom flicker_uv flicker in_uvrms total} {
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
