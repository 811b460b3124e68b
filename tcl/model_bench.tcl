# model bench

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
source [file join $projectRoot tcl model_measure.tcl]
source [file join $projectRoot tcl model_run.tcl]

# The trimmed current is the drain current of the bias cell's PMOS cascode XMP2, which carries the sum of the
# trim mirror's outputs into the VBP diode. The device probe needs the bias cell as a schematic.
set trimmed_probe {@m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]}
set core_flat 0

# Return the names of the subcircuits that a netlist defines
proc subcircuits {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Tell whether a netlist's core is flat, as extracted, so that a probe such as xcore.xota.fp becomes xcore.xota_fp
proc flat_core {path} {
    set chan [open $path r]
    set lines [split [read $chan] "\n"]
    close $chan
    set inside 0
    set found 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+core\s} $line]} {
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x\S*\s.*\s(ota|sre|cmfb)\s*$} $line]} {
            return 0
        }
    }
    if {!$found} {
        error "model bench: $path defines no core"
    }
    return 1
}

# Inline a deck or netlist whose includes are relative to the project root, leaving out its title line and
# every subcircuit that the sign-off netlist already defines
proc inline {path cells {title 0}} {
    set chan [open [file join $::projectRoot $path] r]
    set lines [split [read $chan] "\n"]
    close $chan
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    set text {}
    set skipping {}
    foreach line $lines {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set skipping {}
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $cells} {
            set skipping $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            append text [inline $included $cells]
        } elseif {$::core_flat} {
            append text [regsub -all -nocase {\m(xcore)\.(x[a-z0-9_]+)\.([a-z0-9_]+)} $line {\1.\2_\3}] "\n"
        } else {
            append text $line "\n"
        }
    }
    return $text
}

# Write a deck of the header, the sign-off netlist and a body
proc write_deck {name title body} {
    set chan [open $name.sp w]
    puts $chan "* $title"
    puts $chan ".include $::env(SIGNOFF_HEADER)"
    puts $chan ".include $::env(SIGNOFF_NETLIST)"
    puts -nonewline $chan $body
    close $chan
    return $name.sp
}

