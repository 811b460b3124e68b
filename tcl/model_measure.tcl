# model parameter extraction

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] measure_settle.tcl]

namespace eval model {
    # trim codes whose trimmed current is measured, and the codes of the bias fit
    variable bias_codes {0 1 2 4 8 6 15}
    variable nominal_code 6

    # The enhancer's peak is read at this differential summing-node voltage, as in the enhancer bench,
    # and its threshold where its current first passes fire_share of that peak.
    variable peak_input 0.4
    variable knee_input 0.25
    variable fire_share 0.01
    variable off_share 0.1

    # The feedback factor is read where the loop gain falls as 1/f, between the DC paths and the crossover.
    variable beta_hz {3e5 1e6 3e6}
    variable beta_spread 0.02
}

# Return the sampling and feedback capacitances, cs and cf, from the capacitor deck's columns
proc model::capacitors {data} {
    set result [dict create]
    foreach name {cs cf} {
        set value [lindex [wrdata::column $data $name] 0]
        if {![string is double -strict $value] || $value <= 0} {
            error "model: the capacitance $name is '$value', not a positive number"
        }
        dict set result $name $value
    }
    return $result
}

# Return the trimmed currents of a dict of code to current as IBIAS_ZERO and STEP0 to STEP3, and the two ratios
proc model::trim_fit {currents} {
    foreach code {0 1 2 4 8 6 15} {
        if {![dict exists $currents $code]} {
            error "model: no trimmed current at code $code"
        }
        set value [dict get $currents $code]
        if {![string is double -strict $value] || $value <= 0} {
            error "model: trimmed current '$value' at code $code is not a positive number"
        }
    }
    set zero [dict get $currents 0]
    set result [dict create ibias_zero $zero]
    foreach bit {0 1 2 3} {
        set step [expr {[dict get $currents [expr {1 << $bit}]] - $zero}]
        if {$step <= 0} {
            error "model: trim bit $bit does not raise the current ([format %.4g $step] A)"
        }
        dict set result step$bit $step
    }
    set nominal [dict get $currents 6]
    dict set result trim_top_ratio [expr {[dict get $currents 15] / $nominal}]
    dict set result trim_bottom_ratio [expr {$zero / $nominal}]
    return $result
}

# Return the value that a table of x and y interpolates at x, failing outside the table
proc model::table_at {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "model: no table to interpolate"
    }
    return [wrdata::at $xs $ys $x]
}

# Split a DC sweep of the core with held outputs into the amplifier's and the enhancer's current per output
#
# Each output's current is what flows out of it into its holding source. The enhancer pushes from VDDX into one
# output and pulls the other into VSSX, so its differential share per output is the mean of push and pull,
# signed with the input. The amplifier carries the rest of half the difference of the output currents.
proc model::split_currents {data} {
    set inputs [wrdata::column $data v-sweep]
    set sources [list [wrdata::column $data i(vop)] [wrdata::column $data i(von)] \
        [wrdata::column $data i(vvddx)] [wrdata::column $data i(vvssx)]]
    set amplifier {}
    set enhancer {}
    foreach input $inputs outp [lindex $sources 0] outn [lindex $sources 1] vddx [lindex $sources 2] vssx [lindex $sources 3] {
        set sign [expr {$input < 0 ? -1.0 : 1.0}]
        set aux [expr {$sign * (abs($vddx) + abs($vssx)) / 2.0}]
        lappend enhancer $aux
        lappend amplifier [expr {($outp - $outn) / 2.0 - $aux}]
    }
    return [dict create input $inputs amplifier $amplifier enhancer $enhancer]
}

# Merge split sweeps into one, ordered by input
proc model::merge {splits} {
    set rows {}
    foreach split $splits {
        foreach input [dict get $split input] amplifier [dict get $split amplifier] enhancer [dict get $split enhancer] {
            lappend rows [list $input $amplifier $enhancer]
        }
    }
    set merged [dict create input {} amplifier {} enhancer {}]
    set previous {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row input amplifier enhancer
        if {$previous ne "" && $input == $previous} {
            error "model: the sweeps repeat the input $input V"
        }
        dict lappend merged input $input
        dict lappend merged amplifier $amplifier
        dict lappend merged enhancer $enhancer
        set previous $input
    }
    return $merged
}

# Return the transconductance of the input pair from a split sweep about zero
#
# An output carries half the pair's differential current, so gm is twice the slope of each output's current.
proc model::transconductance {split} {
    set inputs [dict get $split input]
    set currents [dict get $split amplifier]
    set low [lindex $inputs 0]
    set high [lindex $inputs end]
    if {!($low < 0 && $high > 0)} {
        error "model: the small-signal sweep does not span zero ($low to $high V)"
    }
    set slope [expr {([lindex $currents end] - [lindex $currents 0]) / ($high - $low)}]
    if {$slope <= 0} {
        error "model: the amplifier's current does not rise with its input (slope [format %.3g $slope] S)"
    }
    return [expr {2.0 * $slope}]
}

