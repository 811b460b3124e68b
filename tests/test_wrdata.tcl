# wrdata reader tests

source tcl/wrdata.tcl

# Read a small table with a known answer
set path [file join $::scratch wrdata_ramp.txt]
write_table $path {time v(out)} {{0 0} {1e-9 0.5} {2e-9 1.0}}
set data [wrdata::read $path]
check "ramp has three samples" {[llength [wrdata::column $data time]] == 3}
check_near "ramp interpolates at 1.5 ns" [wrdata::at [wrdata::column $data time] [wrdata::column $data v(out)] 1.5e-9] 0.75 1e-9

# Refuse a missing file, a garbled value, a short row and a missing column
check_error "missing file fails" {wrdata::read [file join $::scratch no_such_file.txt]} "*no file*"
set path [file join $::scratch wrdata_garbled.txt]
write_table $path {time v(out)} {{0 0} {1e-9 abc}}
check_error "garbled value fails" {wrdata::read $path} "*not a number*"
write_table $path {time v(out)} {{0 0} {1e-9}}
check_error "short row fails" {wrdata::read $path} "*fields*"
check_error "missing column fails" {wrdata::column $data v(none)} "*no column*"
check_error "point outside the waveform fails" {wrdata::at {0 1} {0 1} 2} "*outside*"
check_error "nan figure fails" {wrdata::figure x nan} "*no numeric value*"

# Split a complex vector into its real and imaginary columns
set path [file join $::scratch wrdata_complex.txt]
write_table $path {frequency v(x) v(x)} {{1e3 1.0 -2.0} {1e4 0.5 -0.25}}
set data [wrdata::read $path]
check "real part kept" {[lindex [wrdata::column $data v(x)] 1] == 0.5}
check "imaginary part kept" {[lindex [wrdata::column $data v(x).imag] 0] == -2.0}

# Match column names without regard to case, as ngspice keeps the deck's case
set path [file join $::scratch wrdata_case.txt]
write_table $path {time v(OUTP)} {{0 0.25} {1e-9 0.5}}
set data [wrdata::read $path]
check "upper-case column found" {[lindex [wrdata::column $data v(outp)] 1] == 0.5}
check "lower-case request found" {[lindex [wrdata::column $data V(OutP)] 0] == 0.25}

# Average a ramp and a step over windows with a known answer
check_near "mean of a ramp" [wrdata::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
check_near "mean across a step" [wrdata::mean {0 1 1.000001 2} {0 0 4 4} 0 2] 2.0 1e-5
check_error "empty window fails" {wrdata::mean {0 1} {0 1} 0.5 0.5} "*empty window*"

# Make a post script fail without its run folder, or with an empty one
set empty [file join $::scratch empty_run]
file mkdir $empty
foreach script {measure_function measure_power measure_startup measure_settle measure_loop measure_noise} {
    set code [catch {exec env -u SIGNOFF_DIR tclsh tcl/$script.tcl 2>@1} message]
    check "$script fails without a run folder" {$code != 0}
    set code [catch {exec env SIGNOFF_DIR=$empty tclsh tcl/$script.tcl 2>@1} message]
    check "$script fails on an empty run folder" {$code != 0}
}

# Read the name = value lines of ngspice's print
puts "wrdata: print files"
set path [file join $::scratch wrdata_print.txt]
set channel [open $path w]
puts $channel "OUTP = 9.006e-01"
puts $channel "xdut.xcore.xota.fp = 1.62e-01"
puts $channel ""
puts $channel "vvdd#branch = -4.78e-04"
close $channel
set values [wrdata::read_print $path]
check_near "print value read" [dict get $values xdut.xcore.xota.fp] 0.162 1e-12
check "print names kept in lower case" {[dict exists $values outp] && [dict exists $values vvdd#branch]}
check_error "missing print file fails" {wrdata::read_print [file join $::scratch no_print.txt]} "*no file*"
set channel [open $path w]
puts $channel "outp = 0.9"
puts $channel "outn 0.9"
close $channel
check_error "print line without its sign fails" {wrdata::read_print $path} "*unparsed line 2*"
set channel [open $path w]
puts $channel "outp = inf"
close $channel
check_error "infinite print value fails" {wrdata::read_print $path} "*not a finite number*"
set channel [open $path w]
close $channel
check_error "empty print file fails" {wrdata::read_print $path} "*holds no values*"

# Whole text of a file, and a missing file named with its caller
set path [file join $::scratch wrdata_text.txt]
set channel [open $path w]
puts -nonewline $channel "first line\nsecond line\n"
close $channel
check "text of a file comes back whole" {[wrdata::text $path caller] eq "first line\nsecond line\n"}
check_error "missing text file fails with its caller's name" {wrdata::text [file join $::scratch no_text.txt] caller} "caller: no file *no_text.txt"
