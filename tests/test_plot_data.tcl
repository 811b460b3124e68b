# datasheet plot data tests

source tcl/plot_data.tcl

# Recover a flat loop gain of 100 from Tian's two injections with an impedance ratio of one
set folder [file join $::scratch plot_loop]
file mkdir $folder
set vrows {}
set irows {}
foreach f {1e3 1e6 1e9} {
    lappend vrows [list $f -201 0 1 0]
    lappend irows [list $f 201 0 1 0]
}
write_table [file join $folder loop_dm_v.txt] {frequency va va vb vb} $vrows
write_table [file join $folder loop_dm_i.txt] {frequency ia ia ib ib} $irows
set rows [plotdata::loop $folder]
check_near "loop gain of 100 is 40 dB" [lindex $rows 1 1] 40.0 0.001
check "loop gain of 100 has no phase" {abs([lindex $rows 1 2]) < 1e-6}

# Give a loop gain of -100 its half turn
set vrows {}
set irows {}
foreach f {1e3 1e6 1e9} {
    lappend vrows [list $f 199 0 1 0]
    lappend irows [list $f -199 0 1 0]
}
write_table [file join $folder loop_dm_v.txt] {frequency va va vb vb} $vrows
write_table [file join $folder loop_dm_i.txt] {frequency ia ia ib ib} $irows
set rows [plotdata::loop $folder]
check_near "inverted loop gain keeps its 40 dB" [lindex $rows 0 1] 40.0 0.001
check_near "inverted loop gain is half a turn" [expr {abs([lindex $rows 0 2])}] 180.0 0.001
file delete [file join $folder loop_dm_i.txt]
check_error "loop data without the current injection fails" {plotdata::loop $folder} "*no file*"

# Refer the output noise to the input through the gain of two
set folder [file join $::scratch plot_noise]
file mkdir $folder
write_table [file join $folder noise_p2_spectrum.txt] {frequency inoise_spectrum onoise_spectrum} \
    {{1e3 1 40e-9} {1e6 1 20e-9}}
set rows [plotdata::noise $folder]
check_near "20 nV/rtHz at the output is 10 at the input" [lindex $rows 1 1] 10.0 0.001
write_table [file join $folder noise_p2_spectrum.txt] {frequency inoise_spectrum onoise_spectrum} \
    {{1e3 1 40e-9} {1e6 1 -20e-9}}
check_error "a negative density fails" {plotdata::noise $folder} "*negative*"
write_table [file join $folder noise_p2_spectrum.txt] {frequency inoise_spectrum} {{1e3 1} {1e6 1}}
check_error "a spectrum without the output noise fails" {plotdata::noise $folder} "*no column*"

# Sort a trim sweep into codes and references, the references offered high first
proc trim_rows {skip} {
    set rows {}
    foreach reference {1.2 0.8 1} {
        for {set code 0} {$code < 16} {incr code} {
            if {$code == $skip} {
                continue
            }
            set bits [list [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
            lappend rows [list {*}$bits $reference [expr {$reference * (24 + $code) / 30.0 * 600e-6}]]
        }
    }
    return $rows
}
set folder [file join $::scratch plot_trim]
file mkdir $folder
write_table [file join $folder trim_codes.txt] {b3 b2 b1 b0 reference current} [trim_rows -1]
set rows [plotdata::trim $folder]
check "sixteen codes" {[llength $rows] == 16}
check_near "code 5 at the low reference" [lindex $rows 5 1] [expr {0.8 * 29 / 30.0 * 600}] 1e-6
check_near "code 10 at the high reference" [lindex $rows 10 3] [expr {1.2 * 34 / 30.0 * 600}] 1e-6
check_near "code 6 at the nominal reference" [lindex $rows 6 2] 600.0 1e-6
set rows [trim_rows -1]
lset rows 5 5 [lindex $rows 4 5]
write_table [file join $folder trim_codes.txt] {b3 b2 b1 b0 reference current} $rows
check_error "a current repeated from the code below fails" {plotdata::trim $folder} "*does not rise from code 4 to 5 at reference 1.20*"
write_table [file join $folder trim_codes.txt] {b3 b2 b1 b0 reference current} [trim_rows 9]
check_error "a sweep without code 9 fails" {plotdata::trim $folder} "*no code 9*"
set chan [open [file join $folder trim_codes.txt] w]
puts $chan "b3 b2 b1 b0 reference current"
puts $chan "0 1 1 0 1 garbled"
close $chan
check_error "a garbled sweep fails" {plotdata::trim $folder} "*not a number*"
check_error "an unknown plot fails" {plotdata::main bode $folder [file join $folder out.dat]} "*unknown kind*"
