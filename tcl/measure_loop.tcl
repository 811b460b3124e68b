# loop gain figures

source [file join [file dirname [info script]] wrdata.tcl]

# ---- OTA table, rewritten when the OTA changes ----
#
# Each saturation row names a device (its schematic instances), the OTA nets at its drain and source with
# the higher first, and its least drain-source voltage in thermal voltages. The limits scale with kT/q
# because the bias of the sinks and loads tracks temperature. Each is the largest vdsat/(kT/q) that the
# schematic showed in the loop bench over the four CI corners, rounded up to the next half. OTA ports
# that are also nets of the benches' top level under the same name are listed in top_level. The settle
# bench watches the folding nodes, and its deck saves them under these names.
namespace eval ota {
    variable top_level {VDD VSS OUTP OUTN}
    variable saturation {
        tail            M3,M3C      VDD   TC    5.5
        tail_cascode    M4          TC    TAIL  5
        pair_p          M2          TAIL  DP    3
        pair_n          M1          TAIL  DN    3
        pcascode_pair_p M2C         DP    FP    3
        pcascode_pair_n M1C         DN    FN    3
        bleed_p         MKP         DP    VSS   8
        bleed_n         MKN         DN    VSS   8
        load_p          M5          VDD   LP    6
        load_n          M6          VDD   LN    6
        pcascode_p      M7          LP    OUTP  6
        pcascode_n      M8          LN    OUTN  6
        ncascode_p      M9          OUTP  FP    2.5
        ncascode_n      M10         OUTN  FN    2.5
        sink_p          M11         FP    VSS   4.5
        sink_n          M12         FN    VSS   4.5
    }
    variable folding {FP FN}
}
# ---- end of the OTA table ----

namespace eval loopgain {
    variable gain_hz 1e3
    variable cm_limit_mv 10.0
    variable ota_path xcore.xota
    variable boltzmann_over_q 8.617333e-5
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

# Return the names under which ngspice may hold one OTA net: its schematic path, and on the extracted core,
# where the OTA is flattened into the core and its nets are named xota_NET, the same path with the last dot
# before the net made an underscore. Top-level nets have one name.
proc ota::net_names {path net} {
    if {$net in $ota::top_level} {
        return [list [string tolower $net]]
    }
    return [list [string tolower "$path.$net"] [string tolower "${path}_$net"]]
}

# Return the one of names that a set of vectors holds, failing when it holds none or more than one
proc ota::pick_name {held names what} {
    set found [lmap name $names {expr {$name in $held ? $name : [continue]}}]
    if {[llength $found] == 0} {
        error "$what holds no node [lindex $names 0] (nor [join [lrange $names 1 end] {, }])"
    }
    if {[llength $found] > 1} {
        error "$what holds the net under both [join $found { and }]"
    }
    return [lindex $found 0]
}

# Return the voltage of one OTA net from an operating-point print
proc loopgain::node {nodes path net} {
    set name [ota::pick_name [dict keys $nodes] [ota::net_names $path $net] "loopgain: the operating point"]
    return [dict get $nodes $name]
}

# Return each device's saturation margin in mV, in the order of the OTA table
proc loopgain::margins {nodes path} {
    variable boltzmann_over_q
    if {![dict exists $nodes temperature]} {
        error "loopgain: the operating point holds no temperature"
    }
    set thermal [expr {$boltzmann_over_q * ([dict get $nodes temperature] + 273.15)}]
    if {$thermal <= 0} {
        error "loopgain: temperature [dict get $nodes temperature] C is below absolute zero"
    }
    set result {}
    foreach {device instances high low least} $ota::saturation {
        set vds [expr {[node $nodes $path $high] - [node $nodes $path $low]}]
        lappend result $device [expr {($vds - $least * $thermal) * 1000.0}]
    }
    return $result
}

# Operating-point errors: output common mode in mV, the least saturation margin in mV and its device
proc loopgain::operating_point {file path} {
    set nodes [wrdata::read_print $file]
    foreach name {outp outn vcmo} {
        if {![dict exists $nodes $name]} {
            error "loopgain: the operating point holds no node $name"
        }
    }
    set cm [expr {abs(([dict get $nodes outp] + [dict get $nodes outn]) / 2.0 - [dict get $nodes vcmo]) * 1000.0}]
    set margins [margins $nodes $path]
    set least {}
    set worst {}
    foreach {device margin} $margins {
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $device
        }
    }
    return [list $cm $least $worst $margins]
}

# Print each device's margin to the log, with its schematic instances
proc loopgain::print_margins {bench margins} {
    set instances [dict create]
    foreach {device names high low least} $ota::saturation {
        dict set instances $device $names
    }
    set words {}
    foreach {device margin} $margins {
        lappend words "$device ([dict get $instances $device]) [format %.1f $margin]"
    }
    puts "$bench: saturation margins in mV: [join $words {, }]"
}

# Return the operating-point problems: a common-mode error above the limit, a device out of saturation
proc loopgain::op_problems {cm sat device} {
    variable cm_limit_mv
    set problems {}
    if {$cm > $cm_limit_mv} {
        lappend problems "output common mode off by [format %.1f $cm] mV"
    }
    if {$sat < 0} {
        lappend problems "$device out of saturation"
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
    variable ota_path
    puts "loop: reading $folder"

    lassign [operating_point [file join $folder loop_op.txt] $ota_path] cm sat device margins
    set figures [dict create cm_op_mv $cm sat_margin_mv $sat]
    print_margins loop $margins
    puts "loop: least margin in $device"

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
