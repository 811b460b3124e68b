# function bench figures

source [file join [file dirname [info script]] sampling.tcl]

namespace eval function {
    variable samples 8
    variable least_input 0.01
}

# Return the gain error of each sample in percent, against a gain of two
proc function::gain_errors {data} {
    variable samples
    variable least_input
    set errors {}
    for {set k 0} {$k < $samples} {incr k} {
        set input [sampling::differential $data v(inp) v(inn) [sampling::input_time $k]]
        set output [sampling::differential $data v(outp) v(outn) [sampling::output_time $k]]
        if {abs($input) < $least_input} {
            error "function: sample $k has only [format %.4f $input] V at the input"
        }
        lappend errors [expr {100.0 * abs($output / $input / 2.0 - 1.0)}]
    }
    return $errors
}

# Return the worst of a list of errors
proc function::worst {errors} {
    if {[llength $errors] == 0} {
        error "function: no samples"
    }
    return [tcl::mathfunc::max {*}$errors]
}

# Print the figures of one run
proc function::report {folder} {
    set data [wrdata::read [file join $folder function.txt]]
    set errors [function::gain_errors $data]
    set index 0
    foreach error $errors {
        puts [format "sample %d gain error %.4f %%" $index $error]
        incr index
    }
    wrdata::figure cm_start_mv [sampling::cm_error_mv $data [expr {[sampling::input_time 0] - 2e-9}]]
    wrdata::figure gain_error_pct [function::worst $errors]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "measure_function.tcl"} {
    wrdata::post function function::report
}