# Run a deck in ngspice and fail on an error in its log
#
# A failed operating point falls back to a transient one, which can start the stage in a wrong state.
# Dynamic gmin stepping may fail before true gmin or source stepping converges, so only the last stepping
# step decides.
proc run_deck {deck} {
    set log [file rootname $deck].log
    set started [clock milliseconds]
    puts "model bench: running $deck"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "model bench: ngspice failed on $deck: $message"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {[regexp -line -nocase {^.*(error|aborted|timestep too small|transient op|no such vector).*$} $text problem]} {
        error "model bench: $deck: $problem"
    }
    set steps [regexp -all -inline -line -nocase {^.*stepping (failed|completed).*$} $text]
    if {[llength $steps] > 0 && [string match -nocase "*failed*" [lindex $steps end-1]]} {
        error "model bench: $deck: [lindex $steps end-1]"
    }
    puts [format "model bench: %s done in %.1f s" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Return the trim bits of a code as a .param line's assignments
proc trim_bits {code} {
    return [format "t3=%d t2=%d t1=%d t0=%d" [expr {($code >> 3) & 1}] [expr {($code >> 2) & 1}] \
        [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# Body of the bias deck: the bias cell alone, its trimmed current at each code
proc bias_body {cells} {
    set body {}
    append body ".param iref_scale=1 [trim_bits $model::nominal_code]\n"
    append body [inline benches/fixture/supplies.spice $cells]
    append body {
* bias cell, its enhancer current into mid-supply
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBB VBCM ISRE bias
visre ISRE 0 {vdd/2}

.control
set num_threads=1
}
    foreach code $model::bias_codes {
        foreach bit {3 2 1 0} {
            append body [format "alter vt%d dc = %s\n" $bit [expr {(($code >> $bit) & 1) ? $::env(SIGNOFF_VDD) : 0}]]
        }
        append body "op\n"
        append body "print $::trimmed_probe > [format trimmed_%02d.txt $code]\n"
    }
    append body "quit 0\n.endc\n.end\n"
    return $body
}

# Body of the capacitor deck: Cs and Cf from their own units at this corner's capacitance, as the stage
# builds them, eight units and four
proc caps_body {} {
    set body "* sampling and feedback capacitors of one side\nvcs cs_top 0 dc 0 ac 1\n"
    for {set k 1} {$k <= 8} {incr k} {
        append body "xcs$k cs_top 0 capunit\n"
    }
    append body "vcf cf_top 0 dc 0 ac 1\n"
    for {set k 1} {$k <= 4} {incr k} {
        append body "xcf$k cf_top 0 capunit\n"
    }
    append body {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cs = imag(-i(vcs)) / (2 * pi * 1e6)
let cf = imag(-i(vcf)) / (2 * pi * 1e6)
wrdata model_caps.txt cs cf
quit 0
.endc
.end
}
    return $body
}

# Body of the core deck: the core in the amplification phase with its outputs held at VCMO
proc core_body {cells} {
    set body {}
    append body ".param iref_scale=1 [trim_bits $model::nominal_code]\n"
    append body ".param polarity=1\n"
    append body [inline benches/fixture/supplies.spice $cells]
    append body {
* bias and clocks, p2 asserted
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBB VBCM ISRE bias
vp1 p1_src 0 0
rp1 p1_src P1 50
vp1d p1d_src 0 0
rp1d p1d_src P1D 50
vp2 p2_src 0 {vdd}
rp2 p2_src P2 50
xclk VDD VSS P1 P1D P2 C1 C1B C1D C1DB C2 C2B clkbuf

* core with its common-mode loop closed on CMC
xcore VDD VSS VDDX VSSX SP SN OUTP OUTN CMC CMC VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B core

* Differential summing-node voltage about VCMI through 100 ohm. The transient holds the peak input, then
* falls through the threshold at 66 mV/ns, as the enhancer bench does.
vdiff vd 0 pwl(0 {polarity*0.4} 5n {polarity*0.4} 11.06n 0 20n 0)
bsp sp_src 0 v='0.3 + v(vd)/2'
rsp sp_src SP 100
bsn sn_src 0 v='0.3 - v(vd)/2'
rsn sn_src SN 100

* outputs held at VCMO, each through its own ammeter
vop OUTP vcmo_src 0
von OUTN vcmo_src 0

* The CMFB control node is held at VBCM, its balance with the outputs at VCMO, through 1 Mohm, which outweighs
* the leakage of the CMFB's open switches. An inductor in its place made the negative turn-off run fail at its
* first step.
ecmdc cm_dc 0 vol='v(VBCM)'
rcm CMC cm_dc 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the nominal code's sweeps and transients first. After the trim sources change, every DC point needs
* gmin stepping and takes seconds, so the sweeps keep to the points that the fit reads.
dc vdiff -0.002 0.002 0.002
wrdata small_06.txt i(vop) i(von) i(vvddx) i(vvssx)
dc vdiff 0.25 0.4 0.15
wrdata upper_06.txt i(vop) i(von) i(vvddx) i(vvssx)
dc vdiff -0.4 -0.25 0.15
wrdata lower_06.txt i(vop) i(von) i(vvddx) i(vvssx)
dc vdiff 0.05 0.17 0.01
wrdata rising_06.txt i(vop) i(von) i(vvddx) i(vvssx)
dc vdiff -0.17 -0.05 0.01
wrdata falling_06.txt i(vop) i(von) i(vvddx) i(vvssx)

* turn-off, each polarity
tran 0.02n 20n
wrdata turnoff_pos.txt v(vd) i(vvddx) i(vvssx)
alterparam polarity=-1
reset
tran 0.02n 20n
wrdata turnoff_neg.txt v(vd) i(vvddx) i(vvssx)
}
    foreach code {0 15} {
        append body "\n* code $code\n"
        foreach bit {3 2 1 0} {
            append body [format "alter vt%d dc = %s\n" $bit [expr {(($code >> $bit) & 1) ? $::env(SIGNOFF_VDD) : 0}]]
        }
        append body "dc vdiff -0.002 0.002 0.002\n"
        append body "wrdata [format small_%02d.txt $code] i(vop) i(von) i(vvddx) i(vvssx)\n"
        append body "dc vdiff -0.4 0.4 0.8\n"
        append body "wrdata [format large_%02d.txt $code] i(vop) i(von) i(vvddx) i(vvssx)\n"
    }
    append body "quit 0\n.endc\n.end\n"
    return $body
}

# Read the bias and core decks' results into the model's parameters
proc block_parameters {} {
    set result [dict create]

    # trim mirror
    set currents [dict create]
    foreach code $model::bias_codes {
        set values [wrdata::read_print [format trimmed_%02d.txt $code]]
        if {[dict size $values] != 1} {
            error "model bench: [format trimmed_%02d.txt $code] holds [dict size $values] values"
        }
        dict set currents $code [expr {abs([lindex [dict values $values] 0])}]
    }
    set trim [model::trim_fit $currents]
    puts [format "model bench: trimmed current %.4f uA at code 0, %.4f uA at code 6, %.4f uA at code 15" \
        [expr {[dict get $currents 0] * 1e6}] [expr {[dict get $currents 6] * 1e6}] [expr {[dict get $currents 15] * 1e6}]]

    # amplifier and enhancer at codes 0, 6 and 15
    foreach code {0 6 15} {
        set gm($code) [model::transconductance [model::split_currents [wrdata::read [format small_%02d.txt $code]]]]
        if {$code == $model::nominal_code} {
            set files [lmap part {upper lower rising falling} {format %s_%02d.txt $part $code}]
        } else {
            set files [list [format large_%02d.txt $code]]
        }
        set split($code) [model::merge [lmap file $files {model::split_currents [wrdata::read $file]}]]
        set slewing($code) [model::slewing $split($code)]
        puts [format "model bench: code %d, gm %.4f mS, amplifier %.1f uA and enhancer %.1f uA per output at 0.4 V" \
            $code [expr {$gm($code) * 1e3}] [expr {[dict get $slewing($code) amplifier] * 1e6}] \
            [expr {[dict get $slewing($code) enhancer] * 1e6}]]
    }
    set low [dict get $currents 0]
    set high [dict get $currents 15]
    dict set result gm_exponent [model::exponent $low $gm(0) $high $gm(15)]
    dict set result ota_max_exponent [model::exponent $low [dict get $slewing(0) amplifier] $high [dict get $slewing(15) amplifier]]
    dict set result sre_exponent [model::exponent $low [dict get $slewing(0) enhancer] $high [dict get $slewing(15) enhancer]]

    # enhancer shape and turn-off at code 6
    set threshold [model::threshold $split(6)]
    set knee [model::knee $split(6) $threshold]
    set peak [dict get $slewing(6) enhancer]
    set delays {}
    set lags {}
    foreach polarity {pos neg} sign {1.0 -1.0} {
        set data [wrdata::read turnoff_$polarity.txt]
        set times [wrdata::column $data time]
        set inputs [lmap value [wrdata::column $data v(vd)] {expr {$sign * $value}}]
        set push [lmap value [wrdata::column $data i(vvddx)] {expr {abs($value)}}]
        set pull [lmap value [wrdata::column $data i(vvssx)] {expr {abs($value)}}]
        foreach currents [list $push $pull] {
            set delay [model::turnoff $times $inputs $currents $threshold]
            lappend delays $delay
            lappend lags [model::lag_for $times $inputs $threshold $peak $knee $delay]
        }
    }
    puts [format "model bench: turn-off delays %s ns" [join [lmap delay $delays {format %.3f [expr {$delay * 1e9}]}] {, }]]

    dict set result gm $gm(6)
    dict set result ota_max [dict get $slewing(6) amplifier]
    dict set result sre_threshold $threshold
    dict set result sre_peak $peak
    dict set result sre_peak_input $model::peak_input
    dict set result sre_knee $knee
    dict set result sre_turnoff [tcl::mathfunc::max {*}$delays]
    dict set result sre_lag [expr {[tcl::mathfunc::max {*}$lags]}]
    return [dict merge $result $trim]
}

# Run the model and return its worst full-scale settling time in s
proc model_settling {parameters} {
    file mkdir icarus
    set image [modelrun::compile $parameters icarus]
    modelrun::write_samples icarus/settle_samples.txt $settle::samples
    puts "model bench: running the model in Icarus"
    modelrun::simulate $image [list +samples=icarus/settle_samples.txt +wave=icarus/settle_wave.txt +seed=1]
    set full {}
    set k 0
    foreach sample $settle::samples {
        incr k
        if {abs($sample) >= 0.3} {
            lappend full $k
        }
    }
    return [model::settling [wrdata::read icarus/settle_wave.txt] $full]
}

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model bench: $name is not set"
        }
    }
    set cells [subcircuits $::env(SIGNOFF_NETLIST)]
    foreach cell {core bias tgate clkbuf capunit} {
        if {$cell ni $cells} {
            error "model bench: the sign-off netlist defines no $cell"
        }
    }
    set ::core_flat [flat_core $::env(SIGNOFF_NETLIST)]
    cd $::env(SIGNOFF_DIR)
    puts "model bench: corner $::env(SIGNOFF_CORNER)"

    # bias cell, amplifier and enhancer
    run_deck [write_deck model_bias "model bench, trimmed current" [bias_body $cells]]
    run_deck [write_deck model_core "model bench, amplifier and enhancer" [core_body $cells]]
    set parameters [block_parameters]

    # loop gain of the stage in p2, from the loop bench's own deck
    run_deck [write_deck model_loop "model bench, loop gain" [inline benches/loop.sp $cells 1]]
    lassign [loopgain::figures .] loop problems
    if {[llength $problems] > 0} {
        error "model bench: the loop deck's operating point is off: [join $problems {, }]"
    }
    lassign [loopgain::from_files loop_dm_v.txt loop_dm_i.txt] freqs values vdata
    set open [lmap o [loopgain::complex $vdata vo] b [loopgain::complex $vdata vb] {loopgain::div $o $b}]
    dict set parameters beta [model::beta $freqs $values $open]
    dict set parameters tau [expr {1.0 / (2.0 * acos(-1) * [dict get $loop crossover_mhz] * 1e6)}]
    dict set parameters tau2 [model::second_pole [dict get $parameters tau] [dict get $loop pm_deg]]
    dict set parameters gain [expr {10.0 ** ([dict get $loop gain_db] / 20.0)}]
    dict set parameters temperature $::env(SIGNOFF_TEMP)

    # sampling and feedback capacitors
    run_deck [write_deck model_caps "model bench, capacitors" [caps_body]]
    set parameters [dict merge $parameters [model::capacitors [wrdata::read model_caps.txt]]]
    modelrun::write_parameters model_parameters.txt $parameters

    # model, then transistors, with the settle bench's stimulus
    set model_settle [model_settling $parameters]
    run_deck [write_deck model_settle "model bench, transistor settling" [inline benches/settle.sp $cells 1]]
    set transistor_settle [expr {[dict get [settle::figures [wrdata::read settle.txt]] tsettle_ns] * 1e-9}]

    # figures
    set cload [expr {[dict get $parameters tau] * [dict get $parameters beta] * [dict get $parameters gm]}]
    wrdata::figure error_pct [model::error_pct $model_settle $transistor_settle]
    wrdata::figure settle_ns [expr {$model_settle * 1e9}]
    wrdata::figure transistor_settle_ns [expr {$transistor_settle * 1e9}]
    wrdata::figure gm_ms [expr {[dict get $parameters gm] * 1e3}]
    wrdata::figure cs_pf [expr {[dict get $parameters cs] * 1e12}]
    wrdata::figure cf_pf [expr {[dict get $parameters cf] * 1e12}]
    wrdata::figure gain_db [dict get $loop gain_db]
    wrdata::figure beta [dict get $parameters beta]
    wrdata::figure tau_ns [expr {[dict get $parameters tau] * 1e9}]
    wrdata::figure tau2_ns [expr {[dict get $parameters tau2] * 1e9}]
    wrdata::figure load_pf [expr {$cload * 1e12}]
    wrdata::figure ota_max_ua [expr {[dict get $parameters ota_max] * 1e6}]
    wrdata::figure sre_threshold_mv [expr {[dict get $parameters sre_threshold] * 1e3}]
    wrdata::figure sre_peak_ua [expr {[dict get $parameters sre_peak] * 1e6}]
    wrdata::figure sre_knee_mv [expr {[dict get $parameters sre_knee] * 1e3}]
    wrdata::figure sre_turnoff_ns [expr {[dict get $parameters sre_turnoff] * 1e9}]
    wrdata::figure sre_lag_ns [expr {[dict get $parameters sre_lag] * 1e9}]
    wrdata::figure gm_exponent [dict get $parameters gm_exponent]
    wrdata::figure ota_max_exponent [dict get $parameters ota_max_exponent]
    wrdata::figure sre_exponent [dict get $parameters sre_exponent]
    wrdata::figure ibias_zero_ua [expr {[dict get $parameters ibias_zero] * 1e6}]
    foreach bit {0 1 2 3} {
        wrdata::figure step${bit}_ua [expr {[dict get $parameters step$bit] * 1e6}]
    }
    wrdata::figure trim_top_ratio [dict get $parameters trim_top_ratio]
    wrdata::figure trim_bottom_ratio [dict get $parameters trim_bottom_ratio]
}

# Run only when started as a script, so that the tests can load the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr $message
        exit 1
    }
}
