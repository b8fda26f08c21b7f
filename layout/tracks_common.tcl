units internal
snap internal
drc off

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc at {x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc touch {bus x} {
    global span
    if {![info exists span($bus)]} {
        set span($bus) [list $x $x]
    } else {
        lassign $span($bus) low high
        set span($bus) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# a metal1 stub from a device to its track, landing on a via or on a ring
proc drop {bus x from} {
    global track rings
    set y $track($bus)
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $from)}] [expr {$x + 0.115}] [expr {max($y, $from)}]
    if {$bus in $rings} {
        at $x $y 0.085
        sky130::mcon_draw
    } else {
        at $x $y 0.13
        sky130::via1_draw
        touch $bus $x
    }
}

# one transistor from the kit's generator, diffusion's lower left at (x, bottom)
proc transistor {type name x bottom w l fingers up} {
    # the generator's box is poly for nfet and nwell for pfet, so offset it from the diffusion
    if {[string match pfet* $type]} {
        set below [expr {$up ? 0.31 : 0.5}]
        set aside 0.18
    } else {
        set below [expr {$up ? 0.13 : 0.44}]
        set aside 0
    }
    box values [um [expr {$x - $aside}]] [um [expr {$bottom - $below}]] [um [expr {$x - $aside}]] [um [expr {$bottom - $below}]]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $fingers
    dict set params guard 0
    dict set params topc $up
    dict set params botc [expr {!$up}]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
}

# a dummy's gate, source and drain under one metal1 strap, whose far edge is returned
proc dummy_strap {x right bottom top up} {
    set strap [expr {$up ? $top + 0.39 : $bottom - 0.39}]
    rect metal1 [expr {$x + 0.03}] [expr {min($strap, $up ? $bottom : $top)}] [expr {$right - 0.03}] [expr {max($strap, $up ? $bottom : $top)}]
    return $strap
}

# strips to their tracks on the side away from the gate, gates to theirs
proc finger_drops {x l nets gate channel gate_channel outer inner} {
    set pitch [expr {$l + 0.29}]
    set fingers [expr {[llength $nets] - 1}]
    for {set k 0} {$k <= $fingers} {incr k} {
        drop $channel.[lindex $nets $k] [expr {$x + 0.145 + $k * $pitch}] $outer
    }
    for {set k 0} {$k < $fingers} {incr k} {
        drop $gate_channel.$gate [expr {$x + 0.29 + $l / 2 + $k * $pitch}] $inner
    }
}

# nmos guard ring on vss and pmos well on vdd, each with its rail
proc rings_and_rails {} {
    global nmos_ring pmos_ring
    box values {*}[lmap value $nmos_ring {um $value}]
    sky130::subconn_guard_draw
    box values {*}[lmap value $pmos_ring {um $value}]
    sky130::nwell_draw

    lassign $nmos_ring x1 y1 x2 y2
    rect metal1 [expr {$x1 + 0.3}] [expr {$y1 - 0.2}] [expr {$x2 - 0.3}] [expr {$y1 + 0.2}]
    box values [um [expr {$x1 + 0.4}]] [um [expr {$y1 - 0.085}]] [um [expr {$x2 - 0.4}]] [um [expr {$y1 + 0.085}]]
    sky130::mcon_draw

    lassign $pmos_ring x1 y1 x2 y2
    rect metal1 [expr {$x1 + 0.3}] [expr {$y2 - 0.2}] [expr {$x2 - 0.3}] [expr {$y2 + 0.2}]
    box values [um [expr {$x1 + 0.4}]] [um [expr {$y2 - 0.085}]] [um [expr {$x2 - 0.4}]] [um [expr {$y2 + 0.085}]]
    sky130::mcon_draw
}

# ring to metal2 track, stacked on the ring's local interconnect
proc tie {bus x} {
    global track
    set y $track($bus)
    at $x $y 0.085
    sky130::mcon_draw
    at $x $y 0.13
    sky130::via1_draw
    touch $bus $x
}

# metal3 vertical through the listed tracks
proc vertical {x buses} {
    global track
    set ys {}
    foreach bus $buses {
        at $x $track($bus) 0.14
        sky130::via2_draw
        touch $bus $x
        lappend ys $track($bus)
    }
    rect metal3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
