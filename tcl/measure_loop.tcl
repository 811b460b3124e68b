# loop gain figures

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval loopgain {
    variable gain_hz 1e3
    variable cm_limit_mv 10.0
}

# complex arithmetic on {re im} pairs
proc loopgain::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loopgain::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "loopgain: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc loopgain::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc loopgain::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Read one complex column as a list of pairs
proc loopgain::complex {columns name} {
    set result {}
    foreach re [wrdata::column $columns $name] im [wrdata::column $columns $name.imag] {
        lappend result [list $re $im]
    }
    return $result
}

# Combine Tian's two injections: Tv = -va/vb, Ti = ia/ib, T = (Tv Ti - 1)/(Tv + Ti + 2)
proc loopgain::combine {va vb ia ib} {
    set result {}
    foreach a $va b $vb x $ia y $ib {
        set tv [div [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]] $b]
        set ti [div $x $y]
        set num [add [mul $tv $ti] {-1 0}]
        set den [add [add $tv $ti] {2 0}]
        lappend result [div $num $den]
    }
    return $result
}

# Unwrapped phase in degrees, starting within 180 degrees of zero
proc loopgain::phase {values} {
    set result {}
    set previous {}
    foreach value $values {
        set angle [expr {atan2([lindex $value 1], [lindex $value 0]) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$angle - $previous > 180} { set angle [expr {$angle - 360}] }
            while {$angle - $previous < -180} { set angle [expr {$angle + 360}] }
        }
        lappend result $angle
        set previous $angle
    }
    return $result
}

# Phase margin at the first downward unity crossing of |T|
proc loopgain::margin {freqs values} {
    if {[llength $freqs] != [llength $values] || [llength $freqs] < 2} {
        error "loopgain: no loop-gain sweep"
    }
    set phases [phase $values]
    set last_db {}
    foreach f $freqs value $values angle $phases {
        set db [expr {20 * log10(max([magnitude $value], 1e-30))}]
        if {$last_db ne "" && $last_db > 0 && $db <= 0} {
            set share [expr {$last_db / ($last_db - $db)}]
            set crossing [expr {exp(log($last_f) + $share * (log($f) - log($last_f)))}]
            set at [expr {$last_angle + $share * ($angle - $last_angle)}]
            return [list [expr {180.0 + $at}] $crossing]
        }
        set last_db $db
        set last_f $f
        set last_angle $angle
    }
    error "loopgain: |T| never crosses unity"
}

# Differential open-loop gain at one low frequency, in dB
proc loopgain::gain_db {freqs vo vb hz} {
    set ratios {}
    foreach o $vo b $vb {
        lappend ratios [magnitude [div $o $b]]
    }
    return [expr {20 * log10([wrdata::at $freqs $ratios $hz])}]
}

# Loop gain from one pair of injection files
proc loopgain::from_files {vpath ipath} {
    set vdata [wrdata::read $vpath]
    set idata [wrdata::read $ipath]
    set freqs [wrdata::column $vdata frequency]
    if {$freqs ne [wrdata::column $idata frequency]} {
        error "loopgain: $vpath and $ipath have different sweeps"
    }
    set values [combine [complex $vdata va] [complex $vdata vb] [complex $idata ia] [complex $idata ib]]
    return [list $freqs $values $vdata]
}

# Operating-point errors: output common mode in mV and the least saturation margin in mV
proc loopgain::operating_point {path} {
    set data [wrdata::read $path]
    set cm [expr {abs([lindex [wrdata::column $data vocm] 0]) * 1000.0}]
    set names [lsearch -all -inline -glob [dict keys $data] sat_*]
    if {[llength $names] == 0} {
        error "loopgain: $path holds no saturation margins"
    }
    set least {}
    set worst {}
    foreach name $names {
        set value [expr {[lindex [wrdata::column $data $name] 0] * 1000.0}]
        if {$least eq "" || $value < $least} {
            set least $value
            set worst $name
        }
    }
    return [list $cm $least $worst]
}

# Return the operating-point problems: a common-mode error above the limit, a device out of saturation
proc loopgain::op_problems {cm sat device} {
    variable cm_limit_mv
    set problems {}
    if {$cm > $cm_limit_mv} {
        lappend problems "output common mode off by [format %.1f $cm] mV"
    }
    if {$sat < 0} {
        lappend problems "[string range $device 4 end] out of saturation"
    }
    return $problems
}

# Print figures, then report the operating-point problems that withheld the rest
proc loopgain::report {bench figures problems} {
    dict for {name value} $figures {
        wrdata::figure $name $value
    }
    if {[llength $problems] > 0} {
        puts stderr "$bench: operating point [join $problems {, }]; the figures read at the operating point are withheld"
    }
    return $problems
}

# Return the figures of one run folder and the operating-point problems
#
# The operating-point figures are always returned. On a bad operating point the small-signal figures are
# withheld, because they would be read on a circuit in triode, so their rows fail for want of a value.
proc loopgain::figures {folder} {
    variable gain_hz
    puts "loop: reading $folder"

    lassign [operating_point [file join $folder loop_op.txt]] cm sat device
    set figures [dict create cm_op_mv $cm sat_margin_mv $sat]
    puts "loop: least margin in [string range $device 4 end]"

    set problems [op_problems $cm $sat $device]
    if {[llength $problems] > 0} {
        return [list $figures $problems]
    }

    lassign [from_files [file join $folder loop_dm_v.txt] [file join $folder loop_dm_i.txt]] freqs values vdata
    lassign [margin $freqs $values] pm crossing
    dict set figures pm_deg $pm
    dict set figures crossover_mhz [expr {$crossing / 1e6}]
    dict set figures gain_db [gain_db $freqs [complex $vdata vo] [complex $vdata vb] $gain_hz]

    lassign [from_files [file join $folder loop_cm_v.txt] [file join $folder loop_cm_i.txt]] freqs values
    lassign [margin $freqs $values] pm crossing
    dict set figures cm_pm_deg $pm
    dict set figures cm_crossover_mhz [expr {$crossing / 1e6}]
    return [list $figures $problems]
}

# Print the figures of one run folder and report a bad operating point
proc loopgain::main {folder} {
    return [report loop {*}[figures $folder]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wrdata::post loop loopgain::main
}
