# loop measurement tests

source tcl/measure_loop.tcl

# Write Tian injection files for a known two-pole loop gain T = T0/((1 + s/p1)(1 + s/p2)) and impedance ratio r,
# using Tv = T(1 + r) + r and Ti = T(1 + 1/r) + 1/r
proc write_injections {prefix t0 p1 p2 r} {
    set vrows {}
    set irows {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10 ** (2 + $k / 20.0)}]
        set a [loopgain::div [list $t0 0] [loopgain::mul [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]]
        set tv [loopgain::add [loopgain::mul $a [list [expr {1 + $r}] 0]] [list $r 0]]
        set ti [loopgain::add [loopgain::mul $a [list [expr {1 + 1.0 / $r}] 0]] [list [expr {1.0 / $r}] 0]]
        # take vb = 1 and ib = 1, so va = -Tv and ia = Ti
        lappend vrows [list $f [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}] 1 0 [expr {1000 * [lindex $a 0] / $t0}] [expr {1000 * [lindex $a 1] / $t0}]]
        lappend irows [list $f [lindex $ti 0] [lindex $ti 1] 1 0]
    }
    write_table ${prefix}_v.txt {frequency va va vb vb vo vo} $vrows
    write_table ${prefix}_i.txt {frequency ia ia ib ib} $irows
}

# Expected margin of the two-pole loop, found by bisection on |T| = 1
proc expected_margin {t0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set mag [expr {$t0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$mag > 1} { set low $f } else { set high $f }
    }
    set ::expected_crossing $f
    return [expr {180 - atan($f / $p1) * 180 / acos(-1) - atan($f / $p2) * 180 / acos(-1)}]
}

# Recover a known margin through Tian's combination
set prefix [file join $::scratch loop_known]
write_injections $prefix 300.0 1e5 60e6 0.3
lassign [loopgain::from_files ${prefix}_v.txt ${prefix}_i.txt] freqs values vdata
lassign [loopgain::margin $freqs $values] pm crossing
check_near "two-pole margin" $pm [expected_margin 300.0 1e5 60e6] 0.01
check_near "crossover found" $crossing $::expected_crossing 0.01
check_near "gain of 1000 at 1 kHz is 60 dB, first pole far above" [loopgain::gain_db $freqs [loopgain::complex $vdata vo] [loopgain::complex $vdata vb] 1e3] 60.0 0.01

# A second pole at a lower frequency must lower the margin, and the impedance ratio must not matter
write_injections $prefix 300.0 1e5 20e6 3.0
lassign [loopgain::from_files ${prefix}_v.txt ${prefix}_i.txt] freqs values
set low_pm [lindex [loopgain::margin $freqs $values] 0]
check_near "lower second pole" $low_pm [expected_margin 300.0 1e5 20e6] 0.01
check "margin falls with the second pole" {$low_pm < $pm - 10}

# A voltage injection alone overstates the loop gain, so swapping the runs must change the answer
write_injections $prefix 300.0 1e5 60e6 0.3
file copy -force ${prefix}_i.txt ${prefix}_swap_v.txt
file copy -force ${prefix}_v.txt ${prefix}_swap_i.txt
check_error "swapped runs have no matching columns" {loopgain::from_files ${prefix}_swap_v.txt ${prefix}_swap_i.txt} "*no column*"

# Write an operating-point print with the nets of a small OTA table at known voltages
proc write_op {path values} {
    set nodes [dict create vdd 1.8 vss 0 outp 0.901 outn 0.903 vcmo 0.9 temperature 27 \
        xcore.xota.tc 1.5 xcore.xota.tail 0.6 xcore.xota.dp 0.4 xcore.xota.fp 0.16 xcore.xota.fn 0.16]
    foreach {name value} $values {
        if {$value eq "absent"} {
            dict unset nodes $name
        } else {
            dict set nodes $name $value
        }
    }
    set channel [open $path w]
    dict for {name value} $nodes {
        puts $channel "$name = $value"
    }
    puts $channel "v1#branch = -5.00000e-04"
    close $channel
}

# Margin in mV of a drain-source voltage against a number of thermal voltages at a temperature in C
proc expected_margin_mv {vds thermal celsius} {
    return [expr {1000.0 * ($vds - $thermal * 8.617333e-5 * ($celsius + 273.15))}]
}

# Hold the checks to a small table in the shape of the OTA's, first and last rows unequal
puts "loop: operating point from node voltages"
set real_table $ota::saturation
set ota::saturation {
    tail     M3   VDD   TC    6
    pair_p   M2   TAIL  DP    3
    sink_p   M11  FP    VSS   4.5
    sink_n   M12  FN    VSS   4.5
}
set path [file join $::scratch loop_op.txt]

# Known margins at 27 C: the sinks give 160 mV less 4.5 kT/q
write_op $path {}
lassign [loopgain::operating_point $path xcore.xota] cm least worst margins
check_near "output common mode from the nodes" $cm 2.0 1e-6
check_near "tail margin from VDD less TC" [dict get $margins tail] [expected_margin_mv 0.3 6 27] 1e-6
check_near "pair margin from TAIL less DP" [dict get $margins pair_p] [expected_margin_mv 0.2 3 27] 1e-6
check_near "sink margin from FP" [dict get $margins sink_p] [expected_margin_mv 0.16 4.5 27] 1e-6
check "equal sinks give the first as the worst" {$worst eq "sink_p"}

# The limits follow temperature
write_op $path {temperature 125}
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check_near "sink margin at 125 C" $least [expected_margin_mv 0.16 4.5 125] 1e-6
write_op $path {temperature -40}
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check_near "sink margin at -40 C" $least [expected_margin_mv 0.16 4.5 -40] 1e-6

