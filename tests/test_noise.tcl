# noise measurement tests

source tcl/measure_noise.tcl

# Write one integrated-noise print file
proc write_print {path pairs} {
    set channel [open $path w]
    foreach {name value} $pairs {
        puts $channel "$name = $value"
    }
    close $channel
}

# Frequencies of the bench's sweep, 20 points a decade from 1 Hz to 10 GHz
proc sweep {} {
    set freqs {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend freqs [expr {10 ** ($k / 20.0)}]
    }
    return $freqs
}

# Output density in V/sqrt(Hz) of a white current density (A^2/Hz) integrated on Cf
proc white_density {current cf f} {
    return [expr {sqrt($current) / (2 * acos(-1) * $f * $cf)}]
}

# White current density whose output noise on Cf, integrated from 1 Hz to 10 GHz, is a given rms
proc white_current {rms cf} {
    return [expr {$rms ** 2 * (2 * acos(-1) * $cf) ** 2 / (1.0 - 1e-10)}]
}

# Write the switch densities of two white currents on Cf, one switch device each
proc write_densities {path currents cf {scale 1.0}} {
    set rows {}
    foreach f [sweep] {
        set row [list $f]
        foreach current $currents {
            lappend row [expr {$scale * [white_density $current $cf $f]}] 0
        }
        lappend rows $row
    }
    write_table $path {frequency
        onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
        onoise.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf} $rows
}

# Write a print file of node voltages in the shape of the OTA table below
proc write_op {path {values {}}} {
    set nodes [dict create vdd 1.8 vss 0 outp 0.901 outn 0.903 vcmo 0.9 temperature 125 \
        xdut.xcore.xota.tc 1.5 xdut.xcore.xota.fp 0.2 xdut.xcore.xota.fn 0.2]
    foreach {name value} $values {
        dict set nodes $name $value
    }
    write_print $path [dict get $nodes]
}

# Write a complete run folder with Cs 2 pF, Cf 1 pF and a summing node of 3.5 pF
#
# In p2 the amplifier gives 100 uV at the output with a chosen flicker part, the bottom-plate short 30 uV,
# and two open p1 switches 40 and 30 uV from white currents, so the rest of the 130 uV is the other sources.
proc write_run {folder p2_amplifier_flicker {scale 1.0}} {
    file mkdir $folder
    set cf 1e-12
    set currents [list [white_current 40e-6 $cf] [white_current 30e-6 $cf]]
    write_table [file join $folder noise_caps.txt] {frequency cs cf} {{1e6 2e-12 1e-12}}
    write_table [file join $folder noise_node.txt] {frequency cnode} {{1e6 3.5e-12}}
    write_op [file join $folder noise_op.txt]
    write_print [file join $folder noise_p1.txt] {inoise_total 1.0 onoise_total 50e-6 \
        onoise_total.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt 40e-6 \
        onoise_total.m.xdut.xso1.xm1.msky130_fd_pr__nfet_01v8_lvt 24e-6 \
        onoise_total.m.xdut.xso1.xm1.msky130_fd_pr__nfet_01v8_lvt.id 24e-6 \
        onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 18e-6}
    write_print [file join $folder noise_p2.txt] [list inoise_total 1.0 onoise_total [expr {sqrt(130e-6 ** 2 + 40e-6 ** 2 + 30e-6 ** 2)}] \
        onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 100e-6 \
        onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf $p2_amplifier_flicker \
        onoise_total.m.xdut.xsb1.xm1.msky130_fd_pr__nfet_01v8_lvt 30e-6 \
        onoise_total.m.xdut.xsb1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf 0 \
        onoise_total.m.xdut.xsb1.xm1.msky130_fd_pr__nfet_01v8_lvt.id 30e-6 \
        onoise_total.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt 40e-6 \
        onoise_total.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf 0 \
        onoise_total.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt.id 40e-6 \
        onoise_total.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt 30e-6 \
        onoise_total.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf 0 \
        onoise_total_rinp 0 onoise_total_rinp_1overf 0]
    write_densities [file join $folder noise_p2_reset.txt] $currents $cf $scale
}

# Hold the operating point to a small table, so that these cases do not follow the OTA
set real_table $ota::saturation
set ota::saturation {
    tail     M3   VDD   TC    6
    sink_p   M11  FP    VSS   4.5
    sink_n   M12  FN    VSS   4.5
}

# Integrate known densities
puts "noise: integration"
set freqs [sweep]
set flat {}
set falling {}
foreach f $freqs {
    lappend flat 1.0
    lappend falling [expr {1.0 / ($f * $f)}]
}
check_near "flat density over the sweep" [noiseest::integrate $freqs $flat] [expr {1e10 - 1}] 1e-9
check_near "1/f^2 density from 1 Hz" [noiseest::integrate $freqs $falling] [expr {1 - 1e-10}] 1e-9
check_near "flat density in the window is twice the whole band" [noiseest::integrate $freqs $flat 100e-9] 2e10 1e-3
check_error "falling sweep fails" {noiseest::integrate {10 1} {1 1}} "*does not rise*"
check_error "single point fails" {noiseest::integrate {10} {1}} "*no density*"

