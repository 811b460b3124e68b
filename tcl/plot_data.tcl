# datasheet plot data

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] measure_loop.tcl]

namespace eval plotdata {}

# Write rows of numbers under a header line, for gnuplot
proc plotdata::write {path header rows} {
    if {[llength $rows] == 0} {
        error "plot data: nothing to write to $path"
    }
    set chan [open $path w]
    puts $chan $header
    foreach row $rows {
        puts $chan [join $row " "]
    }
    close $chan
}

# Return frequency, gain in dB and phase in degrees of the differential loop gain of a loop run
proc plotdata::loop {folder} {
    lassign [loopgain::from_files [file join $folder loop_dm_v.txt] [file join $folder loop_dm_i.txt]] freqs values
    set rows {}
    foreach f $freqs value $values phase [loopgain::phase $values] {
        set magnitude [loopgain::magnitude $value]
        if {$magnitude <= 0} {
            error "plot data: loop gain is zero at $f Hz"
        }
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

# Return frequency and noise density in nV/rtHz of a noise run's amplification phase, referred to the input
# through the stage's gain of two. The input switches are open in p2, so ngspice's own input-referred
# spectrum, taken against the input source, means nothing here.
proc plotdata::noise {folder} {
    set columns [wrdata::read [file join $folder noise_p2_spectrum.txt]]
    set rows {}
    foreach f [wrdata::column $columns frequency] density [wrdata::column $columns onoise_spectrum] {
        if {$density < 0} {
            error "plot data: negative noise density at $f Hz"
        }
        lappend rows [list $f [expr {$density / 2.0 * 1e9}]]
    }
    return $rows
}

# Return code and supply current in uA at the low, nominal and high reference of a trim-code sweep
proc plotdata::trim {folder} {
    set columns [wrdata::read [file join $folder trim_codes.txt]]
    set currents [dict create]
    foreach b3 [wrdata::column $columns b3] b2 [wrdata::column $columns b2] b1 [wrdata::column $columns b1] \
        b0 [wrdata::column $columns b0] reference [wrdata::column $columns reference] \
        current [wrdata::column $columns current] {
        set code [expr {8 * int($b3) + 4 * int($b2) + 2 * int($b1) + int($b0)}]
        dict set currents [format %.2f $reference] $code $current
    }

    # Put each reference in its own column, lowest first
    set references [lsort -real [dict keys $currents]]
    if {[llength $references] != 3} {
        error "plot data: the trim sweep holds [llength $references] reference currents, not 3"
    }
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set row [list $code]
        foreach reference $references {
            if {![dict exists $currents $reference $code]} {
                error "plot data: the trim sweep has no code $code at reference $reference"
            }
            lappend row [expr {[dict get $currents $reference $code] * 1e6}]
        }
        lappend rows $row
    }

    # Refuse a current that does not rise with the code, which is also what a failed measure leaves,
    # because ngspice keeps the last value of a measure that finds nothing
    foreach previous [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        foreach low [lrange $previous 1 end] high [lrange $next 1 end] reference $references {
            if {$high <= $low} {
                error "plot data: the current does not rise from code [lindex $previous 0] to [lindex $next 0] at reference $reference"
            }
        }
    }
    return $rows
}

# Write one kind of plot data from a run folder
proc plotdata::main {kind folder path} {
    switch -- $kind {
        loop { write $path "frequency gain_db phase_deg" [loop $folder] }
        noise { write $path "frequency density_nv" [noise $folder] }
        trim { write $path "code low_ua nominal_ua high_ua" [trim $folder] }
        default { error "plot data: unknown kind '$kind' (loop, noise or trim)" }
    }
    puts "plot data: $kind from $folder into $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/plot_data.tcl loop|noise|trim RUN_FOLDER OUT_FILE"
        exit 2
    }
    if {[catch {plotdata::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
