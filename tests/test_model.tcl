# model measurement tests

source tcl/model_measure.tcl
source tcl/model_run.tcl
source tcl/model_bench.tcl

set sweep_names {v-sweep i(vop) i(von) i(vvddx) i(vvssx)}

# Write a held-output sweep: the amplifier as a tanh of gm and its limit, the enhancer as the model's shape
# above its threshold, with 0.1 uA of leakage below it; push is 0.9 and pull 1.1 of the enhancer's share
proc sweep_table {path inputs gm limit thresholds peak knee} {
    set rows {}
    foreach v $inputs {
        set threshold [expr {$v < 0 ? [lindex $thresholds 1] : [lindex $thresholds 0]}]
        set amplifier [expr {$limit * tanh($gm * $v / (2.0 * $limit))}]
        set magnitude [expr {abs($v)}]
        if {$magnitude <= $threshold} {
            set aux [expr {1e-7 * exp(($magnitude - $threshold) / 0.01) * 0.01 * $peak / 1e-7}]
        } else {
            set aux [expr {max(0.01 * $peak, [model::enhancer_static $magnitude $threshold $peak $knee])}]
        }
        set sign [expr {$v < 0 ? -1.0 : 1.0}]
        set common 2e-6
        set outp [expr {$amplifier + $sign * $aux + $common}]
        set outn [expr {-$amplifier - $sign * $aux + $common}]
        lappend rows [list $v $outp $outn [expr {-0.9 * $aux}] [expr {1.1 * $aux}]]
    }
    write_table $path $::sweep_names $rows
}

proc grid {from to step} {
    set values {}
    for {set i 0} {$from + $i * $step <= $to + 1e-12} {incr i} {
        lappend values [expr {$from + $i * $step}]
    }
    return $values
}

# Trim mirror
puts "model: trim mirror"
set currents [dict create]
foreach code {0 1 2 4 8 6 15} {
    dict set currents $code [expr {10e-6 * (24 + $code) / 30.0}]
}
set trim [model::trim_fit $currents]
check_near "IBIAS_ZERO is 24/30 of IREF" [dict get $trim ibias_zero] 8e-6 1e-9
check_near "STEP0 is 1/30 of IREF" [dict get $trim step0] [expr {10e-6 / 30}] 1e-9
check_near "STEP3 is 8/30 of IREF" [dict get $trim step3] [expr {80e-6 / 30}] 1e-9
check_near "top ratio is 39/30" [dict get $trim trim_top_ratio] 1.3 1e-9
check_near "bottom ratio is 24/30" [dict get $trim trim_bottom_ratio] 0.8 1e-9
check_error "missing code fails" {model::trim_fit [dict remove $currents 8]} "*no trimmed current at code 8*"
check_error "garbled current fails" {model::trim_fit [dict replace $currents 4 abc]} "*not a positive number*"
check_error "bit that lowers the current fails" {model::trim_fit [dict replace $currents 2 7e-6]} "*bit 1 does not raise*"

# Amplifier and enhancer from a sweep with known answers
puts "model: held-output sweep"
set path [file join $::scratch model_sweep.txt]
set inputs [concat [grid -0.4 -0.25 0.15] [grid -0.17 -0.05 0.01] [grid 0.05 0.17 0.01] [grid 0.25 0.4 0.15]]
sweep_table $path [lsort -real $inputs] 2e-3 110e-6 {0.1 0.1} 320e-6 0.2
set split [model::split_currents [wrdata::read $path]]
set slewing [model::slewing $split]
check_near "amplifier limit at 0.4 V" [dict get $slewing amplifier] [expr {110e-6 * tanh(2e-3 * 0.4 / 220e-6)}] 1e-6
check_near "enhancer peak is the mean of push and pull" [dict get $slewing enhancer] 320e-6 1e-6
check_near "knee of the tanh shape" [model::knee $split 0.1] 0.2 0.01

