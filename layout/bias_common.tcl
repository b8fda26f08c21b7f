source [file join [file dirname [info script]] tracks_common.tcl]

array set types {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}
array set track {}
array set span {}
set rings {}
set dummies 0
set left_edge -0.6

# gates and strips of one device to their tracks
# A strip named "-" is shared inside a series pair and needs no track.
proc device_drops {x l gate nets channel gate_channel outer inner} {
    global track
    set pitch [expr {$l + 0.29}]
    set fingers [expr {[llength $nets] - 1}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [lindex $nets $k]
        if {$net ne "-"} {
            drop $channel.$net [expr {$x + 0.145 + $k * $pitch}] $outer
        }
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set middle [expr {$x + 0.29 + $l / 2 + $k * $pitch}]
        if {$inner eq ""} {
            gate_pad $middle $outer
            drop $gate_channel.$gate $middle [expr {$outer + 0.82}]
            rect metal1 [expr {$middle - 0.18}] [expr {$outer + 0.725}] [expr {$middle + 0.18}] $track($gate_channel.$gate)
        } else {
            drop $gate_channel.$gate $middle $inner
        }
    }
}

# pmos with no gate contact bars, for a gate whose capacitance to the well matters
proc transistor_bare {type name x bottom w l fingers} {
    box values [um [expr {$x - 0.18}]] [um [expr {$bottom - 0.31}]] [um [expr {$x - 0.18}]] [um [expr {$bottom - 0.31}]]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $fingers
    dict set params guard 0
    dict set params topc 0
    dict set params botc 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
}

# one small poly contact above a finger, in place of the generator's bar along the whole gate
# (0.42 um wide diffusion, so its top is 0.22 above the strip's middle)
proc gate_pad {x middle} {
    set top [expr {$middle + 0.22}]
    rect poly [expr {$x - 0.3}] $top [expr {$x + 0.3}] [expr {$top + 0.55}]
    rect locali [expr {$x - 0.085}] [expr {$top + 0.22}] [expr {$x + 0.085}] [expr {$top + 0.785}]
    rect pc [expr {$x - 0.085}] [expr {$top + 0.3}] [expr {$x + 0.085}] [expr {$top + 0.47}]
    at $x [expr {$top + 0.62}] 0.085
    sky130::mcon_draw
}

# one row of devices, strips to the outer channel and gates to the inner one
# A device is {name kind w l gate nets}, with one net for each diffusion strip from the left.
# A dummy is {dummy kind w l net}, all its terminals on that net through the strip channel.
# A pmos in an up row may add pad 1, for small gate contacts in place of the bars.
proc draw_row {bottom side x channel gate_channel devices} {
    global types dummies
    set up [expr {$side eq "up"}]
    foreach device $devices {
        lassign $device name kind w l gate nets pad
        if {$pad eq ""} {
            set pad 0
        }
        set pitch [expr {$l + 0.29}]
        set fingers [expr {$name eq "dummy" ? 1 : [llength $nets] - 1}]
        if {$name eq "dummy"} {
            set name dummy[incr dummies]
        }
        set right [expr {$x + $fingers * $pitch + 0.29}]
        set top [expr {$bottom + $w}]

        set outer [expr {$up ? $bottom + 0.2 : $top - 0.2}]
        set inner [expr {$up ? $top + 0.25 : $bottom - 0.25}]
        if {$pad} {
            transistor_bare $types($kind) $name $x $bottom $w $l $fingers
            set inner ""
        } else {
            transistor $types($kind) $name $x $bottom $w $l $fingers $up
        }
        if {[string match dummy* $name]} {
            dummy_strap $x $right $bottom $top $up
            drop $channel.$gate [expr {($x + $right) / 2}] $outer
        } else {
            device_drops $x $l $gate $nets $channel $gate_channel $outer $inner
        }
        set x [expr {$right + 1.0}]
    }
}

# Regions are stacked from y upwards, 1.8 um apart, each a ring on its net: {kind net items}.
# Kind nmos has a substrate guard ring and kind well an n-well with its tap ring. Their items
# alternate channels {name nets}, whose tracks run bottom up, and rows {side x devices}, and the
# ring's lower edge belongs to the first channel and its upper edge to the last.
# Kind steps is a step-down island, its items {node name prefix}.
proc draw_stack {y width regions} {
    global track rings
    set spacing {edge,track 0.9 track,track 0.6 strips,track 0.6 gates,track 0.9
                 track,strips 0.6 track,gates 0.9 track,edge 0.9}
    foreach {kind net items} $regions {
        if {$kind eq "steps"} {
            set y [step_down_island $y $width $net {*}$items]
            continue
        }
        set bottom $y
        set last edge
        set placed {}
        set channel_names {}
        foreach item $items {
            set first [lindex $item 0]
            if {$first in {up down}} {
                lassign $item side x devices
                set facing [expr {$side eq "up" ? "strips" : "gates"}]
                set y [expr {$y + [dict get $spacing $last,$facing]}]
                lappend placed [list row $y $side $x $devices [llength $channel_names]]
                set w [lindex $devices 0 2]
                foreach device $devices {
                    set w [expr {max($w, [lindex $device 2])}]
                }
                set y [expr {$y + $w}]
                set last [expr {$side eq "up" ? "gates" : "strips"}]
            } else {
                lassign $item name nets
                if {[llength $channel_names] == 0} {
                    set track($name.$net) $bottom
                    lappend rings $name.$net
                }
                foreach bus $nets {
                    set y [expr {$y + [dict get $spacing $last,track]}]
                    set track($name.$bus) $y
                    set last track
                }
                lappend channel_names $name
            }
        }
        set y [expr {$y + [dict get $spacing $last,edge]}]
        set last_channel [lindex $channel_names end]
        set track($last_channel.$net) $y
        lappend rings $last_channel.$net

        foreach row $placed {
            lassign $row - row_y side x devices index
            set below [lindex $channel_names [expr {$index - 1}]]
            set above [lindex $channel_names $index]
            if {$side eq "up"} {
                draw_row $row_y up $x $below $above $devices
            } else {
                draw_row $row_y down $x $above $below $devices
            }
        }

        box values [um 0] [um $bottom] [um $width] [um $y]
        if {$kind eq "nmos"} {
            sky130::subconn_guard_draw
        } else {
            sky130::nwell_draw
        }
        set y [expr {$y + 1.8}]
    }
    return $y
}

