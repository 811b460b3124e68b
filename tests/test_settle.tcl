# settle measurement tests

source tcl/measure_settle.tcl

# Bench schedule in ns: start, length and output target of each cycle, the lead-in first and the long phases last
set ::schedule {{0 200 0.0} {200 200 1.2} {400 200 -1.2} {600 200 -1.2} {800 200 1.2} {1000 200 1.2}
    {1200 200 0.1} {1400 200 -0.1} {1600 1000 1.2} {2600 1000 -1.2}}

# cycle indices of the full-scale 200 ns samples, the small steps and the two long phases
set ::full_samples {1 2 3 4 5}
set ::small {6 7}
set ::long_positive 8
set ::long_negative 9

# Return the times of a record: a fine step over the 200 ns cycles and a coarser one over the long phases
proc record_times {fine coarse {last 3600e-9}} {
    set times {}
    for {set i 0} {$i * $fine < 1600e-9 - $fine / 2 && $i * $fine <= $last} {incr i} {
        lappend times [expr {$i * $fine}]
    }
    for {set i 0} {1600e-9 + $i * $coarse <= $last + 1e-15} {incr i} {
        lappend times [expr {1600e-9 + $i * $coarse}]
    }
    return $times
}

# Return the cycle index and the time since the cycle started, both for a time in s
proc locate {t} {
    set index [expr {[llength $::schedule] - 1}]
    while {$index > 0 && $t < [lindex $::schedule $index 0] * 1e-9 - 1e-15} {
        incr index -1
    }
    return [list $index [expr {$t - [lindex $::schedule $index 0] * 1e-9}]]
}

# Write a bench-like record
#
# The output of each cycle is zero in p1 and its target times a shape of the time since p2 rose, taken from the
# dict shapes by cycle index, else an exponential of 5 ns. Each event {column cycle start shape scale} adds scale
# times a shape of the time since start (s, in that cycle) to ipush or ipull.
proc bench_table {path shapes events {fine 0.5e-9} {coarse 0.5e-9} {last 3600e-9}} {
    set exponential {{t} {expr {1 - exp(-$t / 5e-9)}}}
    set rows {}
    foreach t [record_times $fine $coarse $last] {
        lassign [locate $t] cycle local
        lassign [lindex $::schedule $cycle] start length target
        set vod 0.0
        if {$local >= 100e-9 && $local <= $length * 1e-9 - 3e-9} {
            set shape [expr {[dict exists $shapes $cycle] ? [dict get $shapes $cycle] : $exponential}]
            set vod [expr {$target * [apply $shape [expr {$local - 100e-9}]]}]
        }
        set currents [dict create ipush 0.0 ipull 0.0]
        foreach event $events {
            lassign $event column index begin shape scale
            if {$cycle == $index && $local >= $begin} {
                dict set currents $column [expr {[dict get $currents $column] + $scale * [apply $shape [expr {$local - $begin}]]}]
            }
        }
        lappend rows [list $t $vod 0.002 [dict get $currents ipush] [dict get $currents ipull]]
    }
    write_table $path {time vod vocm ipush ipull} $rows
}

# Return a trapezoid with 0.5 ns edges and a top of the given width
proc shaped {width} {
    return [list {t} [format {expr {$t < 0.5e-9 ? $t / 0.5e-9 : ($t < %.12g ? 1.0 : max(0.0, 1.0 - ($t - %.12g) / 0.5e-9))}} [expr {0.5e-9 + $width}] [expr {0.5e-9 + $width}]]]
}

# Return the enhancer of a plain run: a firing in each full-scale step, a trickle in the small steps and a
# little current in every sampling phase
proc plain_enhancer {} {
    set events {}
    foreach cycle [concat $::full_samples $::long_positive $::long_negative] {
        lappend events [list ipush $cycle 101e-9 [shaped 4e-9] -0.3e-3] [list ipull $cycle 101e-9 [shaped 4e-9] 0.25e-3]
    }
    foreach cycle $::small {
        lappend events [list ipush $cycle 100e-9 [shaped 96e-9] 1e-6]
    }
    foreach cycle {1 2 3 4 5 6 7 8 9} {
        lappend events [list ipull $cycle 40e-9 [shaped 19e-9] 2e-6]
    }
    return $events
}

