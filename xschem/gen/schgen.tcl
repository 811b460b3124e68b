# xschem schematic writer for regular leaf cells
# Usage: source this, then call schgen::write path ports devices
# ports: list of {kind name} in subckt order (kind ipin, opin or iopin)
# devices: list of {symbol name params pins note} where pins is a list of pin-net pairs

namespace eval schgen {}

# Collect one device for schgen::write: model, name, parameters, pin-net pairs and the reason for its size
proc schgen::dev {args} {
    lappend ::devices $args
}

# Repeat a unit device, because the kit bins its models by total width, so ratios are made of whole units
proc schgen::units {prefix count model params pins note} {
    for {set index 0} {$index < $count} {incr index} {
        schgen::dev $model ${prefix}_$index $params $pins [expr {$index == 0 ? $note : "as ${prefix}_0"}]
    }
}

set schgen::offsets(nfet) {D {20 -30} G {-20 0} S {20 30} B {20 0}}
set schgen::offsets(pfet) {D {20 30} G {-20 0} S {20 -30} B {20 0}}
set schgen::offsets(cap) {c0 {0 -30} c1 {0 30}}

proc schgen::mos_params {model params} {
    set text ""
    dict with params {}
    append text "L=$L\nW=$W\nnf=$nf\nmult=1\n"
    append text {ad="'int((nf+1)/2) * W/nf * 0.29'"} "\n"
    append text {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} "\n"
    append text {as="'int((nf+2)/2) * W/nf * 0.29'"} "\n"
    append text {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} "\n"
    append text {nrd="'0.29 / W'" nrs="'0.29 / W'"} "\n"
    append text "sa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n"
    return $text
}

proc schgen::write {path ports devices {notes {}}} {
    set out [open $path w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "G {}\nK {}\nV {}\nS {}\nE {}"
    set label 0
    set index 0
    foreach device $devices {
        lassign $device model name params pins note
        set column [expr {$index % 4}]
        set row [expr {$index / 4}]
        set x [expr {$column * 700}]
        set y [expr {$row * 300}]
        incr index
        if {[string match cap_* $model]} {
            set kind cap
            dict with params {}
            set attributes "name=$name model=$model W=$W L=$L MF=1 spiceprefix=X"
        } else {
            set kind [expr {[string match n* $model] ? "nfet" : "pfet"}]
            set attributes "name=$name\n[schgen::mos_params $model $params]"
        }
        puts $out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {$attributes}"
        foreach {pin net} $pins {
            lassign [dict get $schgen::offsets($kind) $pin] dx dy
            incr label
            puts $out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l$label lab=$net}"
        }
        if {$note ne ""} {
            puts $out "T {$note} [expr {$x + 60}] [expr {$y - 70}] 0 0 0.2 0.2 {}"
        }
    }
    set y -200
    set number 0
    foreach port $ports {
        lassign $port kind name
        incr number
        puts $out "C {$kind.sym} -400 $y 0 0 {name=p$number lab=$name}"
        incr y 40
    }
    set y [expr {-300 - 30 * [llength $notes]}]
    foreach note $notes {
        puts $out "T {$note} -400 $y 0 0 0.25 0.25 {}"
        incr y 30
    }
    close $out
}