# A diode-connected step down as a short island: four rows of five fingers, drains bridged to
# their gate bars, the gate bars of facing rows strapped, sources on the ring and on one middle
# track. The island is kept short because its n-well, at 0.12 fF/um2 to the substrate, loads
# the well's net, which on the first step is the amplifier's output.
# Buses: PREFIX.WELL (middle), PREFIX_low.NODE and PREFIX_high.NODE (gate straps), and the ring
# edges PREFIX_bottom.WELL and PREFIX_top.WELL.
proc step_down_island {bottom width well node name prefix} {
    global track rings
    set x 1.2
    set ya [expr {$bottom + 0.7}]
    set yb [expr {$ya + 0.42 + 1.3}]
    set yc [expr {$yb + 0.42 + 0.6}]
    set yd [expr {$yc + 0.42 + 1.3}]
    set top [expr {$yd + 0.42 + 0.7}]
    set track(${prefix}_bottom.$well) $bottom
    set track(${prefix}_top.$well) $top
    lappend rings ${prefix}_bottom.$well ${prefix}_top.$well
    set track($prefix.$well) [expr {$yb + 0.72}]
    set track(${prefix}_low.$node) [expr {$ya + 1.07}]
    set track(${prefix}_high.$node) [expr {$yc + 1.07}]

    foreach {row_y up suffix source_bus} [list \
            $ya 1 a ${prefix}_bottom.$well \
            $yb 0 b $prefix.$well \
            $yc 1 c $prefix.$well \
            $yd 0 d ${prefix}_top.$well] {
        transistor pfet_01v8 ${name}_$suffix $x $row_y 0.42 16 5 $up
        set bar_low [expr {$up ? $row_y + 0.625 : $row_y - 0.435}]
        set bar_high [expr {$bar_low + 0.23}]
        for {set k 0} {$k <= 5} {incr k} {
            set strip [expr {$x + 0.145 + $k * 16.29}]
            if {$k % 2 == 0} {
                drop $source_bus $strip [expr {$row_y + 0.21}]
            } elseif {$up} {
                rect metal1 [expr {$strip - 0.115}] [expr {$row_y + 0.3}] [expr {$strip + 0.115}] $bar_high
                rect metal1 [expr {$strip - 0.3}] $bar_low [expr {$strip + 0.3}] $bar_high
            } else {
                rect metal1 [expr {$strip - 0.115}] $bar_low [expr {$strip + 0.115}] [expr {$row_y + 0.12}]
                rect metal1 [expr {$strip - 0.3}] $bar_low [expr {$strip + 0.3}] $bar_high
            }
        }
    }

    foreach {low high bus} [list $ya $yb ${prefix}_low.$node $yc $yd ${prefix}_high.$node] {
        for {set k 0} {$k < 5} {incr k} {
            set gate [expr {$x + 8.29 + $k * 16.29}]
            rect metal1 [expr {$gate - 0.18}] [expr {$low + 0.7}] [expr {$gate + 0.18}] [expr {$high - 0.3}]
            at $gate $track($bus) 0.13
            sky130::via1_draw
            touch $bus $gate
        }
    }

    box values [um 0] [um $bottom] [um $width] [um $top]
    sky130::nwell_draw
    return [expr {$top + 1.8}]
}

# one row of a step down, five fingers with source and well on the ring
proc step_down {name well node} {
    return [list [list $name p 0.42 16 $node [list $well $node $well $node $well $node]]]
}

# a follower's row, four fingers with drains on vss
# Small gate pads replace the bars, whose 20 fF to the follower's well would load the amplifier's
# output through the first step down's gate capacitance.
proc follower {name source gate} {
    return [list [list $name p 0.42 16 $gate [list $source vss $source vss $source] 1]]
}

# metal1 rail along a ring edge, on contacts all the way
proc rail {y width} {
    rect metal1 0.3 [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
    box values [um 0.4] [um [expr {$y - 0.085}]] [um [expr {$width - 0.4}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# tracks on metal2
proc draw_tracks {} {
    global span track
    foreach bus [array names span] {
        lassign $span($bus) low high
        rect metal2 [expr {$low - 0.2}] [expr {$track($bus) - 0.19}] [expr {$high + 0.2}] [expr {$track($bus) + 0.19}]
    }
}

# port label on a small patch of its own, in the top cell
proc port_labels {ports} {
    set index 0
    foreach {port layer x y} $ports {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        at $x $y 0.1
        label $port c $layer
        port make [incr index]
    }
}

proc finish {cell} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s %.2f x %.2f um" $cell [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    gds write $cell.gds
    quit -noprompt
}
