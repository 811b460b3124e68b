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
        if {$k >= 1 && $k <= 4 && $local >= 40e-9 && $local <= 60e-9} {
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

# Build a bench-like table on a 0.05 ns grid: settled steps and chosen supply currents
#
# Each event is {column cycle start shape scale}: a shape of the local time after start, in s, times scale,
# added to ipush or ipull in that cycle.
proc aux_table {path events} {
    set targets {1.2 -1.2 0.1 -0.1}
    set rows {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        set k [expr {int($t / 200e-9)}]
        set local [expr {$t - $k * 200e-9}]
        set vod 0.0
        if {$k >= 1 && $k <= 4 && $local >= 100e-9 && $local <= 197e-9} {
            set vod [expr {[lindex $targets [expr {$k - 1}]] * (1 - exp(-($local - 100e-9) / 5e-9))}]
        }
        set currents [dict create ipush 0.0 ipull 0.0]
        foreach event $events {
            lassign $event column cycle start shape scale
            if {$k == $cycle && $local >= $start} {
                dict set currents $column [expr {[dict get $currents $column] + $scale * [apply $shape [expr {$local - $start}]]}]
            }
        }
        lappend rows [list $t $vod 0.0 [dict get $currents ipush] [dict get $currents ipull]]
    }
    write_table $path {time vod vocm ipush ipull} $rows
}

# Pulse shapes of unit height: the bench's firing and a wiring kick
set firing {{t} {expr {$t < 0.3e-9 ? $t / 0.3e-9 : max(0.0, 1.0 - ($t - 0.3e-9) / 9e-9)}}}

# Displacement current C dV/dt of a kick that rises by 1 V in 0.1 ns and falls back over 0.3 ns, both
# half-cosines, so the net charge is zero; scale is C.
set kick {{t} {expr {$t < 0.1e-9 ? acos(-1) / 0.2e-9 * sin(acos(-1) * $t / 0.1e-9) :
    ($t < 0.4e-9 ? -acos(-1) / 0.6e-9 * sin(acos(-1) * ($t - 0.1e-9) / 0.3e-9) : 0.0)}}}

# Return a trapezoid with 0.5 ns edges and a top of the given width
proc shaped {width} {
    return [list {t} [format {expr {$t < 0.5e-9 ? $t / 0.5e-9 : ($t < %.12g ? 1.0 : max(0.0, 1.0 - ($t - %.12g) / 0.5e-9))}} [expr {0.5e-9 + $width}] [expr {0.5e-9 + $width}]]]
}

# Full-scale firings of 0.3 mA with a flat top longer than the window, in both steps
proc full_firings {first second} {
    return [list [list ipush 1 101e-9 [shaped 2.5e-9] -$first] [list ipull 2 101e-9 [shaped 2.5e-9] $second]]
}

# Check the averaging itself on waveforms with known means
puts "moving mean"
set times {}
set ramp {}
set flat {}
for {set i 0} {$i <= 400} {incr i} {
    lappend times [expr {$i * 0.1e-9}]
    lappend ramp [expr {$i * 1e-6}]
    lappend flat 3e-6
}
set averaged [settle::moving_mean $times $ramp 2e-9]
check_near "a ramp keeps its value inside the record" [lindex $averaged 200] 200e-6 1e-9
check_near "a constant keeps its value at the ends" [lindex [settle::moving_mean $times $flat 2e-9] 0] 3e-6 1e-9
set pulse [lmap t $times {expr {$t >= 19.95e-9 && $t <= 20.05e-9 ? 1e-3 : 0.0}}]
set averaged [settle::moving_mean $times $pulse 2e-9]
check_near "a lone sample spreads its charge over the window" [lindex $averaged 200] [expr {1e-3 * 0.1e-9 / 2e-9}] 1e-6
check_near "and nothing outside it" [lindex $averaged 212] 0.0 1e-9
check_error "empty window fails" {settle::moving_mean $times $ramp 0} "*averaging window*"
check_error "short waveform fails" {settle::moving_mean {0} {1} 2e-9} "*no waveform*"

# A pulse with a top longer than the window keeps its peak. The bench's firing, a rise of 0.3 ns and a fall
# of 9 ns, keeps 89.25% of it in the best window, which starts 0.2355 ns into the pulse.
puts "averaging keeps the firing"
set path [file join $::scratch settle_aux.txt]
aux_table $path [full_firings 0.3e-3 0.3e-3]
set figures [settle::figures [wrdata::read $path]]
check_near "flat-topped pulse keeps its peak within 0.5%" [dict get $figures aux_peak_ma] 0.3 0.005
check "one firing each" {[dict get $figures sre_firings_min] == 1 && [dict get $figures sre_firings_max] == 1}
aux_table $path [list [list ipush 1 101e-9 $firing -0.3e-3] [list ipull 2 101e-9 $firing 0.3e-3]]
set figures [settle::figures [wrdata::read $path]]
check_near "firing shape keeps 89.25% of its peak" [dict get $figures aux_peak_ma] [expr {0.8925 * 0.3}] 0.005

# Charge-neutral wiring kicks of the size seen on the drawn enhancer: 0.1 V through 8 fF, a raw peak of
# 12.6 uA, in a sampling phase and at the start of a small step
puts "averaging removes displacement current"
set kicks [list [list ipush 2 0.3e-9 $kick 0.8e-15] [list ipull 3 100.3e-9 $kick -0.8e-15] [list ipush 4 97.2e-9 $kick 0.8e-15]]
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] $kicks]
set data [wrdata::read $path]
set raw [lmap a [wrdata::column $data ipush] b [wrdata::column $data ipull] {expr {max(abs($a), abs($b))}}]
set before [settle::activity [wrdata::column $data time] $raw {1 2} {3 4}]
check "kicks read above 4% of the peak before averaging" {[dict get $before sampling] > 0.04 * 0.3e-3 && [dict get $before quiet] > 0.04 * 0.3e-3}
set figures [settle::figures $data]
check "kick in a sampling phase below 0.15% after averaging" {[dict get $figures aux_p1_pct] < 0.15}
check "kick in a small step below 0.15% after averaging" {[dict get $figures aux_small_pct] < 0.15}

