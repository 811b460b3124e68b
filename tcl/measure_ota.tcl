# OTA figures

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval ota {
    variable dc_below 10.0
    variable spots {1khz 1e3 1mhz 1e6}

    # Integrate up to the loop's fastest crossover (architecture, The OTA after the first stage).
    variable band {1.0 20e6}
}

# Return the open-loop gain in dB at the lowest frequency of an AC sweep
proc ota::gain_db {data} {
    variable dc_below
    set frequency [lindex [wrdata::column $data frequency] 0]
    if {$frequency eq "" || $frequency > $dc_below} {
        error "ota: the AC sweep starts at '$frequency' Hz, above $dc_below Hz"
    }
    set in_re [lindex [wrdata::column $data vid] 0]
    set in_im [lindex [wrdata::column $data vid.imag] 0]
    set out_re [lindex [wrdata::column $data vout] 0]
    set out_im [lindex [wrdata::column $data vout.imag] 0]
    set input [expr {hypot($in_re, $in_im)}]
    if {$input <= 0} {
        error "ota: no input signal"
    }
    return [expr {20.0 * log10(hypot($out_re, $out_im) / $input)}]
}

# Check that a spectrum is positive and that its frequencies rise
proc ota::check_spectrum {frequencies densities} {
    if {[llength $frequencies] < 2} {
        error "ota: the noise spectrum has fewer than two points"
    }
    set previous 0.0
    foreach frequency $frequencies density $densities {
        if {$frequency <= $previous} {
            error "ota: the noise frequencies do not rise at $frequency Hz"
        }
        if {$density <= 0} {
            error "ota: noise density $density at $frequency Hz"
        }
        set previous $frequency
    }
}

# Return the density at a frequency, interpolated on log scales
proc ota::density_at {frequencies densities frequency} {
    ota::check_spectrum $frequencies $densities
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "ota: $frequency Hz lies outside the noise sweep"
    }
    set logs [lmap value $frequencies {expr {log($value)}}]
    set values [lmap value $densities {expr {log($value)}}]
    return [expr {exp([wrdata::at $logs $values [expr {log($frequency)}]])}]
}

# Return the rms of a density over a band, as a power law between the points of the sweep
#
# A power law is exact for white and flicker noise, where a straight line on a linear scale is not.
proc ota::integrate {frequencies densities from to} {
    ota::check_spectrum $frequencies $densities
    if {$from < [lindex $frequencies 0] * (1 - 1e-9) || $to > [lindex $frequencies end] * (1 + 1e-9) || $to <= $from} {
        error "ota: the band $from to $to Hz is not inside the noise sweep"
    }
    set power 0.0
    set previous_frequency {}
    foreach frequency $frequencies density $densities {
        if {$previous_frequency ne ""} {
            set low [expr {max($previous_frequency, $from)}]
            set high [expr {min($frequency, $to)}]
            if {$high > $low} {
                set slope [expr {2.0 * log($density / $previous_density) / log($frequency / $previous_frequency)}]
                set start [expr {pow($previous_density, 2) * pow($low / $previous_frequency, $slope)}]
                if {abs($slope + 1.0) < 1e-9} {
                    set power [expr {$power + $start * $low * log($high / $low)}]
                } else {
                    set power [expr {$power + $start * $low / ($slope + 1.0) * (pow($high / $low, $slope + 1.0) - 1.0)}]
                }
            }
        }
        set previous_frequency $frequency
        set previous_density $density
    }
    return [expr {sqrt($power)}]
}

# Compute every figure from the operating point, the AC sweep and the noise spectrum
proc ota::figures {op ac noise} {
    variable spots
    variable band
    set figures [dict create]
    dict set figures cm_op_mv [expr {1e3 * abs([lindex [wrdata::column $op vocm] 0])}]
    dict set figures gain_db [ota::gain_db $ac]
    set frequencies [wrdata::column $noise frequency]
    set densities [wrdata::column $noise inoise_spectrum]
    dict set figures in_uvrms [expr {1e6 * [ota::integrate $frequencies $densities {*}$band]}]
    foreach {name frequency} $spots {
        dict set figures in_${name}_nv [expr {1e9 * [ota::density_at $frequencies $densities $frequency]}]
    }
    return $figures
}

# Print the figures of one run
proc ota::report {folder} {
    set op [wrdata::read [file join $folder ota_op.txt]]
    set ac [wrdata::read [file join $folder ota_ac.txt]]
    set noise [wrdata::read [file join $folder ota_noise.txt]]
    puts "ota: input-referred noise, an estimate from .noise"
    dict for {name value} [ota::figures $op $ac $noise] {
        wrdata::figure $name $value
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_ota.tcl"} {
    wrdata::post ota ota::report
}