# Return an exponential step of time constant tau, with an optional slow tail of the given share at 96.5 ns
proc step {tau {tail 0.0} {tail_tau 45e-9}} {
    set start [expr {$tail * exp(96.5e-9 / $tail_tau)}]
    return [list {t} [format {expr {1 - exp(-$t / %.12g) - %.12g * exp(-$t / %.12g)}} $tau $start $tail_tau]]
}

set path [file join $::scratch settle_known.txt]

# time constants of an exponential to 0.1%
set time_constants [expr {log(1000)}]

# Measure a known exponential in every cycle
puts "known exponential"
set shapes {}
foreach cycle [concat $::full_samples $::long_positive $::long_negative] {
    dict set shapes $cycle [step 8e-9]
}
bench_table $path $shapes [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "tsettle of 8 ns reads 6.91 tau" [dict get $figures tsettle_ns] [expr {8 * $time_constants}] 0.01
check_near "positive step alike" [dict get $figures tsettle_pos_ns] [expr {8 * $time_constants}] 0.01
check_near "negative step alike" [dict get $figures tsettle_neg_ns] [expr {8 * $time_constants}] 0.01
check "end errors within 0.001%" {abs([dict get $figures end_error_pos_pct]) < 1e-3 && abs([dict get $figures end_error_neg_pct]) < 1e-3}
check "worst end error within 0.001%" {[dict get $figures end_error_pct] < 1e-3}
check_near "aux_small_pct" [dict get $figures aux_small_pct] [expr {100 * 1e-6 / 0.3e-3}] 0.01
check_near "aux_p1_pct" [dict get $figures aux_p1_pct] [expr {100 * 2e-6 / 0.3e-3}] 0.01
check_near "cm_start_mv" [dict get $figures cm_start_mv] 2.0 0.01
check_near "peak from the push ammeter" [dict get $figures aux_peak_ma] 0.3 0.01
check "one firing in each full-scale step" {[dict get $figures sre_firings_min] == 1 && [dict get $figures sre_firings_max] == 1}

# Judge the end errors against the long phases, with their signs
puts "end errors"
set short_positive {{t} {expr {0.9985 * (1 - exp(-$t / 5e-9))}}}
set negative_beyond {{t} {expr {(1 - exp(-$t / 5e-9)) / 1.0005}}}
bench_table $path [dict create 1 $short_positive $::long_negative $negative_beyond] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "positive sample 0.15% short reads -0.15%" [dict get $figures end_error_pos_pct] -0.15 0.01
check_near "negative samples 0.05% beyond read +0.05%" [dict get $figures end_error_neg_pct] [expr {100 * 0.0005}] 0.02
check_near "worst end error reads 0.15%" [dict get $figures end_error_pct] 0.15 0.01
check_near "the 200 ns samples leave tsettle alone" [dict get $figures tsettle_ns] [expr {5 * $time_constants}] 0.01

# Of several samples of one polarity the end error of largest magnitude is kept with its sign, in both orders
puts "worst of several samples"
proc scaled {factor} {
    return [list {t} [format {expr {%.12g * (1 - exp(-$t / 5e-9))}} $factor]]
}

# Write a record whose cycles end at the given factors of their targets, and return its figures
proc scaled_figures {factors} {
    set shapes [dict create]
    dict for {cycle factor} $factors {
        dict set shapes $cycle [scaled $factor]
    }
    bench_table $::path $shapes [plain_enhancer]
    return [settle::figures [wrdata::read $::path]]
}

# name, cycles with their factors, figure and expected value
foreach {name factors figure expected} {
    "later sample 0.15% beyond is the worst" {1 0.9988 5 1.0015} end_error_pos_pct 0.15
    "earlier sample 0.15% beyond is the worst" {1 1.0015 5 0.9988} end_error_pos_pct 0.15
    "negative sample 0.15% short keeps its sign" {2 1.0012 3 0.9985} end_error_neg_pct -0.15
    "and in the other order" {2 0.9985 3 1.0012} end_error_neg_pct -0.15
    "negative worst of both reads 0.13%" {4 1.0008 3 0.9987} end_error_pct 0.13
    "positive worst of both reads 0.13%" {4 0.9987 3 1.0008} end_error_pct 0.13
} {
    set figures [scaled_figures $factors]
    check_near $name [dict get $figures $figure] $expected 0.01
}
check "positive samples within 0.001% when only negative ones move" \
    {abs([dict get [scaled_figures {2 0.9985 3 1.0012}] end_error_pos_pct]) < 1e-3}

# A sample that follows one of its own sign and ends outside the band while both long phases settle early
puts "tail after a step of the same sign"
bench_table $path [dict create 5 [step 5e-9 0.0013]] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check "long phases settle within 80 ns" {[dict get $figures tsettle_ns] < 80}
check_near "the repeated sample ends 0.13% short" [dict get $figures end_error_pct] 0.13 0.01
check_near "on the positive side" [dict get $figures end_error_pos_pct] -0.13 0.01

# A slow tail that looks settled at 96.5 ns: 0.15% short there, falling with 45 ns
puts "slow tail"
set tail [step 5e-9 0.0015]
bench_table $path [dict create 1 $tail $::long_positive $tail] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
set expected [expr {96.5 + 45 * log(1.5)}]
check "tail reads over 80 ns" {[dict get $figures tsettle_ns] > 80}
check_near "tail reads 96.5 + 45 ln 1.5 ns" [dict get $figures tsettle_ns] $expected 0.005
check_near "tail is on the positive step" [dict get $figures tsettle_pos_ns] $expected 0.005
check_near "and leaves the 200 ns sample 0.15% short" [dict get $figures end_error_pos_pct] -0.15 0.01
bench_table $path [dict create 2 $tail $::long_negative $tail] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "tail on the negative step reads the same" [dict get $figures tsettle_ns] $expected 0.005
check_near "negative sample 0.15% short" [dict get $figures end_error_neg_pct] -0.15 0.01

# Ringing that leaves the band twice after first entering it: overshoot, undershoot and a last overshoot of
# 0.15% peak at 70 ns over 8 ns either side, which re-enters the band at 72.67 ns
puts "ringing"
set ringing {{t} {expr {1 - exp(-$t / 3e-9)
    + 0.003 * max(0.0, 1 - abs($t - 40e-9) / 5e-9)
    - 0.002 * max(0.0, 1 - abs($t - 55e-9) / 5e-9)
    + 0.0015 * max(0.0, 1 - abs($t - 70e-9) / 8e-9)}}}
bench_table $path [dict create $::long_negative $ringing] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "last entry after the ringing" [dict get $figures tsettle_ns] [expr {70 + 8 * (1 - 0.1 / 0.15)}] 0.002
check_near "ringing on the negative step" [dict get $figures tsettle_neg_ns] [expr {70 + 8 * (1 - 0.1 / 0.15)}] 0.002
check_near "positive step unmoved" [dict get $figures tsettle_pos_ns] [expr {5 * $time_constants}] 0.01

# Unequal polarities in both orders
puts "unequal polarities"
bench_table $path [dict create $::long_positive [step 8e-9] $::long_negative [step 5e-9]] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "slower positive step is the worst" [dict get $figures tsettle_ns] [expr {8 * $time_constants}] 0.01
check_near "faster negative step read alone" [dict get $figures tsettle_neg_ns] [expr {5 * $time_constants}] 0.01
bench_table $path [dict create $::long_positive [step 5e-9] $::long_negative [step 8e-9]] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "slower negative step is the worst" [dict get $figures tsettle_ns] [expr {8 * $time_constants}] 0.01
check_near "faster positive step read alone" [dict get $figures tsettle_pos_ns] [expr {5 * $time_constants}] 0.01

# A slower 200 ns sample does not set tsettle, because only the long phases are timed
bench_table $path [dict create 1 [step 8e-9]] [plain_enhancer]
set figures [settle::figures [wrdata::read $path]]
check_near "slow 200 ns sample leaves tsettle" [dict get $figures tsettle_ns] [expr {5 * $time_constants}] 0.01

# Count a second firing, and ignore a bump below a tenth of the peak
puts "firings"
bench_table $path {} [concat [plain_enhancer] {{ipull 2 130e-9 {{t} {expr {$t < 2e-9 ? 1.0 : 0.0}}} 0.1e-3} {ipull 1 130e-9 {{t} {expr {$t < 2e-9 ? 1.0 : 0.0}}} 0.02e-3}}]
set figures [settle::figures [wrdata::read $path]]
check "second firing in the second step" {[dict get $figures sre_firings_max] == 2}
check "bump below the threshold not counted" {[dict get $figures sre_firings_min] == 1}
bench_table $path {} [concat [plain_enhancer] {{ipull 9 600e-9 {{t} {expr {$t < 2e-9 ? 1.0 : 0.0}}} 0.1e-3}}]
set figures [settle::figures [wrdata::read $path]]
check "second firing late in a long phase" {[dict get $figures sre_firings_max] == 2 && [dict get $figures sre_firings_min] == 1}
set quiet [lmap event [plain_enhancer] {expr {[lindex $event 1] == $::long_negative && [lindex $event 2] == 101e-9 ? [continue] : $event}}]
bench_table $path {} $quiet
set figures [settle::figures [wrdata::read $path]]
check "no firing in a long phase reads zero" {[dict get $figures sre_firings_min] == 0 && [dict get $figures sre_firings_max] == 1}

# Refuse inputs that hold nothing to measure
puts "bad inputs"
check_error "missing file fails" {settle::figures [wrdata::read [file join $::scratch settle_none.txt]]} "*no file*"
check_error "garbled line fails" {settle::figures [wrdata::read tests/cases/settle_garbled.txt]} "*not a number*"
bench_table $path {} {}
check_error "no firing fails" {settle::figures [wrdata::read $path]} "*never fired*"
bench_table $path {} [plain_enhancer] 0.5e-9 0.5e-9 2100e-9
check_error "record that ends before the long phases fails" {settle::figures [wrdata::read $path]} "*no long phase of +0.60*ends*"
bench_table $path {} [plain_enhancer] 0.5e-9 0.5e-9 3500e-9
check_error "record that ends inside the second long phase fails" {settle::figures [wrdata::read $path]} "*no long phase of -0.60*ends*"
bench_table $path {} [plain_enhancer] 0.5e-9 0.5e-9 500e-9
check_error "short run fails" {settle::figures [wrdata::read $path]} "*no long phase*ends*"
bench_table $path [dict create $::long_positive {{t} {expr {0.0}}} $::long_negative {{t} {expr {0.0}}}] [plain_enhancer]
check_error "record with no step in the long phases fails" {settle::figures [wrdata::read $path]} "*no long phase of +0.60*reads*"
bench_table $path [dict create $::long_positive {{t} {expr {-1.0}}}] [plain_enhancer]
check_error "long phase of the wrong sign fails" {settle::figures [wrdata::read $path]} "*no long phase of +0.60*reads*"
bench_table $path {} [plain_enhancer]
set lines [split [string trim [read [set chan [open $path]]]] "\n"]
close $chan
set rows [lmap line [lrange $lines 1 end] {expr {[lindex $line 0] > 1250e-9 && [lindex $line 0] < 1450e-9 ? [continue] : $line}}]
write_table $path {time vod vocm ipush ipull} $rows
check_error "gap over a small step fails" {settle::figures [wrdata::read $path]} "*no waveform between*"
write_table $path {time vocm ipush ipull} [lmap line [lrange $lines 1 end] {lreplace $line 1 1}]
check_error "missing output column fails" {settle::figures [wrdata::read $path]} "*no column*vod*"
write_table $path {time vod vocm ipush} [lmap line [lrange $lines 1 end] {lrange $line 0 3}]
check_error "missing pull current fails" {settle::figures [wrdata::read $path]} "*no column*ipull*"
check "script exits non-zero without its file" {[catch {exec env SIGNOFF_DIR=$::scratch/none tclsh tcl/measure_settle.tcl}] == 1}

# Pulse shapes of unit height: the bench's firing and a wiring kick
set firing {{t} {expr {$t < 0.3e-9 ? $t / 0.3e-9 : max(0.0, 1.0 - ($t - 0.3e-9) / 9e-9)}}}

# Displacement current C dV/dt of a kick that rises by 1 V in 0.1 ns and falls back over 0.3 ns, both
# half-cosines, so the net charge is zero; scale is C.
set kick {{t} {expr {$t < 0.1e-9 ? acos(-1) / 0.2e-9 * sin(acos(-1) * $t / 0.1e-9) :
    ($t < 0.4e-9 ? -acos(-1) / 0.6e-9 * sin(acos(-1) * ($t - 0.1e-9) / 0.3e-9) : 0.0)}}}

# Write a record on a 0.05 ns step over the 200 ns cycles with settled steps and chosen supply currents
proc aux_table {path events} {
    bench_table $path {} $events 0.05e-9 0.5e-9
}

# Full-scale firings with a flat top longer than the window, in the first two 200 ns steps, and 0.2 mA in the
# other full-scale steps
proc full_firings {first second} {
    set events [list [list ipush 1 101e-9 [shaped 2.5e-9] -$first] [list ipull 2 101e-9 [shaped 2.5e-9] $second]]
    foreach cycle [concat [lrange $::full_samples 2 end] $::long_positive $::long_negative] {
        lappend events [list ipull $cycle 101e-9 [shaped 2.5e-9] 0.2e-3]
    }
    return $events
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
set kicks [list [list ipush 2 0.3e-9 $kick 0.8e-15] [list ipull 6 100.3e-9 $kick -0.8e-15] [list ipush 7 97.2e-9 $kick 0.8e-15]]
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] $kicks]
set data [wrdata::read $path]
set raw [lmap a [wrdata::column $data ipush] b [wrdata::column $data ipull] {expr {max(abs($a), abs($b))}}]
set before [settle::activity [wrdata::column $data time] $raw [settle::cycles]]
check "kicks read above 4% of the peak before averaging" {[dict get $before sampling] > 0.04 * 0.3e-3 && [dict get $before quiet] > 0.04 * 0.3e-3}
set figures [settle::figures $data]
check "kick in a sampling phase below 0.15% after averaging" {[dict get $figures aux_p1_pct] < 0.15}
check "kick in a small step below 0.15% after averaging" {[dict get $figures aux_small_pct] < 0.15}