# Return the amplifier's and the enhancer's current per output at plus and minus the peak input, as means
proc model::slewing {split} {
    variable peak_input
    set inputs [dict get $split input]
    set result {}
    foreach name {amplifier enhancer} {
        set currents [dict get $split $name]
        set positive [model::table_at $inputs $currents $peak_input]
        set negative [model::table_at $inputs $currents [expr {-$peak_input}]]
        if {$positive <= 0 || $negative >= 0} {
            error "model: the $name's current at plus and minus $peak_input V has the wrong sign ([format %.4g $positive], [format %.4g $negative] A)"
        }
        dict set result $name [expr {($positive - $negative) / 2.0}]
    }
    return $result
}

# Return the enhancer's threshold: the mean over both polarities of the input where its current first passes
# fire_share of that polarity's peak
#
# Below the threshold the current rises about exponentially, so the crossing is interpolated on a log scale
# where both neighbours carry current.
proc model::threshold {split} {
    variable peak_input
    variable fire_share
    set inputs [dict get $split input]
    set currents [dict get $split enhancer]
    set thresholds {}
    foreach sign {1.0 -1.0} {
        set peak [expr {$sign * [model::table_at $inputs $currents [expr {$sign * $peak_input}]]}]
        set level [expr {$fire_share * $peak}]
        set found {}
        set previous_input {}
        foreach index [model::order $inputs $sign] {
            set input [expr {$sign * [lindex $inputs $index]}]
            set current [expr {$sign * [lindex $currents $index]}]
            if {$current > $level} {
                if {$previous_input eq ""} {
                    error "model: the enhancer's current is above [format %.3g $level] A at the smallest input"
                }
                if {$previous_current > 0} {
                    set share [expr {log($level / $previous_current) / log($current / $previous_current)}]
                } else {
                    set share [expr {($level - $previous_current) / ($current - $previous_current)}]
                }
                set found [expr {$previous_input + ($input - $previous_input) * $share}]
                break
            }
            set previous_input $input
            set previous_current $current
        }
        if {$found eq ""} {
            error "model: the enhancer never passes [format %.3g $level] A"
        }
        lappend thresholds $found
    }
    return [expr {([lindex $thresholds 0] + [lindex $thresholds 1]) / 2.0}]
}

# Return the indices of a sweep ordered by the input's magnitude on one side of zero, smallest first
proc model::order {inputs sign} {
    set pairs {}
    set index 0
    foreach input $inputs {
        if {$sign * $input >= 0} {
            lappend pairs [list $index [expr {abs($input)}]]
        }
        incr index
    }
    return [lmap pair [lsort -real -index 1 $pairs] {lindex $pair 0}]
}