# Count a white current on Cf over one p2: the charge has variance S_i T/2
puts "noise: open switches over one p2"
set cf 1e-12
set current [white_current 40e-6 $cf]
set length 100e-9
set powers {}
foreach f $freqs {
    lappend powers [expr {[white_density $current $cf $f] ** 2}]
}
set counted [noiseest::integrate $freqs $powers $length]
check_near "white current over 100 ns has variance S_i T/2" [expr {$counted * $cf ** 2}] [expr {$current * $length / 2}] 0.04
check_near "white current over 200 ns has variance S_i T/2" [expr {[noiseest::integrate $freqs $powers 200e-9] * $cf ** 2}] \
    [expr {$current * 200e-9 / 2}] 0.04
check_near "static integral from 1 Hz" [expr {sqrt([noiseest::integrate $freqs $powers])}] 40e-6 1e-6

# Known answer of a whole run
puts "noise: known parts"
set folder [file join $::scratch noise_run]
write_run $folder 50e-6
set parts [noiseest::parts $folder]
set counted_out [expr {sqrt(([white_current 40e-6 $cf] + [white_current 30e-6 $cf]) * $length / 2) / $cf}]
check_near "frozen charge less the short's part" [dict get $parts ktc] 40.0 1e-6
check_near "short and core part of the frozen charge" [dict get $parts short] 30.0 1e-6
check_near "flicker over the gain" [dict get $parts flicker] 25.0 1e-6
check_near "bottom-plate short over the gain" [dict get $parts bottom] 15.0 1e-6
check_near "rest of p2 over the gain" [dict get $parts amplifier] [expr {sqrt(130.0 ** 2 - 50 ** 2 - 30 ** 2) / 2}] 1e-6
check_near "switches integrated from 1 Hz over the gain" [dict get $parts switch_static] 25.0 1e-6
check_near "switches counted over one p2 over the gain" [dict get $parts switch] [expr {$counted_out / 2 * 1e6}] 0.02
check_near "static total keeps the switches from 1 Hz" [dict get $parts static_total] [expr {sqrt(50.0 ** 2 + (130 ** 2 + 50 ** 2) / 4)}] 1e-6
check_near "total counts the switches over one p2" [dict get $parts total] \
    [expr {sqrt(50.0 ** 2 + (130 ** 2 + ($counted_out * 1e6) ** 2) / 4)}] 1e-4

# A gain of 4 halves the p2 parts and leaves p1 alone
write_table [file join $folder noise_caps.txt] {frequency cs cf} {{1e6 2e-12 0.5e-12}}
set quarter [noiseest::parts $folder]
check_near "p2 parts over a gain of 4" [dict get $quarter flicker] 12.5 1e-6
check_near "switches over a gain of 4" [dict get $quarter switch_static] 12.5 1e-6
check_near "p1 parts unchanged by the gain" [dict get $quarter ktc] 40.0 1e-6

# A larger flicker share must move only the split, not the total
write_run $folder 80e-6
set other [noiseest::parts $folder]
check_near "total unchanged by the split" [dict get $other total] [dict get $parts total] 1e-9
check "flicker grows, amplifier shrinks" {[dict get $other flicker] > [dict get $parts flicker] && [dict get $other amplifier] < [dict get $parts amplifier]}

# Largest sources, summed over units and ranked whichever comes first
puts "noise: largest sources"
set values [dict create onoise_total 1e-3]
foreach {name total flicker} {
    m.xdut.xcore.xota.xm13_0.msky130_fd_pr__nfet_01v8_lvt 30e-6 10e-6
    m.xdut.xcore.xota.xm13_1.msky130_fd_pr__nfet_01v8_lvt 40e-6 20e-6
    m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 60e-6 0
    m.xdut.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt 20e-6 5e-6
    m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt 90e-6 0
} {
    dict set values onoise_total.$name $total
    dict set values onoise_total.$name.1overf $flicker
}
dict set values onoise_total_rinp 10e-6
dict set values onoise_total_rinp_1overf 0
set switches [dict create m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt {8.1e-9 1e-12 0}]
set rows [noiseest::contributors $values $switches 2.0 3]
check "three sources listed" {[llength $rows] == 3}
check "largest first, the units summed" {[lindex $rows 0 0] eq "xcore.xota.xm1" && [lindex $rows 1 0] eq "xcore.xota.xm13"}
check_near "largest over the gain" [lindex $rows 0 1] 30.0 1e-9
check_near "units summed in power" [lindex $rows 1 1] 25.0 1e-9
check_near "their flicker summed in power" [lindex $rows 1 2] [expr {sqrt(500.0) / 2}] 1e-9
check "unit count kept" {[lindex $rows 1 3] == 2}
check_near "third source" [lindex $rows 2 1] 10.0 1e-9
set all [noiseest::contributors $values $switches 2.0 10]
check "switch ranked by its count over one p2, below the resistor" {[lindex $all 3 0] eq "rinp" && [lindex $all 4 0] eq "xstp1.xm1"}
check_near "switch counted over one p2" [lindex $all 4 1] 0.5 1e-9
set reversed [dict create]
foreach key [lreverse [dict keys $values]] {
    dict set reversed $key [dict get $values $key]
}
check "same ranking in the other order" {[noiseest::contributors $reversed $switches 2.0 3] eq $rows}
check "never more than asked for" {[llength [noiseest::contributors $values $switches 2.0 10]] == 5}

