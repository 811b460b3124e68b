# figures of merit against published stages

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval fom {
    # The stage's switched-capacitor setup, in pF, and its differential input step and supply, in V
    variable sampling 2.0
    variable feedback 1.0
    variable load 2.0
    variable step 0.6
    variable supply 1.8

    # Published stages: label, CLE in pF, input step in V, settling time in ns, settling error, power in uW.
    # These are simulated designs of the dataset of "Open and Collaborative Dataset for the Classification
    # of Operational Transconductance Amplifiers for Switched-Capacitor Applications" (F. Gagliardi and
    # M. Dei, Data, 2024), whose supplies are not typed in here.
    variable peers {
        {"Gagliardi 2024" 8.0 3.6 25.5 0.1% 531}
        {"Catania 2020" 6.0 1.8 13.0 0.01% 792}
        {"Yavari 2014" 5.0 1.0 10.7 0.01% 852}
    }
}

# Feedback factor and effective load of the switched-capacitor setup, as Table 2 of the dataset gives them
proc fom::setup {sampling feedback load} {
    if {$sampling <= 0 || $feedback <= 0 || $load < 0} {
        error "fom: capacitors must be positive ($sampling, $feedback, $load pF)"
    }
    set beta [expr {$feedback / ($sampling + $feedback)}]
    set effective [expr {$load + $sampling * $feedback / ($sampling + $feedback)}]
    return [list $beta $effective]
}

# Settling-time figure of merit in pF/(ns uW)
proc fom::settling {effective time power} {
    if {$time <= 0 || $power <= 0} {
        error "fom: settling time and power must be positive ($time ns, $power uW)"
    }
    return [expr {$effective / ($time * $power)}]
}

# Step-normalised figure of merit, dimensionless, with the static current taken as power over supply
proc fom::normalised {effective step time power supply} {
    set current [expr {$power / $supply}]
    return [expr {$effective * 1e-12 * $step / ($time * 1e-9 * $current * 1e-6)}]
}

# Return the worst value of one row at one corner from values.csv
proc fom::figure {path row corner bound} {
    set found {}
    foreach record [wrdata::values_csv $path fom] {
        lassign $record name where value
        if {$name eq $row && [lindex [split $where] 0] eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "fom: $path holds no value of $row at $corner"
    }
    return [expr {$bound eq "max" ? [tcl::mathfunc::max {*}$found] : [tcl::mathfunc::min {*}$found]}]
}

# Print the comparison in Markdown, this stage from a run's values and the peers as published
proc fom::table {path run} {
    variable sampling
    variable feedback
    variable load
    variable step
    variable supply
    variable peers

    lassign [setup $sampling $feedback $load] beta effective
    set time [figure $path settling tt max]
    set power [expr {[figure $path static_power tt max] * 1e3}]

    set lines {}
    lappend lines "| stage | CLE (pF) | input step (V) | settling error | settling time (ns) | power (uW) | FOMT (pF/(ns uW)) | FOMN |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    lappend lines [format "| mikrosettle, tt, extracted core (%s) | %.3g | %.3g | 0.1%% | %.3g | %.4g | %.3g | %.3g |" \
        $run $effective $step $time $power [settling $effective $time $power] \
        [normalised $effective $step $time $power $supply]]
    foreach peer $peers {
        lassign $peer label cle input settle error watts
        lappend lines [format "| %s | %.3g | %.3g | %s | %.3g | %.4g | %.3g | - |" \
            $label $cle $input $error $settle $watts [settling $cle $settle $watts]]
    }
    return [list $beta [join $lines "\n"]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "fom_table.tcl"} {
    lassign $::argv path run
    if {$run eq ""} {
        puts stderr "usage: tclsh tcl/fom_table.tcl VALUES_CSV RUN"
        exit 1
    }
    if {[catch {puts [lindex [fom::table $path $run] 1]} message]} {
        puts stderr "fom_table: $message"
        exit 1
    }
}