sweep_table $path [lsort -real $inputs] 2e-3 110e-6 {0.100 0.110} 320e-6 0.2
check_near "threshold is the mean of both polarities" [model::threshold [model::split_currents [wrdata::read $path]]] 0.105 0.01

sweep_table $path [lsort -real $inputs] 2e-3 110e-6 {0.110 0.100} 320e-6 0.2
check_near "threshold with the polarities swapped" [model::threshold [model::split_currents [wrdata::read $path]]] 0.105 0.01

set path [file join $::scratch model_small.txt]
sweep_table $path {-0.002 0 0.002} 2e-3 110e-6 {0.1 0.1} 320e-6 0.2
check_near "gm is twice each output's slope" [model::transconductance [model::split_currents [wrdata::read $path]]] 2e-3 1e-3
set rows {}
foreach v {-0.002 0 0.002} {
    lappend rows [list $v [expr {-1e-3 * $v}] [expr {1e-3 * $v}] 0 0]
}
write_table $path $sweep_names $rows
check_error "swapped outputs fail" {model::transconductance [model::split_currents [wrdata::read $path]]} "*does not rise*"
check_error "garbled sweep fails" {model::split_currents [wrdata::read tests/cases/model_sweep_garbled.txt]} "*not a number*"
check_error "missing sweep fails" {model::split_currents [wrdata::read [file join $::scratch model_none.txt]]} "*no file*"
check_error "sweep without the enhancer's ammeter fails" {model::split_currents [wrdata::read tests/cases/model_sweep_short.txt]} "*no column*"
check_error "repeated inputs fail" {model::merge [list $split $split]} "*repeat*"

# Turn-off delay and the lag that reproduces it
puts "model: turn-off"
set times {}
set inputs {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 0.01e-9}]
    lappend times $t
    lappend inputs [expr {$t < 5e-9 ? 0.4 : max(0.0, 0.4 - 0.066e9 * ($t - 5e-9))}]
}
set rise {}
set previous 0.0
foreach t $times {
    lappend rise [expr {$t < 3e-9 ? 0.0 : ($t < 9e-9 ? 1e-3 * ($t - 3e-9) / 6e-9 : max(0.0, 1e-3 - 1e-3 * ($t - 9e-9) / 2e-9))}]
}
check_near "fall through a tenth of the peak" [model::fall_time $times $rise 1e-4] 10.8e-9 1e-3
check "a waveform that ends above its level has no fall" {[model::fall_time $times $rise -1] eq ""}
set crossing [expr {5e-9 + 0.3 / 0.066e9}]
set held [lmap t $times {expr {$t < $crossing + 1e-9 ? 3e-4 : 0.0}}]
check_near "turn-off counts from the threshold crossing" [model::turnoff $times $inputs $held 0.1] 1e-9 0.01
foreach lag {0.5e-9 2e-9} {
    set delay [model::lagged_turnoff $times $inputs 0.1 3e-4 0.2 $lag]
    check_near "lag of [expr {$lag * 1e9}] ns recovered" [model::lag_for $times $inputs 0.1 3e-4 0.2 $delay] $lag 1e-3
}
check "a longer lag gives a longer delay" {[model::lagged_turnoff $times $inputs 0.1 3e-4 0.2 2e-9] > [model::lagged_turnoff $times $inputs 0.1 3e-4 0.2 0.5e-9]}
check_error "negative delay fails" {model::lag_for $times $inputs 0.1 3e-4 0.2 -1e-9} "*not positive*"

# Feedback factor from the loop gain
puts "model: feedback factor"
set freqs {1e5 3e5 1e6 3e6 1e7}
set loop [lmap f $freqs {list [expr {0.3 * 1e9 / $f}] 0.0}]
set open [lmap f $freqs {list 0.0 [expr {-1e9 / $f}]}]
check_near "beta is |T| over |A|" [model::beta $freqs $loop $open] 0.3 1e-6
set bent [lmap f $freqs value $loop {expr {$f > 2e6 ? [list [expr {0.5 * [lindex $value 0]}] 0.0] : $value}}]
check_error "beta that is not flat fails" {model::beta $freqs $bent $open} "*not flat*"