# Units of an instance array are summed like numbered units
set arrayed [dict create onoise_total 1e-3]
foreach {name total} {
    m.xdut.xcore.xota.xm11[1].msky130_fd_pr__nfet_01v8_lvt 30e-6
    m.xdut.xcore.xota.xm11[0].msky130_fd_pr__nfet_01v8_lvt 40e-6
    m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 20e-6
} {
    dict set arrayed onoise_total.$name $total
    dict set arrayed onoise_total.$name.1overf 0
}
set rows [noiseest::contributors $arrayed [dict create] 2.0 3]
check "instance-array units summed as one device" {[lindex $rows 0 0] eq "xcore.xota.xm11" && [lindex $rows 0 3] == 2}
check_near "instance-array units summed in power" [lindex $rows 0 1] 25.0 1e-9

# Operating point and failures
puts "noise: operating point"
write_run $folder 50e-6
lassign [noiseest::figures $folder] figures problems
check "clean run has no problem" {[llength $problems] == 0}
check "clean run gives both switch figures and the total" {[dict exists $figures in_uvrms] && [dict exists $figures switch_uv] && [dict exists $figures switch_static_uv]}
check_near "least margin at 125 C" [dict get $figures sat_margin_mv] [expr {1000 * (0.2 - 4.5 * 8.617333e-5 * 398.15)}] 1e-6
write_op [file join $folder noise_op.txt] {xdut.xcore.xota.fn 0.12}
lassign [noiseest::figures $folder] figures problems
check "device out of saturation reported" {[string match "*sink_n out of saturation*" $problems]}
check "device out of saturation withholds the noise figures" {[dict keys $figures] eq {cm_op_mv sat_margin_mv}}
write_op [file join $folder noise_op.txt] {outp 0.925}
lassign [noiseest::figures $folder] figures problems
check "common-mode error above 10 mV reported" {[string match "*common mode*" $problems]}
check "common-mode error withholds the noise figures" {[dict keys $figures] eq {cm_op_mv sat_margin_mv}}
write_op [file join $folder noise_op.txt] {xdut.xcore.xota.fp abc}
check_error "garbled operating point fails" {noiseest::figures $folder} "*unparsed*"

# Missing and garbled inputs fail
puts "noise: bad inputs"
write_run $folder 50e-6
file delete [file join $folder noise_p1.txt]
check_error "missing p1 run fails" {noiseest::parts $folder} "*no file*"
write_run $folder 50e-6
file delete [file join $folder noise_p2_reset.txt]
check_error "missing switch densities fail" {noiseest::parts $folder} "*no file*"
write_run $folder 50e-6
write_table [file join $folder noise_p2_reset.txt] {frequency onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf} {{1 1e-6 0} {10 1e-7 0}}
check_error "switch without its density fails" {noiseest::parts $folder} "*no column*xstn1*"
write_run $folder 50e-6 2.0
check_error "densities that do not add up to their totals fail" {noiseest::parts $folder} "*integrate to*"
write_run $folder 50e-6
set channel [open [file join $folder noise_p2_reset.txt] a]
puts $channel "1e11 abc 0 1e-12 0"
close $channel
check_error "garbled density fails" {noiseest::parts $folder} "*not a number*"
write_run $folder 50e-6
set rows {}
foreach f [sweep] {
    lappend rows [list $f 0 0 0 0 0 0]
}
write_table [file join $folder noise_p2_reset.txt] {frequency
    onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
    onoise.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
    onoise.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf} $rows
check_error "density of a source outside the switches fails" {noiseest::parts $folder} "*no open p1 switch*"
write_run $folder 50e-6
write_print [file join $folder noise_p2.txt] {inoise_total 1.0 onoise_total 1e-4 onoise_total_rinp 1e-5 onoise_total_rinp_1overf 0}
check_error "p2 run without the switches fails" {noiseest::parts $folder} "*no source in the open p1 switches*"
write_print [file join $folder noise_p2.txt] {inoise_total 1.0 onoise_total abc}
check_error "garbled value fails" {noiseest::parts $folder} "*unparsed*"
write_print [file join $folder noise_p2.txt] {inoise_total 1.0}
check_error "no total fails" {noiseest::parts $folder} "*no onoise_total*"
write_run $folder 50e-6
write_table [file join $folder noise_node.txt] {frequency cnode} {{1e6 1e-12}}
check_error "summing node smaller than Cs plus Cf fails" {noiseest::parts $folder} "*out of order*"
set ota::saturation $real_table
