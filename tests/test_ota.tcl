# OTA measurement tests

source tcl/measure_ota.tcl

# Return a log sweep from 1 Hz to 1 GHz at 20 points a decade
proc ota_sweep {} {
    set frequencies {}
    for {set point 0} {$point <= 180} {incr point} {
        lappend frequencies [expr {pow(10.0, $point / 20.0)}]
    }
    return $frequencies
}

# Integrate white and flicker noise with known answers
puts "ota: noise integration"
set frequencies [ota_sweep]
set white [lmap f $frequencies {expr {10e-9}}]
check_near "white noise over 1 Hz to 1 MHz" [ota::integrate $frequencies $white 1.0 1e6] [expr {10e-9 * sqrt(1e6 - 1.0)}] 1e-9
check_near "white noise over 10 Hz to 1 kHz" [ota::integrate $frequencies $white 10.0 1e3] [expr {10e-9 * sqrt(990.0)}] 1e-9
set flicker [lmap f $frequencies {expr {sqrt(1e-12 / $f)}}]
check_near "flicker noise over 1 Hz to 10 kHz" [ota::integrate $frequencies $flicker 1.0 1e4] [expr {sqrt(1e-12 * log(1e4))}] 1e-9
check_near "flicker noise between sweep points" [ota::integrate $frequencies $flicker 2.0 3e3] [expr {sqrt(1e-12 * log(1.5e3))}] 1e-9
set mixed [lmap f $frequencies {expr {sqrt(1e-12 / $f + 1e-16)}}]
check "mixed noise lies between its parts and their sum" {
    [ota::integrate $frequencies $mixed 1.0 1e6] > [ota::integrate $frequencies $white 1.0 1e6] &&
    [ota::integrate $frequencies $mixed 1.0 1e6] < [ota::integrate $frequencies $white 1.0 1e6] + [ota::integrate $frequencies $flicker 1.0 1e6]
}

# Interpolate spot densities on log scales
puts "ota: spot densities"
check_near "flicker density at 1 kHz between points" [ota::density_at {100.0 1e4} [list 1e-7 1e-8] 1e3] [expr {sqrt(1e-12 / 1e3)}] 1e-9
check_near "density at a sweep point" [ota::density_at $frequencies $flicker 1e6] [expr {sqrt(1e-12 / 1e6)}] 1e-9

# Read the gain at the start of the sweep, against the measured input
puts "ota: gain"
write_table [file join $::scratch ota_ac.txt] {frequency vid vid vout vout} {{1 1 0 3162.2777 0} {10 1 0 3000 -100}}
check_near "real gain of 3162 is 70 dB" [ota::gain_db [wrdata::read [file join $::scratch ota_ac.txt]]] 70.0 1e-6
write_table [file join $::scratch ota_ac.txt] {frequency vid vid vout vout} {{1 0.5 0 0 -500} {10 0.5 0 0 -400}}
check_near "imaginary output over half an input is 60 dB" [ota::gain_db [wrdata::read [file join $::scratch ota_ac.txt]]] 60.0 1e-6

# Gather the figures of a whole run
puts "ota: report"
write_table [file join $::scratch ota_op.txt] {vdd vocm vod} {{1.8 -2e-3 1e-6}}
set rows {}
foreach f $frequencies value $mixed {
    lappend rows [list $f $value [expr {1000 * $value}]]
}
write_table [file join $::scratch ota_noise.txt] {frequency inoise_spectrum onoise_spectrum} $rows
set figures [ota::figures [wrdata::read [file join $::scratch ota_op.txt]] [wrdata::read [file join $::scratch ota_ac.txt]] [wrdata::read [file join $::scratch ota_noise.txt]]]
check_near "common-mode error is taken as a magnitude" [dict get $figures cm_op_mv] 2.0 1e-9
check_near "integrated noise over the bench's band" [dict get $figures in_uvrms] [expr {1e6 * sqrt(1e-12 * log(20e6) + 1e-16 * (20e6 - 1))}] 1e-4
check_near "spot noise at 1 kHz" [dict get $figures in_1khz_nv] [expr {1e9 * sqrt(1e-12 / 1e3 + 1e-16)}] 1e-6
check_near "spot noise at 1 MHz" [dict get $figures in_1mhz_nv] [expr {1e9 * sqrt(1e-12 / 1e6 + 1e-16)}] 1e-6

# Refuse a sweep that misses DC or the band, a negative density and a missing run
puts "ota: bad inputs"
write_table [file join $::scratch ota_ac.txt] {frequency vid vid vout vout} {{100 1 0 3000 0} {1000 1 0 3000 0}}
check_error "AC sweep above DC fails" {ota::gain_db [wrdata::read [file join $::scratch ota_ac.txt]]} "*above*"
write_table [file join $::scratch ota_ac.txt] {frequency vid vid vout vout} {{1 0 0 3000 0} {10 0 0 3000 0}}
check_error "no input signal fails" {ota::gain_db [wrdata::read [file join $::scratch ota_ac.txt]]} "*no input*"
check_error "band beyond the sweep fails" {ota::integrate $frequencies $white 1.0 2e9} "*not inside*"
check_error "band below the sweep fails" {ota::integrate $frequencies $white 0.1 1e3} "*not inside*"
check_error "spot outside the sweep fails" {ota::density_at $frequencies $white 2e9} "*outside*"
check_error "negative density fails" {ota::integrate {1 10 100} {1e-8 -1e-8 1e-8} 1 100} "*density*"
check_error "falling frequencies fail" {ota::integrate {1 100 10} {1e-8 1e-8 1e-8} 1 10} "*do not rise*"
check_error "missing run fails" {ota::report [file join $::scratch no_run]} "*no file*"
set code [catch {exec env -u SIGNOFF_DIR tclsh tcl/measure_ota.tcl 2>@1}]
check "script fails without a run folder" {$code != 0}