# Second pole from the phase margin
puts "model: second pole"
check_near "76 degrees gives tan(14 degrees) of tau" [model::second_pole 8e-9 76] [expr {8e-9 * 0.249328}] 1e-5
check_near "45 degrees puts the second pole at crossover" [model::second_pole 8e-9 45] 8e-9 1e-9
check "a larger margin gives a shorter second time constant" {[model::second_pole 8e-9 80] < [model::second_pole 8e-9 70]}
check_error "margin of 90 degrees or more fails" {model::second_pole 8e-9 95} "*between 0 and 90*"
check_error "negative margin fails" {model::second_pole 8e-9 -10} "*between 0 and 90*"
check_error "garbled margin fails" {model::second_pole 8e-9 7x} "*between 0 and 90*"
check_error "missing time constant fails" {model::second_pole {} 76} "*not a positive number*"

# Power law of the bias
puts "model: bias dependence"
check_near "square-root law" [model::exponent 8e-6 1.0 13e-6 [expr {sqrt(13.0 / 8.0)}]] 0.5 1e-9
check_near "the same law read the other way" [model::exponent 13e-6 [expr {sqrt(13.0 / 8.0)}] 8e-6 1.0] 0.5 1e-9
check_error "zero current fails" {model::exponent 0 1 1 2} "*not a positive number*"

# Settling of a waveform and the error against the transistors
puts "model: settling"
proc wave_table {path taus} {
    set rows {}
    set targets {1.2 -1.2 0.1 -0.1}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set k [expr {int($t / 200e-9)}]
        set local [expr {$t - $k * 200e-9}]
        set vod 0.0
        if {$k >= 1 && $k <= 4 && $local >= 100e-9 && $local <= 197e-9} {
            set vod [expr {[lindex $targets [expr {$k - 1}]] * (1 - exp(-($local - 100e-9) / [lindex $taus [expr {$k - 1}]]))}]
        }
        lappend rows [list $t $vod 0 0]
    }
    write_table $path {time vod vsum isre} $rows
}
set path [file join $::scratch model_wave.txt]
wave_table $path {5e-9 8e-9 5e-9 5e-9}
check_near "slower full-scale step sets the time" [model::settling [wrdata::read $path] {1 2}] [expr {8e-9 * log(1000)}] 0.01
wave_table $path {8e-9 5e-9 5e-9 5e-9}
check_near "the same with the steps swapped" [model::settling [wrdata::read $path] {1 2}] [expr {8e-9 * log(1000)}] 0.01
check_near "error of a slow model" [model::error_pct 66e-9 60e-9] 10.0 1e-9
check_near "error of a fast model" [model::error_pct 54e-9 60e-9] 10.0 1e-9
check_error "no transistor time fails" {model::error_pct 50e-9 0} "*transistor*"
check_error "garbled wave fails" {model::settling [wrdata::read tests/cases/model_wave_garbled.txt] {1 2}} "*line 3*"