# A real conduction of 2% of the peak stays caught, long or as short as a firing
puts "averaging keeps real conduction"
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] $kicks [list [list ipull 6 120e-9 [shaped 30e-9] 6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "2% for 30 ns in a small step reads 2%" [dict get $figures aux_small_pct] 2.0 0.01
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] [list [list ipush 7 130e-9 [shaped 4.5e-9] -6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "2% for 5 ns in a small step reads 2%" [dict get $figures aux_small_pct] 2.0 0.01
aux_table $path [concat [full_firings 0.3e-3 0.3e-3] [list [list ipush 2 20e-9 [shaped 50e-9] -6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "2% for 50 ns in a sampling phase reads 2%" [dict get $figures aux_p1_pct] 2.0 0.01

# Unequal peaks and quiet currents, in both orders
puts "unequal enhancer currents"
aux_table $path [concat [full_firings 0.3e-3 0.25e-3] [list [list ipull 6 120e-9 [shaped 30e-9] 3e-6] [list ipull 7 120e-9 [shaped 30e-9] 6e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "larger peak in the first step" [dict get $figures aux_peak_ma] 0.3 0.005
check_near "larger quiet current in the last step" [dict get $figures aux_small_pct] 2.0 0.01
aux_table $path [concat [full_firings 0.25e-3 0.3e-3] [list [list ipull 6 120e-9 [shaped 30e-9] 6e-6] [list ipull 7 120e-9 [shaped 30e-9] 3e-6]]]
set figures [settle::figures [wrdata::read $path]]
check_near "larger peak in the second step" [dict get $figures aux_peak_ma] 0.3 0.005
check_near "larger quiet current in the first small step" [dict get $figures aux_small_pct] 2.0 0.01

# Build folding-node waveforms: a base level in each cycle, and triangular bumps of a given height in chosen windows
proc folding_table {path bumps {names {v(xcore.xota.fp) v(xcore.xota.fn)}}} {
    set rows {}
    foreach t [record_times 0.5e-9 0.5e-9] {
        lassign [locate $t] k local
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
folding_table $path {fp 1 102e-9 130e-9 0.30 fp 6 102e-9 130e-9 0.5 fn 7 102e-9 130e-9 -0.5 fn 1 20e-9 60e-9 0.45}
check_near "small steps and the sampling phase left out" [settle::fold_excursion [wrdata::read $path]] 300.0 1e-6
folding_table $path {fp 1 102e-9 130e-9 0.30 fn 9 400e-9 500e-9 0.33}
check_near "largest rise late in a long phase" [settle::fold_excursion [wrdata::read $path]] 330.0 1e-6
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
foreach t [record_times 0.5e-9 0.5e-9] {
    lappend rows [list $t 0.16]
}
write_table $path {time v(xcore.xota.fp)} $rows
check_error "missing folding node fails" {settle::fold_excursion [wrdata::read $path]} "*holds no node*fn*"
check_error "missing node file fails" {settle::fold_excursion [wrdata::read [file join $::scratch settle_no_nodes.txt]]} "*no file*"
