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
proc write_run {folder p2_total p2_amplifier_flicker} {
    file mkdir $folder
    write_table [file join $folder noise_caps.txt] {frequency cs cf} {{1e6 2e-12 1e-12}}
    write_table [file join $folder noise_node.txt] {frequency cnode} {{1e6 3.5e-12}}
    write_op [file join $folder noise_op.txt]
    write_print [file join $folder noise_p1.txt] {inoise_total 1.0 onoise_total 50e-6 \
        onoise_total.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt 40e-6 \
        onoise_total.m.xdut.xso1.xm1.msky130_fd_pr__nfet_01v8_lvt 24e-6 \
        onoise_total.m.xdut.xso1.xm1.msky130_fd_pr__nfet_01v8_lvt.id 24e-6 \
        onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 18e-6}
    write_print [file join $folder noise_p2.txt] [list inoise_total 1.0 onoise_total $p2_total \
        onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt 100e-6 \
        onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf $p2_amplifier_flicker \
        onoise_total.m.xdut.xsb1.xm1.msky130_fd_pr__nfet_01v8_lvt 30e-6 \
        onoise_total.m.xdut.xsb1.xm1.msky130_fd_pr__nfet_01v8_lvt.id 30e-6 \
        onoise_total_rinp 0 onoise_total_rinp_1overf 0]
}

# Hold the operating point to a small table, so that these cases do not follow the OTA
set real_table $ota::saturation
set ota::saturation {
    tail     M3   VDD   TC    6
    sink_p   M11  FP    VSS   4.5
    sink_n   M12  FN    VSS   4.5
}

# Known answer: frozen charge 50 uV at the input, of which the short and the core give 30 uV
set folder [file join $::scratch noise_run]
write_run $folder 130e-6 50e-6
set parts [noiseest::parts $folder]
check_near "frozen charge less the short's part" [dict get $parts ktc] 40.0 1e-6
check_near "short and core part of the frozen charge" [dict get $parts short] 30.0 1e-6
check_near "flicker over the gain" [dict get $parts flicker] 25.0 1e-6
check_near "bottom-plate short over the gain" [dict get $parts bottom] 15.0 1e-6
check_near "rest of p2 over the gain" [dict get $parts amplifier] [expr {sqrt(130.0**2 - 50**2 - 30**2) / 2}] 1e-6
check_near "parts add in power" [dict get $parts total] [expr {sqrt(50.0**2 + 65**2)}] 1e-6

# A gain of 4 halves the p2 parts and leaves p1 alone
write_table [file join $folder noise_caps.txt] {frequency cs cf} {{1e6 2e-12 0.5e-12}}
set quarter [noiseest::parts $folder]
check_near "p2 parts over a gain of 4" [dict get $quarter flicker] 12.5 1e-6
check_near "p1 parts unchanged by the gain" [dict get $quarter ktc] 40.0 1e-6

# A larger flicker share must move only the split, not the total
write_run $folder 130e-6 80e-6
set other [noiseest::parts $folder]
check_near "total unchanged by the split" [dict get $other total] [dict get $parts total] 1e-9
check "flicker grows, amplifier shrinks" {[dict get $other flicker] > [dict get $parts flicker] && [dict get $other amplifier] < [dict get $parts amplifier]}

# Operating point and failures
write_run $folder 130e-6 50e-6
lassign [noiseest::figures $folder] figures problems
check "clean run has no problem" {[llength $problems] == 0}
check "clean run gives the total" {[dict exists $figures in_uvrms]}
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
write_run $folder 130e-6 50e-6
file delete [file join $folder noise_p1.txt]
check_error "missing p1 run fails" {noiseest::parts $folder} "*no file*"
write_run $folder 130e-6 50e-6
write_print [file join $folder noise_p2.txt] {inoise_total 1.0 onoise_total abc}
check_error "garbled value fails" {noiseest::parts $folder} "*unparsed*"
write_print [file join $folder noise_p2.txt] {inoise_total 1.0}
check_error "no total fails" {noiseest::parts $folder} "*no onoise_total*"
write_run $folder 130e-6 50e-6
write_table [file join $folder noise_node.txt] {frequency cnode} {{1e6 1e-12}}
check_error "summing node smaller than Cs plus Cf fails" {noiseest::parts $folder} "*out of order*"
set ota::saturation $real_table
