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
