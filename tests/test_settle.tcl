# settle measurement tests

source tcl/measure_settle.tcl

# Build a bench-like table: exponential steps in each p2, enhancer pulses and chosen disturbances
proc settle_table {path taus extra} {
    set rows {}
    set targets {1.2 -1.2 0.1 -0.1}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set k [expr {int($t / 200e-9)}]
        set local [expr {$t - $k * 200e-9}]
        set vod 0.0
        set push 0.0
        set pull 0.0
        if {$k >= 1 && $k <= 4 && $local >= 100e-9 && $local <= 197e-9} {
            set tau [lindex $taus [expr {$k - 1}]]
            set vod [expr {[lindex $targets [expr {$k - 1}]] * (1 - exp(-($local - 100e-9) / $tau))}]
            if {$k <= 2 && $local >= 101e-9 && $local <= 106e-9} {
                set push -0.3e-3
                set pull 0.25e-3
            }
            if {$k >= 3} {
                set push 1e-6
            }
        }
        if {$k >= 1 && $k <= 4 && $local >= 50e-9 && $local <= 51e-9} {
            set pull 2e-6
        }
        foreach {cycle from to current} $extra {
            if {$k == $cycle && $local >= $from && $local <= $to} {
                set pull $current
            }
        }
        lappend rows [list $t $vod 0.002 $push $pull]
    }
    write_table $path {time vod vocm ipush ipull} $rows
}

# Measure a known table: the slower step sets the settling time
puts "known steps"
set path [file join $::scratch settle_known.txt]
settle_table $path {5e-9 8e-9 5e-9 5e-9} {}
set figures [settle::figures [wrdata::read $path]]
check_near "tsettle is 6.91 tau of the slower step" [dict get $figures tsettle_ns] [expr {8 * log(1000)}] 0.02
check_near "aux_small_pct" [dict get $figures aux_small_pct] [expr {100 * 1e-6 / 0.3e-3}] 0.01
check_near "aux_p1_pct" [dict get $figures aux_p1_pct] [expr {100 * 2e-6 / 0.3e-3}] 0.01
check_near "cm_start_mv" [dict get $figures cm_start_mv] 2.0 0.01
check_near "peak from the push ammeter" [dict get $figures aux_peak_ma] 0.3 0.01
check "one firing in each full-scale step" {[dict get $figures sre_firings_min] == 1 && [dict get $figures sre_firings_max] == 1}

# Swap the order of the unequal steps
puts "steps in the other order"
settle_table $path {8e-9 5e-9 5e-9 5e-9} {}
set figures [settle::figures [wrdata::read $path]]
check_near "tsettle takes the slower step first" [dict get $figures tsettle_ns] [expr {8 * log(1000)}] 0.02

# Count a second firing, and ignore a bump below a tenth of the peak
puts "firings"
settle_table $path {5e-9 5e-9 5e-9 5e-9} {2 130e-9 132e-9 0.1e-3 1 130e-9 132e-9 0.02e-3}
set figures [settle::figures [wrdata::read $path]]
check "second firing in the second step" {[dict get $figures sre_firings_max] == 2}
check "bump below the threshold not counted" {[dict get $figures sre_firings_min] == 1}
settle_table $path {5e-9 5e-9 5e-9 5e-9} {1 130e-9 132e-9 0.1e-3 2 130e-9 132e-9 0.02e-3}
set figures [settle::figures [wrdata::read $path]]
check "second firing in the first step" {[dict get $figures sre_firings_max] == 2 && [dict get $figures sre_firings_min] == 1}

# Refuse inputs that hold nothing to measure
puts "bad inputs"
check_error "missing file fails" {settle::figures [wrdata::read [file join $::scratch settle_none.txt]]} "*no file*"
check_error "garbled file fails" {settle::figures [wrdata::read tests/cases/settle_garbled.txt]} "*not a number*"
set rows {}
for {set i 0} {$i <= 2000} {incr i} {
    lappend rows [list [expr {$i * 0.5e-9}] 0 0 0 0]
}
write_table $path {time vod vocm ipush ipull} $rows
check_error "no firing fails" {settle::figures [wrdata::read $path]} "*never fired*"
write_table $path {time vod vocm ipush ipull} [lrange $rows 0 1000]
check_error "short run fails" {settle::figures [wrdata::read $path]} "*no waveform*"
check "script exits non-zero without its file" {[catch {exec env SIGNOFF_DIR=$::scratch/none tclsh tcl/measure_settle.tcl}] == 1}

# Build folding-node waveforms: a base level in each cycle, and triangular bumps of a given height in chosen windows
proc folding_table {path bumps} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set k [expr {int($t / 200e-9)}]
        set local [expr {$t - $k * 200e-9}]
        set levels [dict create fp [expr {0.16 + 0.01 * $k}] fn [expr {0.17 - 0.01 * $k}]]
        foreach {node cycle from to height} $bumps {
            if {$k == $cycle && $local >= $from && $local <= $to} {
                set middle [expr {($from + $to) / 2.0}]
                set share [expr {1.0 - abs($local - $middle) / (($to - $from) / 2.0)}]
                dict set levels $node [expr {[dict get $levels $node] + $height * $share}]
            }
        }
        lappend rows [list $t [dict get $levels fp] [dict get $levels fn]]
    }
    write_table $path {time v(xdut.xcore.xota.fp) v(xdut.xcore.xota.fn)} $rows
}

# Take the largest excursion of either folding node in the full-scale steps only
puts "folding-node excursion"
set path [file join $::scratch settle_nodes.txt]
folding_table $path {fp 1 102e-9 130e-9 0.30 fn 2 102e-9 130e-9 0.32 fn 1 110e-9 150e-9 -0.09 fp 2 110e-9 150e-9 -0.10}
check_near "largest rise, second node in the second step" [settle::fold_excursion [wrdata::read $path]] 320.0 1e-6
folding_table $path {fp 1 102e-9 130e-9 0.32 fn 2 102e-9 130e-9 0.30}
check_near "largest rise, first node in the first step" [settle::fold_excursion [wrdata::read $path]] 320.0 1e-6
folding_table $path {fp 1 102e-9 130e-9 0.30 fn 2 120e-9 160e-9 -0.35}
check_near "largest fall counts as well" [settle::fold_excursion [wrdata::read $path]] 350.0 1e-6
folding_table $path {fp 1 102e-9 130e-9 0.30 fp 3 102e-9 130e-9 0.5 fn 4 102e-9 130e-9 -0.5 fn 1 20e-9 60e-9 0.45}
check_near "small steps and the sampling phase left out" [settle::fold_excursion [wrdata::read $path]] 300.0 1e-6
folding_table $path {}
check_near "a level that differs between cycles is no excursion" [settle::fold_excursion [wrdata::read $path]] 0.0 1e-6
set rows {}
for {set i 0} {$i <= 2000} {incr i} {
    lappend rows [list [expr {$i * 0.5e-9}] 0.16]
}
write_table $path {time v(xdut.xcore.xota.fp)} $rows
check_error "missing folding node fails" {settle::fold_excursion [wrdata::read $path]} "*no column*fn*"
check_error "missing node file fails" {settle::fold_excursion [wrdata::read [file join $::scratch settle_no_nodes.txt]]} "*no file*"