# Parameters and the model in Icarus
puts "model: Icarus"
set parameters [modelrun::read_parameters tests/cases/model_parameters.txt]
check_error "missing parameter fails" {modelrun::read_parameters tests/cases/model_parameters_missing.txt} "*no parameter sre_lag*"
file mkdir [file join $::scratch model_icarus]
set image [modelrun::compile $parameters [file join $::scratch model_icarus]]
set samples [file join $::scratch model_icarus samples.txt]
set record [file join $::scratch model_icarus record.txt]
modelrun::write_samples $samples {0.3 -0.2}
modelrun::simulate $image [list +samples=$samples +record=$record +ktc=0]
set data [wrdata::read $record]
set gain [expr {10.0 ** (70.0 / 20.0)}]
set loop_gain [expr {$gain * [dict get $parameters beta]}]
set expected [expr {2.0 * $loop_gain / (1.0 + $loop_gain)}]
check_near "settled output of +0.3 V is twice it, less the finite-gain error" [lindex [wrdata::column $data vout] 0] [expr {0.3 * $expected}] 2e-5
check_near "settled output of -0.2 V keeps its sign" [lindex [wrdata::column $data vout] 1] [expr {-0.2 * $expected}] 2e-5
check_near "model bias current at code 6" [modelrun::bias_current $image 6 1.0] 10e-6 1e-6
check_near "model bias current at code 15 and 1.2 of nominal" [modelrun::bias_current $image 15 1.2] [expr {1.2 * 13e-6}] 1e-6
file mkdir [file join $::scratch model_broken]
set broken [modelrun::compile $parameters [file join $::scratch model_broken] {beta 0}]
check_error "model without its feedback factor fails" {modelrun::simulate $broken [list +samples=$samples]} "*parameter is missing*"
check_error "model without samples fails" {modelrun::simulate $image {}} "*no +samples*"

# The loop's second pole must act: a later one slows the settling, and one under ten steps is refused
set wave_fast [file join $::scratch model_icarus wave_fast.txt]
modelrun::write_samples $samples {0.6 -0.6}
modelrun::simulate $image [list +samples=$samples +wave=$wave_fast +ktc=0]
file mkdir [file join $::scratch model_slow]
set slow [modelrun::compile $parameters [file join $::scratch model_slow] {tau2 8e-9}]
set wave_slow [file join $::scratch model_slow wave.txt]
modelrun::simulate $slow [list +samples=$samples +wave=$wave_slow +ktc=0]
set fast_time [model::settling [wrdata::read $wave_fast] {1 2}]
set slow_time [model::settling [wrdata::read $wave_slow] {1 2}]
check "a later second pole settles later" {$slow_time > $fast_time + 2e-9}
file mkdir [file join $::scratch model_short]
set short [modelrun::compile $parameters [file join $::scratch model_short] {tau2 5e-11}]
check_error "second pole under ten steps fails" {modelrun::simulate $short [list +samples=$samples]} "*ten integration steps*"

# Decks that the bench inlines
puts "model: inlined decks"
set text [inline tests/cases/model_deck.sp {core} 1]
check "title line left out" {![string match "*deck title*" $text]}
check "cell's own subcircuit left out" {![string match "*.subckt core*" $text] && [string match "*.subckt keep*" $text]}
set ::core_flat 1
check "probe into the flat core renamed" {[string match "*v(xcore.xota_fp)*" [inline tests/cases/model_deck.sp {core} 1]]}
set ::core_flat 0
check "flat core found" {[flat_core tests/cases/model_flat.spice] == 1}
check "hierarchical core found" {[flat_core tests/cases/model_deck.sp] == 0}
check_error "netlist without a core fails" {flat_core tests/cases/model_parameters.txt} "*defines no core*"

# Sampling and feedback capacitances from the capacitor deck
puts "model: capacitors"
set path [file join $::scratch model_caps.txt]
write_table $path {frequency cs cf} {{1e6 1.99e-12 0.995e-12}}
set caps [model::capacitors [wrdata::read $path]]
check_near "sampling capacitance" [dict get $caps cs] 1.99e-12 1e-9
check_near "feedback capacitance" [dict get $caps cf] 0.995e-12 1e-9
write_table $path {frequency cs cf} {{1e6 -1.99e-12 0.995e-12}}
check_error "negative capacitance fails" {model::capacitors [wrdata::read $path]} "*not a positive number*"
write_table $path {frequency cs} {{1e6 1.99e-12}}
check_error "missing capacitance fails" {model::capacitors [wrdata::read $path]} "*no column*"
