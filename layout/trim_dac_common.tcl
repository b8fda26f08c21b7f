units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# the label's own patch of metal, since a port must lie on a shape of the top cell
proc label_at {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
}

proc device {name kind x y args} {
    box [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    set params [sky130::${kind}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    magic::gencell sky130::$kind $name {*}$params
}

# vias, each centred on (x, y)
# via_vertical leaves its metal-1 surround above and below, for a vertical stub
proc via_vertical {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via_horizontal {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# horizontal metal-2 line of one net, tied to the net's spine
proc line {net y x2 {height 0.32}} {
    global spine_x spine_reach
    set x1 [expr {$spine_x($net) - 0.25}]
    rect m2 $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
    via2_at $spine_x($net) $y
    lappend spine_reach($net) $y
}

proc draw_spines {} {
    global spine_x spine_reach
    foreach net [array names spine_reach] {
        set low [tcl::mathfunc::min {*}$spine_reach($net)]
        set high [tcl::mathfunc::max {*}$spine_reach($net)]
        rect m3 [expr {$spine_x($net) - 0.2}] [expr {$low - 0.2}] [expr {$spine_x($net) + 0.2}] [expr {$high + 0.2}]
    }
}

# unit plan, top row first: digits are bits, o the offset
# point symmetric about the centre, so every weight is common centroid
set plan {
    {4 o 3 o 4}
    {o 3 4 2 o}
    {4 o 4 o 3}
    {o 4 2 4 3}
    {4 1 0 1 4}
    {3 4 2 4 o}
    {3 o 4 o 4}
    {o 2 4 3 o}
    {4 o 3 o 4}
}

proc unit_net {symbol node} {
    if {$symbol eq "o"} {
        return ref
    }
    return $node$symbol
}

# array of units with one ring of shorted dummies
# unit is a dict of the generated device's geometry, measured from the kit's generator
proc draw_array {unit node gate} {
    global plan
    set columns [expr {[llength [lindex $plan 0]] + 2}]
    set rows [expr {[llength $plan] + 2}]
    set pitch_x [dict get $unit pitch_x]
    set pitch_y [dict get $unit pitch_y]
    set source_x [dict get $unit source_x]
    set drain_x [dict get $unit drain_x]
    set stub_low [dict get $unit stub_low]
    set stub_high [dict get $unit stub_high]
    set gate_y [dict get $unit gate_y]
    set gate_top [dict get $unit gate_top]
    lassign [dict get $unit rail] rail_low rail_high
    set right [expr {($columns - 1) * $pitch_x + [dict get $unit width]}]
    set order [list ref ${node}4 ${node}3 ${node}2 ${node}1 ${node}0]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set symbols [lrepeat $columns d]
        if {$row > 0 && $row < $rows - 1} {
            set symbols [list d {*}[lindex $plan [expr {$rows - 2 - $row}]] d]
        }

        # rail with its tap
        rect m1 -1.0 [expr {$y + $rail_low}] $right [expr {$y + $rail_high}]
        set tap_middle [expr {$y + ($rail_low + $rail_high) / 2}]
        rect [dict get $unit tap] 0 [expr {$tap_middle - 0.205}] $right [expr {$tap_middle + 0.205}]
        rect li 0 [expr {$tap_middle - 0.085}] $right [expr {$tap_middle + 0.085}]
        rect [dict get $unit tap_contact] 0.1 [expr {$tap_middle - 0.085}] [expr {$right - 0.1}] [expr {$tap_middle + 0.085}]
        rect viali 0.1 [expr {$tap_middle - 0.085}] [expr {$right - 0.1}] [expr {$tap_middle + 0.085}]

        # one slot per drain net in this row, in a fixed order
        set nets {}
        foreach symbol $symbols {
            if {$symbol ne "d"} {
                lappend nets [unit_net $symbol $node]
            }
        }
        set slot {}
        set used 0
        foreach net $order {
            if {$net in $nets} {
                dict set slot $net [lindex [dict get $unit slots] $used]
                incr used
            }
        }

        set last {}
        set last_gate 0
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set symbol [lindex $symbols $column]
            device unit_${row}_$column [dict get $unit kind] $x $y {*}[dict get $unit params]

            # dummy: both stubs to the rail, gate strip to the source stub
            if {$symbol eq "d"} {
                rect m1 [expr {$x + $source_x - 0.115}] [expr {$y + $rail_low}] [expr {$x + $source_x + 0.315}] [expr {$y + $gate_top}]
                rect m1 [expr {$x + $drain_x - 0.115}] [expr {$y + $rail_low}] [expr {$x + $drain_x + 0.115}] [expr {$y + $stub_high}]
                continue
            }

            rect m1 [expr {$x + $source_x - 0.115}] [expr {$y + $rail_low}] [expr {$x + $source_x + 0.115}] [expr {$y + $stub_high}]

            set net [unit_net $symbol $node]
            set track [expr {$y + [dict get $slot $net]}]
            via_vertical [expr {$x + $drain_x}] $track
            if {$track - 0.16 < $y + $stub_low} {
                rect m1 [expr {$x + $drain_x - 0.115}] [expr {$track - 0.16}] [expr {$x + $drain_x + 0.115}] [expr {$y + $stub_low}]
            }
            dict set last $net [expr {$x + $drain_x + 0.2}]

            via_horizontal [expr {$x + [dict get $unit gate_x]}] [expr {$y + $gate_y}]
            set last_gate [expr {$x + [dict get $unit gate_x] + 0.3}]
        }

        dict for {net end} $last {
            line $net [expr {$y + [dict get $slot $net]}] $end
        }
        if {$last_gate > 0} {
            line $gate [expr {$y + $gate_y}] $last_gate 0.28
        }
    }

    # rail spine, tied to every rail
    set top [expr {($rows - 1) * $pitch_y}]
    rect m1 -1.0 [dict get $unit spine_bottom] -0.4 [expr {$top + $rail_high}]
    return [list $right [expr {$top + $gate_top}]]
}

# threshold resistor: eight series segments of the kit's 0.35 um xhigh_po, both ends at the bottom
set segments 8
set segment_length 33.9
set segment_pitch 0.83

proc segment_x {x segment} {
    global segment_pitch
    return [expr {$x + 0.74 + $segment * $segment_pitch}]
}

proc draw_resistor {x y ground_y} {
    global segments segment_length segment_pitch
    device resistor sky130_fd_pr__res_xhigh_po_0p35 $x $y l $segment_length nx $segments

    # series straps, alternately at the top and bottom pads
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set left [expr {[segment_x $x $segment] - 0.125}]
        set right [expr {[segment_x $x [expr {$segment + 1}]] + 0.125}]
        if {$segment % 2 == 0} {
            rect m1 $left [expr {$y + 38.295}] $right [expr {$y + 38.595}]
        } else {
            rect m1 $left [expr {$y + 0.595}] $right [expr {$y + 0.895}]
        }
    }

    # guard ring to ground
    set ring_right [expr {$x + 0.74 + ($segments - 1) * $segment_pitch + 0.5}]
    rect viali [expr {$x + 0.6}] [expr {$y - 0.085}] [expr {$ring_right - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x + 0.5}] [expr {$y - 0.145}] $ring_right [expr {$y + 0.145}]
    rect m1 [expr {$x + 2.5}] $ground_y [expr {$x + 3.5}] [expr {$y + 0.145}]
}

# metal-1 bar over a tap strip
proc tap_bar {tap tap_contact x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.225}] $x2 [expr {$y + 0.225}]
    rect $tap [expr {$x1 + 0.1}] [expr {$y - 0.205}] [expr {$x2 - 0.1}] [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect $tap_contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}
