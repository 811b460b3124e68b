# clock buffer measurement tests

source tcl/measure_clkbuf.tcl

# Return a phase with 100 ps linear edges centred at the given times, starting at a level of 0 or 1
proc clkbuf_wave {times start edges} {
    set values {}
    foreach t $times {
        set level $start
        foreach centre $edges {
            set share [expr {max(0.0, min(1.0, ($t - ($centre - 0.05e-9)) / 0.1e-9))}]
            set level [expr {$level + ($level < 0.5 ? $share : -$share)}]
            if {$share < 1.0} {
                break
            }
        }
        lappend values [expr {1.8 * $level}]
    }
    return $values
}

# Write a run from each phase's edge times in ns
proc clkbuf_run {path edges} {
    set times {}
    for {set ns 0} {$ns <= 203} {incr ns} {
        lappend times [expr {$ns * 1e-9}]
    }
    dict for {name list} $edges {
        foreach centre $list {
            for {set step -100} {$step <= 100} {incr step} {
                lappend times [expr {($centre + 0.005 * $step) * 1e-9}]
            }
        }
    }
    set times [lsort -real -unique $times]
    set columns [list $times]
    foreach name {c1 c1b c1d c1db c2 c2b} start {1 0 1 0 0 1} {
        lappend columns [clkbuf_wave $times $start [lmap centre [dict get $edges $name] {expr {$centre * 1e-9}}]]
    }
    set rows {}
    foreach t $times a [lindex $columns 1] b [lindex $columns 2] c [lindex $columns 3] d [lindex $columns 4] e [lindex $columns 5] f [lindex $columns 6] {
        lappend rows [list $t $a $b $c $d $e $f 1.8]
    }
    write_table $path {time v(xdut.c1) v(xdut.c1b) v(xdut.c1d) v(xdut.c1db) v(xdut.c2) v(xdut.c2b) v(vdd)} $rows
}

set path [file join $::scratch clkbuf.txt]
set known {
    c1 {97.00 200.30} c1b {97.02 200.29}
    c1d {98.00 200.30} c1db {98.005 200.30}
    c2 {100.00 197.00} c2b {100.03 197.00}
}

# Measure phases with known edges
puts "clkbuf: known edges"
clkbuf_run $path $known
set figures [clkbuf::figures [wrdata::read $path]]
check_near "p1 skew from its falling edge" [dict get $figures skew_c1_ps] 20.0 1e-3
check_near "p1d skew" [dict get $figures skew_c1d_ps] 5.0 1e-3
check_near "p2 skew from its rising edge" [dict get $figures skew_c2_ps] 30.0 1e-3
check_near "largest skew" [dict get $figures skew_max_ps] 30.0 1e-3
check_near "non-overlap from p1d to p2" [dict get $figures nonoverlap_ns] 1.915 1e-4
check_near "bottom plates open 1 ns after the top plates" [dict get $figures p1d_delay_ns] 1.0 1e-4

# Take the larger skew from the other edge
puts "clkbuf: larger skew on the other edge"
dict set known c1b {97.01 200.28}
clkbuf_run $path $known
set figures [clkbuf::figures [wrdata::read $path]]
check_near "p1 skew from its rising edge" [dict get $figures skew_c1_ps] 20.0 1e-3

# Report an overlap and a bottom plate that opens first as negative figures
puts "clkbuf: overlap and swapped openings"
set overlap $known
dict set overlap c2 {96.90 197.00}
dict set overlap c2b {96.93 197.00}
clkbuf_run $path $overlap
set figures [clkbuf::figures [wrdata::read $path]]
check_near "overlapping p2 gives a negative gap" [dict get $figures nonoverlap_ns] [expr {96.86 - 98.045}] 1e-3
set swapped $known
dict set swapped c1d {96.50 200.30}
dict set swapped c1db {96.50 200.30}
clkbuf_run $path $swapped
set figures [clkbuf::figures [wrdata::read $path]]
check_near "bottom plate opening first is negative" [dict get $figures p1d_delay_ns] -0.5 1e-3

# Refuse a stuck complement, a missing phase and a missing run
puts "clkbuf: bad inputs"
set stuck $known
dict set stuck c2b {}
clkbuf_run $path $stuck
check_error "stuck complement fails" {clkbuf::figures [wrdata::read $path]} "*c2 rise has 1 and 0 edges*"
set late $known
dict set late c1b {98.5 200.29}
clkbuf_run $path $late
check_error "complement edge far from its phase fails" {clkbuf::figures [wrdata::read $path]} "*no partner*"
write_table $path {time v(xdut.c1) v(vdd)} {{0 1.8 1.8} {1e-9 1.8 1.8}}
check_error "missing phase fails" {clkbuf::figures [wrdata::read $path]} "*no column*"
check_error "missing run fails" {clkbuf::report [file join $::scratch no_run]} "*no file*"
set code [catch {exec env -u SIGNOFF_DIR tclsh tcl/measure_clkbuf.tcl 2>@1}]
check "script fails without a run folder" {$code != 0}