# Return the enhancer's knee voltage, so that I = peak tanh((v - threshold)/knee) / tanh((peak input - threshold)/knee)
# passes through the mean current of both polarities at knee_input
proc model::knee {split threshold} {
    variable peak_input
    variable knee_input
    set inputs [dict get $split input]
    set currents [dict get $split enhancer]
    set span [expr {$peak_input - $threshold}]
    set middle [expr {$knee_input - $threshold}]
    if {$middle <= 0 || $span <= $middle} {
        error "model: the threshold [format %.3f $threshold] V is not below the knee's input $knee_input V"
    }
    set ratio [expr {([model::table_at $inputs $currents $knee_input] - [model::table_at $inputs $currents [expr {-$knee_input}]])
        / ([model::table_at $inputs $currents $peak_input] - [model::table_at $inputs $currents [expr {-$peak_input}]])}]

    # A straight line gives the lowest ratio and a step gives one; the tanh shape lies between.
    set straight [expr {$middle / $span}]
    if {$ratio <= $straight || $ratio >= 1.0} {
        error "model: the enhancer's current at $knee_input V is [format %.3f $ratio] of its peak, outside [format %.3f $straight] to 1"
    }
    set low [expr {$span * 1e-3}]
    set high [expr {$span * 1e3}]
    for {set i 0} {$i < 100} {incr i} {
        set knee [expr {sqrt($low * $high)}]
        set shape [expr {tanh($middle / $knee) / tanh($span / $knee)}]
        if {$shape > $ratio} {
            set low $knee
        } else {
            set high $knee
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Return the enhancer's static current per output at an input, from the fitted shape
proc model::enhancer_static {input threshold peak knee} {
    variable peak_input
    set magnitude [expr {abs($input)}]
    if {$magnitude <= $threshold} {
        return 0.0
    }
    return [expr {$peak * tanh(($magnitude - $threshold) / $knee) / tanh(($peak_input - $threshold) / $knee)}]
}

# Return the turn-off delay of one polarity: from the input falling through the threshold to the current
# falling for good below off_share of its held peak
proc model::turnoff {times inputs currents threshold} {
    variable off_share
    set peak [lindex $currents 0]
    if {$peak <= 0} {
        error "model: no enhancer current at the start of the turn-off run"
    }
    set crossed [model::fall_time $times $inputs $threshold]
    set off [model::fall_time $times $currents [expr {$off_share * $peak}]]
    if {$crossed eq "" || $off eq ""} {
        error "model: the turn-off run does not fall through its levels"
    }
    return [expr {$off - $crossed}]
}

# Return the last time a waveform falls through a level and stays below it, or nothing
proc model::fall_time {times values level} {
    set crossing {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$previous_value > $level && $value <= $level} {
                set crossing [expr {$previous_time + ($time - $previous_time) * ($previous_value - $level) / ($previous_value - $value)}]
            } elseif {$value > $level} {
                set crossing {}
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$previous_time eq "" || $previous_value > $level} {
        return {}
    }
    return $crossing
}

# Return the turn-off delay that the model's enhancer, a first-order lag behind its static current, gives
# on an input waveform
proc model::lagged_turnoff {times inputs threshold peak knee lag} {
    variable off_share
    set current [model::enhancer_static [lindex $inputs 0] $threshold $peak $knee]
    set held $current
    set currents [list $current]
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] input [lrange $inputs 1 end] {
        set target [model::enhancer_static $input $threshold $peak $knee]
        set weight [expr {1.0 - exp(-($time - $previous) / $lag)}]
        set current [expr {$current + ($target - $current) * $weight}]
        lappend currents $current
        set previous $time
    }
    return [model::turnoff $times $inputs $currents $threshold]
}

# Return the lag that makes the model's turn-off delay equal a measured one on the same input
proc model::lag_for {times inputs threshold peak knee delay} {
    if {$delay <= 0} {
        error "model: turn-off delay [format %.3g $delay] s is not positive"
    }
    set no_lag [model::lagged_turnoff $times $inputs $threshold $peak $knee 1e-15]
    if {$delay <= $no_lag} {
        error "model: the measured turn-off delay [format %.3g $delay] s is shorter than the static shape gives"
    }
    set low 1e-13
    set high 1e-7
    for {set i 0} {$i < 60} {incr i} {
        set lag [expr {sqrt($low * $high)}]
        if {[model::lagged_turnoff $times $inputs $threshold $peak $knee $lag] < $delay} {
            set low $lag
        } else {
            set high $lag
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Return the feedback factor from the loop gain and the open-loop gain, checking that it is flat
proc model::beta {freqs loop open} {
    variable beta_hz
    variable beta_spread
    set ratios [lmap t $loop a $open {expr {[loopgain::magnitude $t] / [loopgain::magnitude $a]}}]
    set values [lmap hz $beta_hz {model::table_at $freqs $ratios $hz}]
    set middle [lindex $values 1]
    foreach value $values hz $beta_hz {
        if {abs($value - $middle) > $beta_spread * $middle} {
            error "model: the feedback factor is not flat ([format %.4f $value] at [format %.3g $hz] Hz, [format %.4f $middle] at [format %.3g [lindex $beta_hz 1]] Hz)"
        }
    }
    if {$middle <= 0 || $middle >= 1} {
        error "model: feedback factor [format %.4f $middle] out of range"
    }
    return $middle
}

# Return the time constant of the loop's second pole from its crossover time constant and phase margin
#
# With a single pole at crossover and a second pole at 1/tau2, the phase margin is 90 degrees less
# atan(tau2/tau), so tau2 = tau tan(90 - pm).
proc model::second_pole {tau pm} {
    if {![string is double -strict $tau] || $tau <= 0} {
        error "model: crossover time constant '$tau' is not a positive number"
    }
    if {![string is double -strict $pm] || $pm <= 0 || $pm >= 90} {
        error "model: phase margin '$pm' is not between 0 and 90 degrees"
    }
    return [expr {$tau * tan((90.0 - $pm) * acos(-1) / 180.0)}]
}

# Return the exponent of a power law through two points
proc model::exponent {x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model: '$value' is not a positive number for a power law"
        }
    }
    if {$x0 == $x1} {
        error "model: a power law needs two different points"
    }
    return [expr {log($y1 / $y0) / log($x1 / $x0)}]
}

# Return the worst settling time in s of the full-scale cycles of a waveform with columns time and vod
#
# The model has no slow tail, so each cycle is timed against its own value at the end of its 200 ns p2.
proc model::settling {data cycles} {
    set times [wrdata::column $data time]
    set vod [wrdata::column $data vod]
    set worst 0.0
    foreach k $cycles {
        set cycle [lindex [settle::cycles] $k]
        set end [settle::p2_end $cycle]
        set value [settle::settling_time $times $vod [lindex [settle::p2_window $cycle] 0] $end \
            [wrdata::at $times $vod $end] $settle::tolerance]
        puts [format "model: cycle %d settles in %.2f ns" $k [expr {$value * 1e9}]]
        set worst [expr {max($worst, $value)}]
    }
    return $worst
}

# Return the model's error in percent against the transistors
proc model::error_pct {model transistors} {
    if {![string is double -strict $transistors] || $transistors <= 0} {
        error "model: transistor settling time '$transistors' is not a positive number"
    }
    if {![string is double -strict $model] || $model <= 0} {
        error "model: model settling time '$model' is not a positive number"
    }
    return [expr {abs($model - $transistors) / $transistors * 100.0}]
}

# Read a file of name = value lines into a dict, failing on anything else
proc model::read_parameters {path} {
    return [wrdata::read_print $path]
}
