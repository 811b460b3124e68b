# stage model runs in Icarus

namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/stage_tb.sv model/stage_model.sv model/bias_model.sv}
    variable top stage_tb

    # parameters of the testbench, in SI units, as the model bench writes them
    variable names {
        CS CF BETA TAU TAU2 GM GAIN OTA_MAX SRE_THRESHOLD SRE_PEAK SRE_PEAK_INPUT SRE_KNEE SRE_LAG
        GM_EXPONENT OTA_MAX_EXPONENT SRE_EXPONENT TEMPERATURE
        IBIAS_ZERO STEP0 STEP1 STEP2 STEP3
    }
}

# Write the model's parameters as name = value lines
proc modelrun::write_parameters {path parameters} {
    variable names
    set chan [open $path w]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $parameters $key]} {
            close $chan
            error "model: parameter $name is missing"
        }
        puts $chan [format "%s = %.10g" $key [dict get $parameters $key]]
    }
    close $chan
}

# Read the model's parameters, failing on a missing one
proc modelrun::read_parameters {path} {
    variable names
    set parameters [wrdata::read_print $path]
    foreach name $names {
        if {![dict exists $parameters [string tolower $name]]} {
            error "model: $path holds no parameter [string tolower $name]"
        }
    }
    return $parameters
}

# Compile the testbench with a dict of parameters into a folder; overrides replace single parameters
proc modelrun::compile {parameters folder {overrides {}}} {
    variable names
    variable sources
    variable root
    variable top
    set parameters [dict merge $parameters $overrides]
    set defines {}
    foreach name $names {
        set value [dict get $parameters [string tolower $name]]
        if {![string is double -strict $value]} {
            error "model: parameter $name is '$value', not a number"
        }
        lappend defines -P$top.$name=[format %.10g $value]
    }
    set image [file join $folder stage_tb.vvp]
    file delete -force $image
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$defines {*}$paths 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $image
}

# Run a compiled testbench with plusargs, failing on a fatal message or a missing end; return its output
proc modelrun::simulate {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    if {[regexp -line -nocase {^.*(fatal|error).*$} $output problem]} {
        error "model: $problem"
    }
    return $output
}

# Write a file of input samples, one a line
proc modelrun::write_samples {path samples} {
    set chan [open $path w]
    foreach sample $samples {
        puts $chan [format %.9g $sample]
    }
    close $chan
}

# Return the bias current that the model prints for a code and a reference scale
proc modelrun::bias_current {image code scale} {
    set output [modelrun::simulate $image [list +bias_only +trim=$code +iref_scale=$scale]]
    if {![regexp {bias current (\S+) A} $output -> current] || ![string is double -strict $current]} {
        error "model: no bias current in the model's output: $output"
    }
    return $current
}