# A real conduction of 2% of the peak stays caught, long or as short as a firing
puts "averaging keeps real conduction"
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] $kicks [list [list ipull 3 120e-9 [shaped 30e-9] 6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "2% for 30 ns in a small step reads 2%" [dict get $figures aux_small_pct] 2.0 0.01
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] [list [list ipush 4 130e-9 [shaped 4.5e-9] -6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "2% for 5 ns in a small step reads 2%" [dict get $figures aux_small_pct] 2.0 0.01
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] [list [list ipush 2 20e-9 [shaped 50e-9] -6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "2% for 50 ns in a sampling phase reads 2%" [dict get $figures aux_p1_pct] 2.0 0.01

# Unequal peaks and quiet currents, in both orders
puts "unequal enhancer currents"
aux_table $path [concat [full_firings 0.3e-3 0.25e-3] [list [list ipull 3 120e-9 [shaped 30e-9] 3e-6] [list ipull 4 120e-9 [shaped 30e-9] 6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "larger peak in the first step" [dict get $figures aux_peak_ma] 0.3 0.005
check_near "larger quiet current in the last step" [dict get $figures aux_small_pct] 2.0 0.01
aux_table $path [concat [full_firings 0.25e-3 0.3e-3] [list [list ipull 3 120e-9 [shaped 30e-9] 6e-6] [list ipull 4 120e-9 [shaped 30e-9] 3e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "larger peak in the second step" [dict get $figures aux_peak_ma] 0.3 0.005
check_near "larger quiet current in the first small step" [dict get $figures aux_small_pct] 2.0 0.01

# A missing current column fails
set rows {}
foreach line [lrange [split [string trim [read [set chan [open $path]]]] "\n"] 1 end] {
    lappend rows [lrange $line 0 3]
}
close $chan
write_table $path {time vod vocm ipush} $rows
check_error "missing pull current fails" {settle::figures [wrdata::read $path]} "*no column*ipull*"

# Build folding-node waveforms: a base level in each cycle, and triangular bumps of a given height in chosen windows
proc folding_table {path bumps {names {v(xcore.xota.fp) v(xcore.xota.fn)}}} {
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
    write_table $path [list time {*}$names] $rows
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

# The extracted core names the folding nodes xota_fp and xota_fn inside the core
folding_table $path {fp 1 102e-9 130e-9 0.30 fn 2 102e-9 130e-9 0.32} {v(xcore.xota_fp) v(xcore.xota_fn)}
check_near "extracted names: largest rise, second node" [settle::fold_excursion [wrdata::read $path]] 320.0 1e-6
folding_table $path {fp 1 102e-9 130e-9 0.34 fn 2 102e-9 130e-9 0.32} {v(xcore.xota_fp) v(xcore.xota_fn)}
check_near "extracted names: largest rise, first node" [settle::fold_excursion [wrdata::read $path]] 340.0 1e-6
folding_table $path {} {v(xcore.xota.fp) v(xcore.xota_fp)}
check_error "a folding node under both names fails" {settle::fold_excursion [wrdata::read $path]} "*both*"
set rows {}
for {set i 0} {$i <= 2000} {incr i} {
    lappend rows [list [expr {$i * 0.5e-9}] 0.16]
}
write_table $path {time v(xcore.xota.fp)} $rows
check_error "missing folding node fails" {settle::fold_excursion [wrdata::read $path]} "*holds no node*fn*"
check_error "missing node file fails" {settle::fold_excursion [wrdata::read [file join $::scratch settle_no_nodes.txt]]} "*no file*"
