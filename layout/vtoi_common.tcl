source [file join [file dirname [info script]] tracks_common.tcl]

array set span {}
array set types {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt ph pfet_01v8_hvt}

# rows: diffusion bottom, gate side, first diffusion x, source and drain channel, gate channel, devices
# A device is {name type w l gate nets}, with one net for each diffusion strip from the left.
# A dummy is {dummy type w l}, tied to the rail through its source and drain channel.
# {gap width} moves the next device along, to keep its vias off those of the next row.
proc draw_rows {rows} {
    global types
    set count 0
    foreach {bottom side x channel gate_channel devices} $rows {
        set up [expr {$side eq "up"}]
        foreach device $devices {
            if {[lindex $device 0] eq "gap"} {
                set x [expr {$x + [lindex $device 1]}]
                continue
            }
            lassign $device name kind w l gate nets
            set type $types($kind)
            set rail [expr {[string match p* $kind] ? "vdd" : "vss"}]
            set fingers [expr {$name eq "dummy" ? 1 : [llength $nets] - 1}]
            if {$name eq "dummy"} { set name dummy[incr count] }
            set pitch [expr {$l + 0.29}]
            set right [expr {$x + $fingers * $pitch + 0.29}]
            set top [expr {$bottom + $w}]

            transistor $type $name $x $bottom $w $l $fingers $up

            set outer [expr {$up ? $bottom + 0.2 : $top - 0.2}]
            set inner [expr {$up ? $top + 0.25 : $bottom - 0.25}]
            if {[string match dummy* $name]} {
                dummy_strap $x $right $bottom $top $up
                drop $channel.$rail [expr {($x + $right) / 2}] $outer
            } else {
                finger_drops $x $l $nets $gate $channel $gate_channel $outer $inner
            }
            set x [expr {$right + 1.0}]
        }
    }
}

# every listed track of a net reaches the net's metal3 spine at x
proc spine {net x buses} {
    global track
    set ys {}
    foreach bus $buses {
        set y $track($bus)
        at $x $y 0.14
        sky130::via2_draw
        touch $bus $x
        lappend ys $y
    }
    rect metal3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

proc draw_tracks {} {
    global span track
    foreach bus [array names span] {
        lassign $span($bus) low high
        rect metal2 [expr {$low - 0.2}] [expr {$track($bus) - 0.19}] [expr {$high + 0.2}] [expr {$track($bus) + 0.19}]
    }
}

# a port label on a small patch of its own metal, in the top cell
proc port_label {name layer x y} {
    global port_index
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    at $x $y 0.1
    label $name c $layer
    port make [incr port_index]
}
set port_index 0

proc via1_at {x y} {
    at $x $y 0.13
    sky130::via1_draw
}

proc via2_at {x y} {
    at $x $y 0.14
    sky130::via2_draw
}

proc via3_at {x y} {
    at $x $y 0.16
    sky130::via3_draw
}

# MIM from its lower left corner: bottom plate on metal3 (w + 1.86 by l + 0.4 with its contact
# column), top plate under metal4 from 0.395 to w + 0.005
# The generator raises any side under 2 um to 2 um, so its minimum is set to the rule's 1 um.
proc mim {name x y w l} {
    box values [um $x] [um $y] [um $x] [um $y]
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params wmin 1.0
    dict set params lmin 1.0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
}

# folded xhigh_po resistor: segments of 33.9 um of the kit's 0.35 um device, 0.83 um apart,
# straps alternately at the top and bottom pads, both ends at the bottom pads
set segment_length 33.9
set segment_pitch 0.83

proc segment_x {x segment} {
    global segment_pitch
    return [expr {$x + 0.74 + $segment * $segment_pitch}]
}

proc resistor_bank {name x y segments} {
    global segment_length
    box values [um $x] [um $y] [um $x] [um $y]
    set params [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults]
    dict set params l $segment_length
    dict set params nx $segments
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name {*}$params

    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set left [expr {[segment_x $x $segment] - 0.125}]
        set right [expr {[segment_x $x [expr {$segment + 1}]] + 0.125}]
        if {$segment % 2 == 0} {
            rect metal1 $left [expr {$y + 38.295}] $right [expr {$y + 38.595}]
        } else {
            rect metal1 $left [expr {$y + 0.595}] $right [expr {$y + 0.895}]
        }
    }

    # guard ring's lower side on metal1, for ground
    set ring_right [expr {[segment_x $x [expr {$segments - 1}]] + 0.5}]
    box values [um [expr {$x + 0.6}]] [um [expr {$y - 0.085}]] [um [expr {$ring_right - 0.1}]] [um [expr {$y + 0.085}]]
    paint viali
    rect metal1 [expr {$x + 0.5}] [expr {$y - 0.145}] $ring_right [expr {$y + 0.145}]
    return $ring_right
}

proc report_size {cell} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s %.2f x %.2f um" $cell [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}
