# long model records

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
source [file join $projectRoot tcl wrdata.tcl]
source [file join $projectRoot tcl model_run.tcl]
source [file join $projectRoot tcl trim.tcl]

namespace eval records {
    variable full_scale 0.6
    variable ramp_step 0.01
    variable noise_samples 2000
    variable noise_temperature 125.0
    variable scales {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend scales [expr {0.8 + 0.02 * $i}]
    }
}

# Return the least-squares line through x and y as gain and offset
proc records::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} {
        error "records: a line needs two or more points"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "records: the inputs do not vary"
    }
    set gain [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $gain [expr {($sy - $gain * $sx) / $n}]]
}

# Return the gain error in percent against two and the largest deviation from the line in V
proc records::linearity {inputs outputs} {
    lassign [records::line $inputs $outputs] gain offset
    set worst 0.0
    foreach x $inputs y $outputs {
        set worst [expr {max($worst, abs($y - $gain * $x - $offset))}]
    }
    return [list [expr {($gain / 2.0 - 1.0) * 100.0}] $offset $worst]
}

# Return the rms of a list about its mean
proc records::rms {values} {
    set n [llength $values]
    if {$n < 2} {
        error "records: an rms needs two or more values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Read one figure from the post log of a bench run folder
proc records::bench_figure {folder name} {
    set path [file join $folder post.log]
    set text [wrdata::text $path records]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "records: $path holds no figure $name"
    }
    return $value
}

# Run the model over a slow ramp of full-scale samples without kT/C noise
proc records::run_linearity {parameters folder} {
    variable full_scale
    variable ramp_step
    set samples {}
    for {set i 0} {-$full_scale + $i * $ramp_step <= $full_scale + 1e-9} {incr i} {
        lappend samples [expr {-$full_scale + $i * $ramp_step}]
    }
    set image [modelrun::compile $parameters $folder]
    modelrun::write_samples [file join $folder ramp.txt] $samples
    puts "records: ramp of [llength $samples] samples"
    modelrun::simulate $image [list +samples=[file join $folder ramp.txt] +record=[file join $folder ramp_record.txt] +ktc=0]
    set data [wrdata::read [file join $folder ramp_record.txt]]
    lassign [records::linearity [wrdata::column $data vin] [wrdata::column $data vout]] gain_error offset worst
    wrdata::figure linearity_samples [llength $samples]
    wrdata::figure gain_error_pct $gain_error
    wrdata::figure offset_uv [expr {$offset * 1e6}]
    wrdata::figure inl_uv [expr {$worst * 1e6}]
    wrdata::figure inl_ppm [expr {$worst / (4.0 * $full_scale) * 1e6}]
}

# Run the model on a long record of zero input with kT/C noise at 125 C, against the noise bench's estimate
proc records::run_noise {parameters folder noise_folders} {
    variable noise_samples
    variable noise_temperature
    set image [modelrun::compile $parameters $folder [dict create temperature $noise_temperature]]
    modelrun::write_samples [file join $folder zeros.txt] [lrepeat $noise_samples 0.0]
    puts "records: $noise_samples samples of zero input at $noise_temperature C"
    modelrun::simulate $image [list +samples=[file join $folder zeros.txt] +record=[file join $folder noise_record.txt] +seed=1]
    set data [wrdata::read [file join $folder noise_record.txt]]
    set loop [expr {[dict get $parameters gain] * [dict get $parameters beta]}]
    set gain [expr {2.0 * $loop / (1.0 + $loop)}]
    set referred [lmap value [wrdata::column $data vout] {expr {$value / $gain}}]
    set model [expr {[records::rms $referred] * 1e6}]
    wrdata::figure noise_samples $noise_samples
    wrdata::figure model_ktc_uvrms $model
    wrdata::figure model_ktc_uncertainty_pct [expr {100.0 / sqrt(2.0 * ($noise_samples - 1))}]
    foreach run $noise_folders {
        set where [file tail $run]
        set ktc [records::bench_figure $run ktc_uv]
        set total [records::bench_figure $run in_uvrms]
        puts "records: noise bench $where, kT/C $ktc uV, total $total uV"
        wrdata::figure bench_ktc_uv_$where $ktc
        wrdata::figure bench_total_uvrms_$where $total
        wrdata::figure ktc_difference_pct_$where [expr {($model - $ktc) / $ktc * 100.0}]
    }
}

# Trim the model's bias current with the production trim over a sweep of the reference current
proc records::run_trim {parameters folder} {
    variable scales
    set image [modelrun::compile $parameters $folder]
    set target [modelrun::bias_current $image 6 1.0]
    set worst 0.0
    foreach scale $scales {
        set result [trim::search [list records::trim_current $image $scale] $target]
        set error [trim::worst_error_pct $target [list [dict get $result current]]]
        set worst [expr {max($worst, $error)}]
        set percent [expr {round($scale * 100)}]
        puts [format "records: reference %.2f of nominal, code %d, error %.3f%%" $scale [dict get $result code] $error]
        wrdata::figure code_iref_$percent [dict get $result code]
        wrdata::figure error_pct_iref_$percent $error
    }
    wrdata::figure trim_worst_error_pct $worst
}

# Return the model's bias current at a code, for the trim's measurement command
proc records::trim_current {image scale code} {
    return [modelrun::bias_current $image $code $scale]
}

# Run one record from a model bench's parameters into a folder
proc records::main {arguments} {
    lassign $arguments record parameters_path folder
    if {$record ni {linearity noise trim} || $folder eq ""} {
        error "usage: tclsh tcl/model_records.tcl linearity|noise|trim PARAMETERS FOLDER \[NOISE_RUNS...\]"
    }
    set parameters [modelrun::read_parameters $parameters_path]
    file mkdir $folder
    puts "records: $record from $parameters_path"
    switch $record {
        linearity { records::run_linearity $parameters $folder }
        noise {
            set runs [lrange $arguments 3 end]
            if {[llength $runs] == 0} {
                error "records: the noise record needs the noise bench's run folders"
            }
            records::run_noise $parameters $folder $runs
        }
        trim { records::run_trim $parameters $folder }
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