# The worst device in either order, first row or last
write_op $path {xcore.xota.fp 0.16 xcore.xota.fn 0.15}
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check "low FN makes the last row the worst" {$worst eq "sink_n"}
check_near "last row's margin" $least [expected_margin_mv 0.15 4.5 27] 1e-6
write_op $path {xcore.xota.fp 0.15 xcore.xota.fn 0.16}
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check "low FP makes the sink before it the worst" {$worst eq "sink_p"}
write_op $path {xcore.xota.tc 1.7}
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check "high TC makes the first row the worst" {$worst eq "tail"}
check_near "tail out of saturation reads negative" $least [expected_margin_mv 0.1 6 27] 1e-6
check "negative margin is below zero" {$least < 0}

# The extracted core names the OTA's nets xota_NET inside the core; the same margins read from those names
set flat {}
foreach {name value} {tc 1.5 tail 0.6 dp 0.4 fp 0.16 fn 0.15} {
    lappend flat xcore.xota.$name absent xcore.xota_$name $value
}
write_op $path $flat
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check "extracted names: low FN makes the last row the worst" {$worst eq "sink_n"}
check_near "extracted names: last row's margin" $least [expected_margin_mv 0.15 4.5 27] 1e-6
write_op $path [lreplace $flat end end 0.17]
lassign [loopgain::operating_point $path xcore.xota] cm least worst
check "extracted names: low FP makes the sink before it the worst" {$worst eq "sink_p"}
write_op $path {xcore.xota_fp 0.12}
check_error "a net under both names fails" {loopgain::operating_point $path xcore.xota} "*both xcore.xota.fp and xcore.xota_fp*"

# A figure run reads the right bench path and withholds on a bad point
set folder [file join $::scratch loop_run]
file mkdir $folder
write_injections [file join $folder loop_dm] 300.0 1e5 60e6 0.3
write_injections [file join $folder loop_cm] 100.0 1e5 60e6 1.0
write_op [file join $folder loop_op.txt] {}
lassign [loopgain::figures $folder] figures problems
check "clean run has no problem" {[llength $problems] == 0}
check "clean run gives every figure" {[dict keys $figures] eq {cm_op_mv sat_margin_mv pm_deg crossover_mhz gain_db cm_pm_deg cm_crossover_mhz}}
write_op [file join $folder loop_op.txt] {xcore.xota.fn 0.05}
lassign [loopgain::figures $folder] figures problems
check "device out of saturation reported" {[string match "*sink_n out of saturation*" $problems]}
check "device out of saturation withholds the small-signal figures" {[dict keys $figures] eq {cm_op_mv sat_margin_mv}}
check_near "device out of saturation prints its margin" [dict get $figures sat_margin_mv] [expected_margin_mv 0.05 4.5 27] 1e-6
write_op [file join $folder loop_op.txt] {outp 0.92}
lassign [loopgain::figures $folder] figures problems
check "common-mode error above 10 mV reported" {[string match "*common mode*" $problems]}
check "common-mode error withholds the small-signal figures" {[dict keys $figures] eq {cm_op_mv sat_margin_mv}}

# Missing and garbled inputs fail
write_op [file join $folder loop_op.txt] {}
file delete [file join $folder loop_cm_i.txt]
check_error "missing current run fails" {loopgain::main $folder} "*no file*"
write_injections [file join $folder loop_cm] 100.0 1e5 60e6 1.0
write_op [file join $folder loop_op.txt] {xcore.xota.tc absent}
check_error "missing OTA net fails" {loopgain::main $folder} "*no node xcore.xota.tc*"
write_op [file join $folder loop_op.txt] {vcmo absent}
check_error "missing VCMO fails" {loopgain::main $folder} "*no node vcmo*"
write_op [file join $folder loop_op.txt] {temperature absent}
check_error "missing temperature fails" {loopgain::main $folder} "*no temperature*"
write_op [file join $folder loop_op.txt] {xcore.xota.fp abc}
check_error "garbled operating point fails" {loopgain::main $folder} "*unparsed*"
write_op [file join $folder loop_op.txt] {xcore.xota.fp nan}
check_error "operating point of nan fails" {loopgain::main $folder} "*not a finite number*"
check_error "operating point read under another path fails" {loopgain::operating_point $path xdut.xcore.xota} "*no node xdut.xcore.xota.*"
write_table ${prefix}_flat_v.txt {frequency va va vb vb vo vo} {{1e3 -0.5 0 1 0 1 0} {1e6 -0.4 0 1 0 1 0}}
write_table ${prefix}_flat_i.txt {frequency ia ia ib ib} {{1e3 0.5 0 1 0} {1e6 0.4 0 1 0}}
lassign [loopgain::from_files ${prefix}_flat_v.txt ${prefix}_flat_i.txt] freqs values
check_error "loop gain below unity fails" {loopgain::margin $freqs $values} "*never crosses*"
set ota::saturation $real_table

# Check that the OTA's own table is whole: five fields a row, distinct devices and a positive limit
puts "loop: the OTA table"
set devices {}
set whole 1
foreach {device instances high low least} $ota::saturation {
    lappend devices $device
    if {$least eq "" || ![string is double -strict $least] || $least <= 0 || $high eq $low} {
        set whole 0
    }
}
check "every row of the OTA table is whole" {$whole && [llength $ota::saturation] % 5 == 0}
check "every device of the OTA table is named once" {[llength $devices] == [llength [lsort -unique $devices]]}
check "the OTA table names the folding nodes" {[llength $ota::folding] > 0}
