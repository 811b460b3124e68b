# mikrosettle core layout

# Lengths are in um and painted on the 5 nm internal grid.
units internal
snap internal
proc u {v} {return [expr {int(round($v * 200))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect v3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect v2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Devices

# Make each device size once with the kit's generator and remember where its channel centre lies in the cell.
# The generator's w is the width of one finger.
array set devices {}
proc device {model w l nf} {
    set key $model/$w/$l/$nf
    if {![info exists ::devices($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model unit w $w l $l nf $nf guard 0 topc 1 botc 0
        select cell unit
        set cell [instance list celldef]
        delete
        load $cell
        box values -100000 -100000 100000 100000
        select area [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos
            pfet_01v8_lvt pmoslvt pfet_01v8_hvt pmoshvt} $model]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load $::top
        set ::devices($key) [list $cell [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $::devices($key)
}

proc place {name model w l nf x y} {
    lassign [device $model $w $l $nf] cell gx gy
    getcell $cell child $gx $gy parent [u $x] [u $y]
    identify $name
}

# Width of a device's diffusion, from the strip pitch of the generator
proc width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Tracks and columns

# Metal2 tracks run along the channels between rows, one for each net, and metal3 columns join them.
proc start {cell} {
    set ::top $cell
    load $cell
    set ::y 0.0
    array unset ::spans
    array unset ::columns
    array unset ::reach
}

# Allocate one track for each net, or for each group of nets that never overlap along the channel
proc channel {nets} {
    set tracks {}
    foreach group $nets {
        set ::y [expr {$::y + 0.5}]
        foreach net $group {
            dict set tracks $net $::y
        }
    }
    set ::y [expr {$::y + 0.5}]
    return $tracks
}

# Allocate the strip tracks below a row, its diffusion bottom and its gate tracks above
proc band {below above width gap} {
    set strips [channel $below]
    set bottom [expr {$::y + 0.7}]
    set ::y [expr {$bottom + $width + $gap + 0.215}]
    return [list $strips $bottom [channel $above]]
}

proc touch {net y x} {
    set key $net,$y
    if {[info exists ::spans($key)]} {
        lassign $::spans($key) x1 x2
        set ::spans($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set ::spans($key) [list $x $x]
    }
}

proc stub {net x from tracks} {
    set y [dict get $tracks $net]
    rect m1 [expr {$x - 0.115}] [expr {min($from, $y) - 0.1}] [expr {$x + 0.115}] [expr {max($from, $y) + 0.1}]
    via1 $x $y
    touch $net $y $x
}

proc columns {x step nets} {
    foreach net $nets {
        set ::columns($net) $x
        set x [expr {$x + $step}]
    }
}

# Stop on two nets that would share metal: tracks that overlap on one line, or columns closer than their pitch
proc check_wiring {} {
    set lines {}
    foreach key [array names ::spans] {
        lassign [split $key ,] net y
        dict lappend lines $y [list $net {*}$::spans($key)]
    }
    dict for {y pieces} $lines {
        set pieces [lsort -real -index 1 $pieces]
        for {set i 1} {$i < [llength $pieces]} {incr i} {
            lassign [lindex $pieces [expr {$i - 1}]] net1 - right
            lassign [lindex $pieces $i] net2 left
            if {$net1 ne $net2 && $left - $right < 0.6} {
                error "$::top: tracks $net1 and $net2 meet at y $y"
            }
        }
    }
    set nets [array names ::reach]
    foreach net1 $nets {
        foreach net2 $nets {
            if {[string compare $net1 $net2] >= 0} {
                continue
            }
            lassign $::reach($net1) a1 b1
            lassign $::reach($net2) a2 b2
            if {abs($::columns($net1) - $::columns($net2)) < 0.79 && $a1 <= $b2 + 0.6 && $a2 <= $b1 + 0.6} {
                error "$::top: columns $net1 and $net2 meet at x $::columns($net1)"
            }
        }
    }
    foreach key [array names ::spans] {
        set net [lindex [split $key ,] 0]
        if {[llength [array names ::spans $net,*]] > 1 && ![info exists ::columns($net)]} {
            error "$::top: net $net has tracks in several channels and no column"
        }
    }
}

proc finish {ports} {
    # draw every track out to its net's column
    foreach key [array names ::spans] {
        lassign [split $key ,] net y
        lassign $::spans($key) x1 x2
        if {[info exists ::columns($net)]} {
            set cx $::columns($net)
            set x1 [expr {min($x1, $cx)}]
            set x2 [expr {max($x2, $cx)}]
            set ::spans($key) [list $x1 $x2]
            via2 $cx $y
            if {[info exists ::reach($net)]} {
                lassign $::reach($net) y1 y2
                set ::reach($net) [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
            } else {
                set ::reach($net) [list $y $y]
            }
        }
        rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
    }

    # draw the columns, ports up to the top edge
    set top [expr {$::y + 1.0}]
    foreach net [array names ::reach] {
        if {$net in $ports} {
            lset ::reach($net) 1 $top
        }
    }
    check_wiring
    foreach net [array names ::reach] {
        lassign $::reach($net) y1 y2
        set x $::columns($net)
        rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }

    # label the ports on their columns, or at the end of their track where they have none
    set number 0
    set ::pins($::top) {}
    foreach net $ports {
        if {[info exists ::columns($net)]} {
            set x $::columns($net)
            box values [u [expr {$x - 0.2}]] [u [expr {$top - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$top + 0.2}]]
            label $net n m3
            dict set ::pins($::top) $net $x
        } else {
            set key [lindex [array names ::spans $net,*] 0]
            set y [lindex [split $key ,] 1]
            set x [lindex $::spans($key) 1]
            box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
            label $net n m2
        }
        port make [incr number]
        port class bidirectional
        port use [expr {$net in {VDD VDDX} ? "power" : ($net in {VSS VSSX} ? "ground" : "signal")}]
    }
    set ::edges($::top) $top

    # name the inner nets where their first track ends
    foreach key [lsort [array names ::spans]] {
        lassign [split $key ,] net y
        if {$net ni $ports && ![info exists named($net)]} {
            set named($net) 1
            set x [lindex $::spans($key) 0]
            box values [u [expr {$x - 0.16}]] [u [expr {$y - 0.16}]] [u [expr {$x + 0.16}]] [u [expr {$y + 0.16}]]
            label $net n m2
        }
    }
}

# Rows and taps

# Draw one device centred on x with its diffusion bottom at bottom. A device is {a gate b model w l nf}: its
# strips alternate between nets a and b from the left, and are wired down to the tracks below, and its gates
# are joined by a metal1 bar and wired up to the tracks above.
proc unit {dev x bottom below above} {
    lassign $dev a gate b model w l nf
    place d[incr ::unit] $model $w $l $nf $x [expr {$bottom + $w / 2.0}]
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $nf / 2.0 * $pitch}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $b : $a}]
        stub $net [expr {$first + $i * $pitch}] $bottom $below
        lappend ::strips [list $net [expr {$first + $i * $pitch}]]
    }

    # Join the strips of a dummy on its track, because their vias sit closer than metal1 spacing.
    if {$a eq $b} {
        set y [dict get $below $a]
        rect m1 $first [expr {$y - 0.16}] [expr {$first + $nf * $pitch}] [expr {$y + 0.16}]
    }

    set pad [expr {$bottom + $w + ([string match n* $model] ? 0.275 : 0.32)}]
    if {$nf > 1} {
        set half [expr {($nf - 1) / 2.0 * $pitch}]
        rect m1 [expr {$x - $half - 0.155}] [expr {$pad - 0.115}] [expr {$x + $half + 0.155}] [expr {$pad + 0.115}]
    }
    stub $gate $x $pad $above
}

# Place a row of devices at a fixed pitch. A device given as {a gate b} takes the row's model and size.
proc row {x pitch model w l devs band} {
    lassign $band below bottom above
    foreach dev $devs {
        if {[llength $dev] == 3} {
            lappend dev $model $w $l 1
        } elseif {[llength $dev] == 6} {
            lappend dev 1
        }
        unit $dev $x $bottom $below $above
        set x [expr {$x + $pitch}]
    }
}

# Place a line of devices centred on x with gap um of diffusion between neighbours; a number adds space
proc line {centre gap devs band} {
    set total [expr {-$gap}]
    foreach dev $devs {
        if {[llength $dev] == 1} {
            set total [expr {$total + $dev}]
        } else {
            lassign $dev - - - - - l nf
            set total [expr {$total + [width $l $nf] + $gap}]
        }
    }
    lineat [expr {$centre - $total / 2.0}] $gap $devs $band
    return [expr {$total / 2.0}]
}

# Place a line of devices from its left edge at x, and keep the diffusion edges of each in ::placed and
# the strips of the line in ::strips
proc lineat {x gap devs band} {
    lassign $band below bottom above
    set ::placed {}
    set ::strips {}
    foreach dev $devs {
        if {[llength $dev] == 1} {
            set x [expr {$x + $dev}]
            continue
        }
        lassign $dev - - - - - l nf
        set size [width $l $nf]
        unit $dev [expr {$x + $size / 2.0}] $bottom $below $above
        lappend ::placed [list $x [expr {$x + $size}]]
        set x [expr {$x + $size + $gap}]
    }
    return [expr {$x - $gap}]
}

# Give the right half of a symmetric row: the left half mirrored, each net swapped for its partner
proc mirror {devs} {
    set right {}
    foreach dev [lreverse $devs] {
        if {[llength $dev] == 1} {
            lappend right $dev
            continue
        }
        lassign $dev a gate b model w l nf
        if {$nf % 2} {
            lassign [list $b $a] a b
        }
        lappend right [list [partner $a] [partner $gate] [partner $b] $model $w $l $nf]
    }
    return [concat $devs $right]
}

proc partner {net} {
    return [expr {[dict exists $::partners $net] ? [dict get $::partners $net] : $net}]
}

# Draw tap diffusion with its contact and local interconnect along a line, p for the substrate, n for a well
proc tapline {type x1 y1 x2 y2} {
    set half 0.085
    if {$y1 == $y2} {
        rect ${type}sd $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
        rect li $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
        rect ${type}sc [expr {$x1 + 0.5}] [expr {$y1 - $half}] [expr {$x2 - 0.5}] [expr {$y1 + $half}]
    } else {
        rect ${type}sd [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
        rect li [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
        rect ${type}sc [expr {$x1 - $half}] [expr {$y1 + 0.5}] [expr {$x1 + $half}] [expr {$y2 - 0.5}]
    }
}

proc ring {type x1 y1 x2 y2} {
    set half 0.085
    tapline $type [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y1
    tapline $type [expr {$x1 - $half}] $y2 [expr {$x2 + $half}] $y2
    tapline $type $x1 $y1 $x1 $y2
    tapline $type $x2 $y1 $x2 $y2
}

# Join a tap line to the track of its net where the track crosses it. A strapped line has its own contacts.
proc tap {net x tracks {strapped 0}} {
    set y [dict get $tracks $net]
    if {!$strapped} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    via1 $x $y
    touch $net $y $x
}

# Draw a row's tap line just below its diffusion, across the ring
proc rowtap {type half band} {
    set y [expr {[lindex $band 1] - 0.45}]
    tapline $type -$half $y $half $y
}

# Strap an upright tap line in metal1, contacted along its length
proc strap {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    for {set y [expr {$y1 + 0.2}]} {$y + 0.37 <= $y2} {set y [expr {$y + 0.36}]} {
        rect mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}

# Draw a tap ring with its upright sides strapped in metal1
proc strapring {type x1 y1 x2 y2} {
    ring $type $x1 $y1 $x2 $y2
    foreach x [list $x1 $x2] {
        strap $x $y1 $y2
    }
}

# Contact a ring's tap line to the strips of net where their stubs cross it at height y, between x1 and x2
proc tie {net y x1 x2} {
    foreach strip $::strips {
        lassign $strip name x
        if {$name eq $net && $x > $x1 && $x < $x2} {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# Capacitors and resistors

# Make a kit cell once with its generator and remember the centre of its layer in the cell
proc kitcell {generator layer parameters} {
    set key $generator/$parameters
    if {![info exists ::devices($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$generator unit {*}$parameters
        select cell unit
        set cell [instance list celldef]
        delete
        load $cell
        box values -100000 -100000 100000 100000
        select area $layer
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load $::top
        set ::devices($key) [list $cell [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $::devices($key)
}

# Place a MIM capacitor with its capacitor layer centred on x y, mirrored when flip is h; it is square unless a
# length (along y) is given
proc capacitor {name side x y flip {length {}}} {
    if {$length eq ""} {
        set length $side
    }
    lassign [kitcell sky130_fd_pr__cap_mim_m3_1 mimcap [list w $side l $length]] cell gx gy
    getcell $cell {*}$flip child $gx $gy parent [u $x] [u $y]
    identify $name
}

# Place an upright res_high_po of width 0.35 in its own guard ring, its body centred on x y. Its ends are
# contacted 17.5 um above and below the centre.
proc resistor {name l x y} {
    lassign [kitcell sky130_fd_pr__res_high_po_0p35 xhrpoly [list l $l guard 1]] cell gx gy
    getcell $cell child $gx $gy parent [u $x] [u $y]
    identify $name
}
# Enhancer

proc sre {} {
    start sre
    set ::unit 0
    # The outputs slew by volts in a nanosecond, so their columns lie outermost beside a supply and their
    # tracks between supply tracks, away from the high-impedance gate nodes. VDDX and VSSX sit next to the
    # rows behind a shield track, and their columns run alone between the gate columns and the port columns,
    # because the settle bench takes the enhancer's current from them and any wiring capacitance to a moving
    # net would add to it.
    columns -22.0 -0.8 {TP EN TSP VR ISRE INP VSS OUTP}
    columns 22.0 0.8 {TN ENB TSN}
    columns 25.2 0.8 {INN VDD OUTN}
    columns -19.5 0 {VSSX}
    columns 19.5 0 {VDDX}

    # The clamp drivers must follow the enable within a nanosecond, so their columns run over the rows, away
    # from the enable columns, whose edges would otherwise kick them the wrong way.
    columns -16.0 0 {HN}
    columns 16.0 0 {HP}

    # Run the push and pull gates and the rectifier nodes up over the rows, so their tracks stay short.
    columns -10.0 -1.5 {PPP XP NNP DWP}
    columns 10.0 1.5 {PPN XN NNN DWN}
    set d {VSS VSS VSS}

    # rectifiers and push-mirror sinks, each diode between its copies
    set base $::y
    set band [band {VSS DWP DWN XP XN PPP PPN} {DWP DWN XP XN VSS} 4 0.275]
    tap VSS -14.5 [lindex $band 0]
    tapline p -14.5 [expr {[lindex $band 1] - 0.45}] 14.5 [expr {[lindex $band 1] - 0.45}]
    row -13.3 1.4 nfet_01v8_lvt 4 0.35 [list \
        $d {DWP DWP VSS} {XP DWP VSS} $d {PPP XP VSS} {PPP XP VSS} {XP XP VSS} {PPP XP VSS} {PPP XP VSS} $d \
        $d {VSS XN PPN} {VSS XN PPN} {VSS XN XN} {VSS XN PPN} {VSS XN PPN} $d {VSS DWN XN} {VSS DWN DWN} $d] $band

    # pull devices and the pull dead-zone mirror, with dummies where its third copies stood
    set band [band {OUTN OUTP VSS VR NNP NNN VSSX} {VSS VR NNP NNN} 4 0.275]
    tapline p -14.5 [expr {[lindex $band 1] - 0.45}] 14.5 [expr {[lindex $band 1] - 0.45}]
    row -13.65 1.3 nfet_01v8_lvt 4 0.25 [list \
        $d {OUTN NNP VSSX} {VSSX NNP OUTN} {OUTN NNP VSSX} {NNP NNP VSS} $d \
        $d {NNP VR VSS} {NNN VR VSS} {VR VR VSS} $d $d {VSS VR VR} {VSS VR NNP} {VSS VR NNN} $d \
        $d {VSS NNN NNN} {VSSX NNN OUTP} {OUTP NNN VSSX} {VSSX NNN OUTP} $d] $band

    # rectifier holds, pull clamps and clamp drivers
    set band [band {VSS XP XN NNP NNN {SDHN SDHP} HN HP} {HN VDD ENB EN} 2 0.275]
    tapline p -14.5 [expr {[lindex $band 1] - 0.45}] 14.5 [expr {[lindex $band 1] - 0.45}]
    row -7.0 2.0 nfet_01v8 0.42 0.15 {
        {XP ENB VSS} {NNP HN VSS nfet_01v8 2 0.15} {VSS EN SDHN} {SDHN VDD HN nfet_01v8 0.42 1}
        {HP VDD SDHP nfet_01v8 0.42 1} {SDHP ENB VSS} {VSS HN NNN nfet_01v8 2 0.15} {VSS ENB XN}} $band
    ring p -14.5 $base 14.5 $::y

    # bias mirror, interdigitated in two rows, each side's dead-zone copies in its own half
    # A dash holds a dummy where a fifth dead-zone copy stood, so the rows keep their pitch.
    set ::y [expr {$::y + 1.5}]
    set well $::y
    set d {VDD VDD VDD}
    foreach order {
        {PPP TSP TSN PPP ISRE TSP TSN - PPN TSN TSP VR ISRE PPN TSN TSP}
        {PPP TSN TSP VR ISRE PPP TSN TSP PPN TSP TSN PPN ISRE TSP TSN -}
    } first {1 0} {
        set band [band {VDD ISRE VR TSP TSN PPP PPN} {VDD ISRE} 2 0.32]
        if {$first} {
            tap VDD 20.5 [lindex $band 0]
        }
        tapline n -20.5 [expr {[lindex $band 1] - 0.45}] 20.5 [expr {[lindex $band 1] - 0.45}]
        set devs [list $d]
        foreach net [lrange $order 0 7] {
            lappend devs [expr {$net eq "-" ? $d : [list $net ISRE VDD]}]
        }
        foreach net [lrange $order 8 15] {
            lappend devs [expr {$net eq "-" ? $d : [list VDD ISRE $net]}]
        }
        lappend devs $d
        row -18.7 2.2 pfet_01v8_lvt 2 1 $devs $band
    }

    # push mirror: push fingers in pairs that share their VDDX side, pull-path copies and the diode,
    # symmetric about the middle push device
    set band [band {PPP PPN NNP NNN VSS OUTN OUTP VDD VDDX} {VDD PPP PPN} 2 0.32]
    tapline n -20.5 [expr {[lindex $band 1] - 0.45}] 20.5 [expr {[lindex $band 1] - 0.45}]
    set u {OUTP PPP VDDX}
    set v {VDDX PPP OUTP}
    set k {NNP PPP VDD}
    set p {PPP PPP VDD}
    set devs [list $d $u $v $k $u $v $k $p $u $v $p $k $u $v $k $u $v $d]
    set u {OUTN PPN VDDX}
    set v {VDDX PPN OUTN}
    set k {VDD PPN NNN}
    set p {VDD PPN PPN}
    lappend devs $d $u $v $k $u $v $k $p $u $v $p $k $u $v $k $u $v $d
    row -19.25 1.1 pfet_01v8_hvt 2 0.15 $devs $band

    # push clamps, tail switches and clamp drivers
    set band [band {VDD PPP PPN TP TN TSP TSN {SUHN SUHP} HN HP} {HP VSS ENB EN} 2 0.32]
    tapline n -20.5 [expr {[lindex $band 1] - 0.45}] 20.5 [expr {[lindex $band 1] - 0.45}]
    row -7.0 2.0 pfet_01v8 0.42 0.15 {
        {PPP HP VDD pfet_01v8 2 0.15} {TP ENB TSP pfet_01v8 1 0.15} {VDD EN SUHN} {SUHN VSS HN pfet_01v8 0.42 1}
        {HP VSS SUHP pfet_01v8 0.42 1} {SUHP ENB VDD} {TSN ENB TN pfet_01v8 1 0.15} {VDD HP PPN pfet_01v8 2 0.15}} $band
    ring n -20.5 $well 20.5 $::y
    rect nwell -20.9 [expr {$well - 0.4}] 20.9 [expr {$::y + 0.4}]

    # threshold pairs, common-centroid in wells of their own
    set ::y [expr {$::y + 2.0}]
    set base $::y
    set ::y [expr {$::y + 0.9}]
    set band [band {VSS TP TN DWP DWN XP XN} {TP TN INP INN} 4 0.32]
    tap VSS -11.5 [lindex $band 0]
    tap TP -10.0 [lindex $band 0]
    tap TN 10.0 [lindex $band 0]
    set bottom [lindex $band 1]
    row -9.0 1.5 pfet_01v8_lvt 4 0.5 {{TP TP TP} {DWP INP TP} {XP INN TP} {TP INP DWP} {TP TP TP}} $band
    row 3.0 1.5 pfet_01v8_lvt 4 0.5 {{TN TN TN} {DWN INN TN} {XN INP TN} {TN INN DWN} {TN TN TN}} $band
    foreach x {-10.0 2.0} {
        ring n $x [expr {$base + 0.9}] [expr {$x + 8.0}] [expr {$bottom + 4.9}]
        rect nwell [expr {$x - 0.4}] [expr {$base + 0.5}] [expr {$x + 8.4}] [expr {$bottom + 5.3}]
    }
    ring p -11.5 $base 11.5 $::y

    finish {VDD VSS VDDX VSSX INP INN OUTP OUTN EN ENB ISRE}
}

# Amplifier

proc ota {} {
    start ota
    set ::unit 0
    set ::partners {}
    foreach {p n} {FP FN OUTP OUTN GP GN QP QN BCP BCN KP KN MRP MRN YP YN XSP XSN LP LN DP DN INP INN
            KSP KSN KAP KAN VGRP VGRN LTP LTN LAP LAN LBP LBN LXP LXN} {
        dict set ::partners $p $n
        dict set ::partners $n $p
    }

    # Supplies and bias take columns at the sides. Every other net runs on a column over the rows next to
    # its devices, the P side to the left of the centre line and the N side mirrored to the right.
    columns -78.0 -0.8 {VSS VBN VBB}
    columns 78.0 0.8 {VDD VBP VBPC TC}
    foreach {net x} {INP -3.0 OUTP -11.5 FP -13.5 KP -16.0 DP -16.5 MRP -19.0 QP -21.5 KAP -22.7 BCP -24.0
            LP -26.0 YP -27.0 VGRP -27.5 XSP -28.0 GP -31.0 LBP -33.0 LAP -34.0 LXP -35.0} {
        set ::columns($net) $x
        set ::columns([partner $net]) [expr {-$x}]
    }
    set ::columns(TAIL) 0.0
    set ::columns(CMC) 29.5

    # The reference sits left of the P side's booster capacitor, on columns of its own.
    columns -74.9 0.8 {VRT VRQ}
    set ::columns(VREF) -70.0

    # tail, loads and booster sources: units of one length and finger count in interdigitated rows,
    # common-centroid in both axes
    set half 76.5
    set base $::y
    set d {VDD VDD VDD pfet_01v8_lvt 10 2 1}
    foreach name {t p n yp yn sp sn} net {TC LP LN YP YN XSP XSN} {
        set $name [list VDD VBP $net pfet_01v8_lvt 10 2 6]
    }
    # The tail's units are four fifths as wide, so the CMFB part carries a third of the tail.
    set t [list VDD VBP TC pfet_01v8_lvt 8 2 6]
    set a [list $d $t $p $t $yp $t $t $yn $t $n $t $d]
    set b [list $d $t $n $t $yn $t $t $yp $t $p $t $d]
    set e [list $d $t $t $t $t $sp $sn $t $t $t $t $d]
    foreach devs [list $a $b $e $b $a] first {1 0 0 0 0} {
        set drains {}
        foreach dev $devs {
            set net [lindex $dev 2]
            if {$net ne "VDD" && $net ni $drains} {
                lappend drains $net
            }
        }
        set band [band [list VDD {*}$drains] {VBP VDD} 10 0.32]
        if {$first} {
            tap VDD $half [lindex $band 0]
        }
        rowtap n $half $band
        line 0 0.5 $devs $band
    }

    # PMOS cascodes, booster cascodes and clamp mirrors, and the reference's source at the far left
    # The clamp's slow node MRP faces supply strips or strips of its own net.
    set left {
        {OUTP MRP VDD pfet_01v8 10 0.5 1} {VDD MRP MRP pfet_01v8 10 0.5 1} 1.0
        {XSP VBPC QP pfet_01v8_lvt 20 1 1} {YP VBPC GP pfet_01v8_lvt 10 0.5 2} {LP VBPC OUTP pfet_01v8_lvt 10 1 8}
    }
    set band [band {VDD {MRP MRN} {XSP XSN VRT} {OUTP OUTN} {YP YN} {QP QN} {GP GN} {LP LN}} \
        {VBP VBPC {MRP MRN}} 20 0.32]
    rowtap n $half $band
    line 0 0.5 [mirror $left] $band
    lineat -75.79 0 {{VRT VBP VDD pfet_01v8_lvt 15 2 1}} $band
    ring n -$half $base $half $::y
    rect nwell [expr {-$half - 0.4}] [expr {$base - 0.4}] [expr {$half + 0.4}] [expr {$::y + 0.4}]

    # ceiling sources and clamp comparators in wells of their own, the output capacitor between them
    # The comparator's pair is common-centroid, its inputs nearest the folding node's column.
    set ::y [expr {$::y + 2.5}]
    set band [band {VSS VDD {VRT KSP KSN} {KAP KAN} {KP KN} {VGRP VGRN} {LBP LBN} {LAP LAN} {LXP LXN}} \
        {{FP FN} {LAP LAN} {LBP LBN} VBP VREF} 10 0.32]
    lassign $band welltracks bottom
    set left {
        {LXP LAP VDD pfet_01v8 0.5 0.5 1} {LAP LAP VDD pfet_01v8 0.5 0.5 1} {LAP LBP VDD pfet_01v8 2 2 1}
        {LBP LBP VDD pfet_01v8 2 2 1} {VDD VBP VGRP pfet_01v8_lvt 10 2 2} 1.1
        {VDD VBP KSP pfet_01v8_lvt 10 2 3} {KP VREF KSP pfet_01v8 5 0.35 1} {KSP FP KAP pfet_01v8 5 0.35 1}
        {KAP FP KSP pfet_01v8 5 0.35 1} {KSP VREF KP pfet_01v8 5 0.35 1} 9.9
    }
    line 0 0.5 [mirror $left] $band

    # Ring each group and tie the rings to VDD where the source strips' stubs cross them.
    set outer [expr {[lindex $::placed 0 0] - 0.55}]
    set middle [expr {([lindex $::placed 4 1] + [lindex $::placed 5 0]) / 2.0}]
    set inner [expr {[lindex $::placed 9 1] + 0.55}]
    set y1 [expr {$bottom - 0.45}]
    set y2 [expr {$bottom + 10.8}]
    foreach side {1 -1} {
        lassign [lsort -real [list [expr {$side * $outer}] [expr {$side * $inner}]]] x1 x2
        strapring n $x1 $y1 [expr {$side * $middle}] $y2
        strapring n [expr {$side * $middle}] $y1 $x2 $y2
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        tie VDD $y1 $x1 $x2
    }

    set middle [expr {$bottom + 5.0}]
    set vss [dict get $welltracks VSS]
    set side 11.47
    capacitor XCO $side 0.0 $middle {}

    # Bring the top plate out on metal4 to the OUTP column, and the bottom plate on metal3 to the OUTN column.
    rect m4 $::columns(OUTP) [expr {$middle - 0.25}] [expr {1.07 - $side / 2.0}] [expr {$middle + 0.25}]
    via3 $::columns(OUTP) $middle
    rect m3 [expr {$side / 2.0 + 1.43}] [expr {$middle - 0.3}] $::columns(OUTN) [expr {$middle + 0.3}]

    # booster capacitors outside the wells, bottom plates down to the VSS track through their margins
    foreach x {-54.0 54.0} net {GP GN} flip {h {}} {
        capacitor [expr {$x < 0 ? "XCCP" : "XCCN"}] 27 $x $middle $flip
        set inner [expr {$x < 0 ? 1.0 : -1.0}]
        set column $::columns($net)
        rect m4 [expr {min($column, $x + $inner * 11.0)}] [expr {$middle - 0.25}] \
            [expr {max($column, $x + $inner * 11.0)}] [expr {$middle + 0.25}]
        via3 $column $middle
        set margin [expr {$x - $inner * 14.1}]
        via2 $margin $vss
        touch VSS $vss $margin
    }

    # NMOS cascodes, booster amplifiers and clamps, then the clamp comparators' mirrors and the ceilings
    # The ceiling's devices on the folding node and the cascode gate lie nearest the booster, and its pair
    # is common-centroid.
    set ::y [expr {$::y + 1.5}]
    set base $::y
    set nhalf 51.0
    set left {
        {VSS LXP LXP nfet_01v8 0.5 0.5 1} {VSS VBN LTP nfet_01v8_lvt 8 1 1}
        {LAP GP LTP nfet_01v8 5 1 1} {LTP VGRP LBP nfet_01v8 5 1 1} {LBP VGRP LTP nfet_01v8 5 1 1}
        {LTP GP LAP nfet_01v8 5 1 1} {VSS LXP GP nfet_01v8 2 0.5 1} {VSS VBN FP nfet_01v8_lvt 7.3 4 1}
        {VGRP VGRP FP nfet_01v8 3.3 0.3 1} 0.6
        {VSS KAP KAP nfet_01v8 2 1 1} {VSS KAP KP nfet_01v8 2 1 1} {VSS KP KP nfet_01v8 0.5 0.15 1} 0.6
        {VSS KP MRP nfet_01v8 10 0.15 1} {VSS KP FP nfet_01v8 10 0.15 1} 1.0
        {FP QP QP nfet_01v8_lvt 6 1 2} {BCP QP GP nfet_01v8_lvt 10 2 2} 1.0
        {FP GP OUTP nfet_01v8 5 0.3 12}
    }
    set band [band {VDD VSS {LXP LXN VRQ} {LBP LBN VRB} {LAP LAN VREF} {LTP LTN} {VGRP VGRN} {KAP KAN} {KP KN}
        {MRP MRN} {QP QN} {BCP BCN} {FP FN} {GP GN} {OUTP OUTN}} \
        {{KP KN VRT} {QP QN VRQ} {GP GN} {KAP KAN} {VGRP VGRN} {LXP LXN} VBN} 10 0.275]
    lassign $band below bottom above
    tap VSS -$nhalf $below
    rowtap p $nhalf $band
    line 0 0.5 [mirror $left] $band

    # Close each group of the row in taps: a line above the gates and one between groups.
    set y1 [expr {$bottom - 0.45}]
    set y2 [expr {$bottom + 10.8}]
    tapline p -$nhalf $y2 $nhalf $y2
    foreach i {8 11} {
        set x [expr {([lindex $::placed $i 1] + [lindex $::placed $i+1 0]) / 2.0}]
        foreach x [list $x [expr {-$x}]] {
            tapline p $x $y1 $x $y2
            strap $x $y1 $y2
        }
    }

    # reference: diode, sinks and follower in a ring of their own
    set right [lineat -72.35 0.5 {
        {VRQ VRQ VRB nfet_01v8_lvt 1.4 2 1} {VRB VBN VSS nfet_01v8_lvt 7 4 1}
        {VSS VBN VREF nfet_01v8_lvt 2.5 4 1} {VREF VRT VDD nfet_01v8_lvt 1.5 1 1}
    } $band]
    strapring p -72.9 $base [expr {$right + 0.55}] $y2
    tap VSS -72.9 $below 1

    # The resistor stands beside the reference's ring, its lower end on the VRT track of the wells' channel
    # and its upper end on the VRQ gate track.
    set x -76.5
    set low [dict get $welltracks VRT]
    resistor XRV 33 $x [expr {$low + 17.5}]
    via1 $x $low
    touch VRT $low $x
    stub VRQ $x [expr {$low + 35.0}] $above
    foreach side {-0.74 0.74} {
        strap [expr {$x + $side}] [expr {$low - 1.6}] [expr {$low + 36.6}]
    }
    tap VSS [expr {$x + 0.74}] $welltracks 1

    # folding sinks and booster current caps, common-centroid, the caps nearest their amplifiers
    set d {VSS VSS VSS nfet_01v8_lvt 10 4 1}
    # The VSS track runs between the two sides' tracks, which keeps FP and FN apart.
    foreach pattern {{CP CN CP P N CN CP CN} {CP P CN N N CN P CP} {N P N P P N P N} {P N P N N P N P}} {
        set devs [list $d]
        foreach name $pattern {
            lappend devs [list VSS VBN [dict get {P FP N FN CP BCP CN BCN} $name] nfet_01v8_lvt 10 4 2]
        }
        lappend devs $d
        set below {}
        foreach net {BCP FP VSS FN BCN} {
            if {$net eq "VSS" || [lsearch -index 2 $devs $net] >= 0} {
                lappend below $net
            }
        }
        set band [band $below {VBN VSS} 10 0.275]
        rowtap p $nhalf $band
        line 0 0.5 $devs $band
    }

    # bleeds, interdigitated in two rows
    set d {VSS VSS VSS nfet_01v8 6 4 1}
    foreach first {DP DN} {
        set devs [list $d]
        set net $first
        for {set i 0} {$i < 13} {incr i} {
            lappend devs [list VSS VBB $net nfet_01v8 6 4 1]
            set net [partner $net]
        }
        lappend devs $d
        set band [band {VSS DP DN} {VBB VSS} 6 0.275]
        rowtap p $nhalf $band
        line 0 0.5 $devs $band
    }
    ring p -$nhalf $base $nhalf $::y

    # pair cascodes, interdigitated
    set ::y [expr {$::y + 2.5}]
    set base $::y
    set bhalf 34.5
    set d {VDD VDD VDD pfet_01v8_lvt 15 0.35 1}
    set p {DP VSS FP pfet_01v8_lvt 15 0.35 1}
    set n {DN VSS FN pfet_01v8_lvt 15 0.35 1}
    set band [band {DP FP VDD FN DN} {VSS VDD} 15 0.32]
    tap VDD $bhalf [lindex $band 0]
    rowtap n $bhalf $band
    line 0 0.5 [list $d $n $p $p $n $n $p $p $n $d] $band

    # tail cascode with the common-mode part of the tail on both sides
    set d {VDD VDD VDD pfet_01v8_lvt 15 0.5 1}
    set c {VDD CMC TC pfet_01v8_lvt 15 0.5 2}
    set m {VDD CMC TC pfet_01v8_lvt 15 0.5 2}
    set band [band {VDD TC TAIL} {VBPC CMC VDD} 20 0.32]
    rowtap n $bhalf $band
    line 0 0.5 [list $d $c $c $c {TC VBPC TAIL pfet_01v8_lvt 20 1 38} $m $m $m $d] $band

    # input pair, common-centroid in two rows with dummies
    set d {VDD VDD VDD pfet_01v8_lvt 20 0.35 1}
    set n {TAIL INP DN pfet_01v8_lvt 20 0.35 6}
    set p {TAIL INN DP pfet_01v8_lvt 20 0.35 6}
    foreach devs [list [list $d $n $p $p $n $d] [list $d $p $n $n $p $d]] {
        set band [band {VDD TAIL DN DP} {INP INN VDD} 20 0.32]
        rowtap n $bhalf $band
        line 0 0.5 $devs $band
    }
    ring n -$bhalf $base $bhalf $::y
    rect nwell [expr {-$bhalf - 0.4}] [expr {$base - 0.4}] [expr {$bhalf + 0.4}] [expr {$::y + 0.4}]

    finish {VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBN VBB}
}
# Common-mode feedback

# Bring a top plate down on metal4 past its bottom plate, then on metal3 to its track
proc plate {net x from tracks} {
    set y [dict get $tracks $net]
    rect m4 [expr {$x - 0.25}] [expr {$::plates - 1.8}] [expr {$x + 0.25}] $from
    via3 $x [expr {$::plates - 1.6}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$::plates - 1.6}]
    via2 $x $y
    touch $net $y $x
}

# Bring a bottom plate down on metal3 to its track
proc bottom {net x tracks} {
    set y [dict get $tracks $net]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $::plates
    via2 $x $y
    touch $net $y $x
}

proc cmfb {} {
    start cmfb
    set ::unit 0
    columns -21.4 -0.8 {VSS C1 C2 VCMO OUTP RPT RPB}
    columns 21.4 0.8 {VDD C1B C2B VBCM OUTN RNT RNB}
    set ::columns(CMC) 0.0

    # switches, each transmission gate a column of one nfet over one pfet, the CMC and VBCM side twice as
    # wide, and the p2 switches' dummies on CMC between them, driven by the opposite clock
    foreach tap {p n} model {nfet_01v8_lvt pfet_01v8_lvt} l {0.15 0.35} rail {VSS VDD} on {C1 C1B} off {C2 C2B} \
            dummy {C2B C2} {
        set base $::y
        set band [band [list $rail VCMO VBCM {RPT RNT} {RPB RNB} {OUTP OUTN} CMC] [list $on $off $dummy] 0.84 \
            [expr {$tap eq "p" ? 0.275 : 0.32}]]
        tap $rail [expr {$tap eq "p" ? -8.0 : 8.0}] [lindex $band 0]
        set cmc [dict get [lindex $band 0] CMC]
        set wide [list $model 0.84 $l]
        set d [list CMC $dummy CMC $model 0.65 $l]
        row -6.75 1.5 $model 0.42 $l [list \
            [list VCMO $on RPT] [list RPT $off OUTP] [list VBCM $on RPB {*}$wide] [list RPB $off CMC {*}$wide] \
            $d $d [list CMC $off RNB {*}$wide] [list RNB $on VBCM {*}$wide] [list OUTN $off RNT] \
            [list RNT $on VCMO]] $band
        ring $tap -8.0 $base 8.0 $::y
        if {$tap eq "n"} {
            rect nwell -8.4 [expr {$base - 0.4}] 8.4 [expr {$::y + 0.4}]
        }
        set ::y [expr {$::y + 1.0}]
    }

    # capacitors, sense pair back to back on CMC in the middle, refresh outside
    # The sense and refresh capacitors have equal areas, each drawn taller than wide so that the row keeps its
    # width.
    set tracks [channel {{RPT RNT} {RPB RNB} {OUTP OUTN}}]
    set ::plates [expr {$::y + 2.0}]
    set sense 10.68
    set refresh 15.17
    foreach name {CRP CSP CSN CRN} side {5.97 8.51 8.51 5.97} length [list $refresh $sense $sense $refresh] \
            x {-16.515 -5.915 5.915 16.515} flip {{} {} h h} top {RPT OUTP OUTN RNT} low {RPB CMC CMC RNB} {
        set half [expr {$side / 2.0}]
        set y [expr {$::plates + 0.2 + $length / 2.0}]
        capacitor $name $side $x $y $flip $length
        set outer [expr {$flip eq "h" ? 1.0 : -1.0}]
        plate $top [expr {$x + $outer * ($half - 1.0)}] [expr {$y - $length / 2.0 + 1.0}] $tracks
        if {$low ne "CMC"} {
            bottom $low [expr {$x - $outer * ($half - 1.0)}] $tracks
        }
    }
    rect m3 -0.2 $cmc 0.2 $::plates

    # Bridge the two sense capacitors' bottom-plate straps, which face each other closer than metal4 spacing.
    rect m4 -0.3 [expr {$::plates + 0.06}] 0.3 [expr {$::plates + $sense + 0.34}]
    set ::y [expr {$::plates + $refresh + 0.99}]

    finish {VDD VSS OUTP OUTN CMC VCMO VBCM C1 C1B C2 C2B}
}

# Core

# Run a child's port column on metal3 from its edge to the net's track in the channel
proc pin {net x edge tracks} {
    set y [dict get $tracks $net]
    rect m3 [expr {$x - 0.2}] [expr {min($edge, $y) - 0.2}] [expr {$x + 0.2}] [expr {max($edge, $y) + 0.2}]
    via2 $x $y
    touch $net $y $x
    lappend ::risers [list $net $x [expr {min($edge, $y)}] [expr {max($edge, $y)}]]
}

# Give the core's name for a child's port
proc rename_port {names port} {
    return [expr {[dict exists $names $port] ? [dict get $names $port] : $port}]
}

proc core {} {
    start core
    set ::risers {}

    # amplifier at the bottom, its ports on its top edge
    box values 0 0 0 0
    getcell ota child 0 0 parent 0 0
    identify xota
    set ::y [expr {$::edges(ota) + 0.5}]

    # One channel joins the three cells. Nets of the amplifier alone lie lowest and nets of the enhancer and
    # CMFB alone highest, so that no two risers from opposite sides overlap. VDDX and VSSX lie between quiet
    # nets, away from the outputs, the summing nodes and the clocks.
    set tracks [channel {VBPC VBP VBN VBB CMC SP SN VSS OUTP OUTN VDD VDDX ISRE VSSX VCMO CMCO VBCM C2 C2B C1 C1B}]
    set edge [expr {$::y + 0.5}]

    # enhancer above the amplifier and upside down, its threshold pairs next to the input pair
    box values 0 0 0 0
    getcell sre v child 0 [u $::edges(sre)] parent 0 [u $edge]
    identify xsre

    # CMFB beside the enhancer, upside down too
    set x [expr {[lindex $::bbox(sre) 2] - [lindex $::bbox(cmfb) 0] + 3.0}]
    box values 0 0 0 0
    getcell cmfb v child 0 [u $::edges(cmfb)] parent [u $x] [u $edge]
    identify xcmfb

    # risers from every child port into the channel
    dict for {port px} $::pins(ota) {
        pin [rename_port {INP SP INN SN} $port] $px $::edges(ota) $tracks
    }
    dict for {port px} $::pins(sre) {
        pin [rename_port {INP SP INN SN EN C2 ENB C2B} $port] $px $edge $tracks
    }
    dict for {port px} $::pins(cmfb) {
        pin [rename_port {CMC CMCO} $port] [expr {$x + $px}] $edge $tracks
    }
    foreach first $::risers {
        foreach second $::risers {
            lassign $first net1 x1 a1 b1
            lassign $second net2 x2 a2 b2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.79 && $a1 <= $b2 + 0.6 && $a2 <= $b1 + 0.6} {
                error "core: risers $net1 and $net2 meet at x $x1"
            }
        }
    }

    finish {VDD VSS VDDX VSSX SP SN OUTP OUTN CMC CMCO VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B}
}
# Draw the cells and write them into build/layout
# Remove the cells of the last run first, because load would read them back and paint over them.
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]
foreach cell {ota sre cmfb core} {
    puts "draw $cell"
    if {[catch {$cell} message]} {
        puts "layout: $message"
        exit 1
    }
    select top cell
    set ::bbox($cell) [lmap value [box values] {expr {$value / 200.0}}]
    lassign $::bbox($cell) x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    writeall force $cell {*}[cellname list children $cell]
}

# Write the GDS once, before any DRC check. Magic 8.3 drops the resistor implant (RPM) of a cell that it has
# already written or checked, and the resistor would then be read back as plain poly.
load core
gds write core

# check each cell
foreach cell {ota sre cmfb core} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors"
}
quit -noprompt
