source [file join [file dirname [info script]] tracks_common.tcl]

proc via1_at {x y} { at $x $y 0.13; sky130::via1_draw }
proc via2_at {x y} { at $x $y 0.14; sky130::via2_draw }
proc via3_at {x y} { at $x $y 0.16; sky130::via3_draw }

proc tap_bar {tap contact x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.225}] $x2 [expr {$y + 0.225}]
    rect $tap [expr {$x1 + 0.1}] [expr {$y - 0.205}] [expr {$x2 - 0.1}] [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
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

proc track_y {bus} {
    global track pitch lo_first hi_first
    set index $track($bus)
    if {[string match lo.* $bus]} {
        return [expr {$lo_first + $index * $pitch}]
    }
    return [expr {$hi_first + $index * $pitch}]
}

# metal3 vertical through the listed heights, with a via2 at each
proc vertical {x ys} {
    foreach y $ys {
        via2_at $x $y
    }
    rect metal3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# the x in xs nearest the mean of targets
proc nearest {xs targets} {
    set total 0.0
    foreach x $targets { set total [expr {$total + $x}] }
    set mean [expr {$total / [llength $targets]}]
    set best [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $mean) < abs($best - $mean)} { set best $x }
    }
    return $best
}

# An nmos row over the vss rail and a pmos row under the vdd rail, gates facing the middle.
# Each entry of columns is {gate pmos nmos}, a device being {name w l fingers strips ?type?}
# (strip nets from the left) or "-". An entry {join net} leaves a gap for the metal3 that
# joins the net's lower and upper tracks where no gate load can carry it.
# A strip drops to its rail, to its net's track on its own side of the row, or else through a
# metal1 jumper to the neighbouring device's strip (a series node).
# Gate loads take metal3 from the net's lower track, or from its upper track if the net is in
# upper, and the load nearest the other row's drains carries it on to the other track.
proc draw_rows {} {
    global columns track upper span pitch lo_first hi_first
    global y_n y_p y_stack vss_y vdd_y left_edge right_edge gate_x join_x
    set pitch 0.6
    set lo_first 0.6

    # column positions and row heights
    set x 0.0
    set devices {}
    set width_n 0.42
    set width_p 0.84
    foreach column $columns {
        if {[lindex $column 0] eq "join"} {
            set join_x([lindex $column 1]) [expr {$x + 0.25}]
            set x [expr {$x + 0.77}]
            continue
        }
        lassign $column gate pmos nmos
        set right $x
        foreach device [list $pmos $nmos] kind {p n} {
            if {$device eq "-"} continue
            lassign $device name w l fingers nets type
            if {$type eq ""} {
                set type [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8_hvt"}]
            }
            if {[llength $nets] != $fingers + 1} { error "$name: strips and fingers differ" }
            lappend devices [list $kind $name $type $x $w $l $fingers $nets $gate]
            set right [expr {max($right, $x + $fingers * ($l + 0.29) + 0.29)}]
            if {$kind eq "n"} { set width_n [expr {max($width_n, $w)}] } else { set width_p [expr {max($width_p, $w)}] }
            set gx [format %.3f [expr {$x + 0.29 + $l / 2.0}]]
        }
        lappend gate_x($gate) $gx
        set x [expr {$right + 0.27}]
    }
    set left_edge -0.4
    set right_edge [expr {$x - 0.27 + 0.4}]

    set lo_count 0
    set hi_count 0
    foreach bus [array names track] {
        if {[string match lo.* $bus]} {
            set lo_count [expr {max($lo_count, $track($bus) + 1)}]
        } else {
            set hi_count [expr {max($hi_count, $track($bus) + 1)}]
        }
    }
    set vss_y 0.0
    set y_n [expr {$lo_first + ($lo_count - 1) * $pitch + 0.65}]
    set y_p [expr {$y_n + $width_n + 1.3}]
    set y_stack [expr {$y_n + $width_n + 0.63}]
    set top_p [expr {$y_p + $width_p}]
    set hi_first [expr {$top_p + 0.65}]
    set vdd_y [expr {$hi_first + $hi_count * $pitch}]

    # devices and their strips
    array set lo_drains {}
    array set hi_drains {}
    array set loose {}
    foreach device $devices {
        lassign $device kind name type x w l fingers nets
        set bottom [expr {$kind eq "n" ? $y_n : $y_p}]
        # nmos gate contacts above the diffusion, pmos below
        transistor $type $name $x $bottom $w $l $fingers [expr {![string match pfet* $type]}]
        set channel [expr {$kind eq "n" ? "lo" : "hi"}]
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        set rail_y [expr {$kind eq "n" ? $vss_y : $vdd_y}]
        set outer [expr {$kind eq "n" ? $y_n + 0.2 : $y_p + $w - 0.2}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [lindex $nets $k]
            set sx [expr {$x + 0.145 + $k * ($l + 0.29)}]
            if {$net eq $rail} {
                rect metal1 [expr {$sx - 0.115}] [expr {min($rail_y, $outer)}] [expr {$sx + 0.115}] [expr {max($rail_y, $outer)}]
            } elseif {[info exists track($channel.$net)]} {
                set ty [track_y $channel.$net]
                rect metal1 [expr {$sx - 0.115}] [expr {min($ty, $outer)}] [expr {$sx + 0.115}] [expr {max($ty, $outer)}]
                via1_at $sx $ty
                touch $channel.$net $sx
                lappend ${channel}_drains($net) $sx
            } else {
                lappend loose($channel.$net) [list $sx [expr {$kind eq "n" ? $y_n : $y_p + $w}]]
            }
        }
    }

    # series nodes between neighbours
    foreach key [array names loose] {
        if {[llength $loose($key)] != 2} { error "$key has no track" }
        lassign $loose($key) first second
        lassign $first x1 edge1
        lassign $second x2 edge2
        if {[string match lo.* $key]} {
            set low [expr {$y_n - 0.3}]
            set high [expr {$y_n - 0.07}]
            set reach $y_n
        } else {
            set low [expr {$top_p + 0.07}]
            set high [expr {$top_p + 0.3}]
            set reach [expr {min($edge1, $edge2)}]
        }
        foreach sx [list $x1 $x2] {
            rect metal1 [expr {$sx - 0.115}] [expr {min($low, $reach)}] [expr {$sx + 0.115}] [expr {max($high, $reach)}]
        }
        rect metal1 [expr {min($x1, $x2) - 0.115}] $low [expr {max($x1, $x2) + 0.115}] $high
    }

    # gate columns as wide as the via1 pad at the stack height, which leaves no notch
    foreach device $devices {
        lassign $device kind name type x w l fingers nets gate
        set gx [format %.3f [expr {$x + 0.29 + $l / 2.0}]]
        if {$kind eq "n"} {
            rect metal1 [expr {$gx - 0.18}] [expr {$y_n + $w + 0.16}] [expr {$gx + 0.18}] [expr {$y_stack + 0.13}]
        } else {
            rect metal1 [expr {$gx - 0.18}] [expr {$y_stack - 0.13}] [expr {$gx + 0.18}] [expr {$y_p - 0.205}]
        }
        set stacks($gx) 1
    }
    foreach gx [array names stacks] {
        via1_at $gx $y_stack
    }

    # gate loads from a track, and the link between a net's two tracks
    foreach net [array names gate_x] {
        set feed [expr {$net in $upper ? "hi" : "lo"}]
        set other [expr {$feed eq "lo" ? "hi" : "lo"}]
        if {![info exists track($feed.$net)]} continue
        set xs $gate_x($net)
        set link {}
        if {[info exists track($other.$net)]} {
            set link [nearest $xs [set ${other}_drains($net)]]
        }
        foreach gx $xs {
            set ys [list [track_y $feed.$net] $y_stack]
            touch $feed.$net $gx
            if {$gx == $link} {
                lappend ys [track_y $other.$net]
                touch $other.$net $gx
            }
            vertical $gx $ys
        }
    }
    foreach net [array names join_x] {
        vertical $join_x($net) [list [track_y lo.$net] [track_y hi.$net]]
        touch lo.$net $join_x($net)
        touch hi.$net $join_x($net)
    }
}

# metal2 tracks, with a check that no two nets on one track meet
proc draw_tracks {} {
    global span track
    foreach bus [array names span] {
        if {![info exists track($bus)]} { error "$bus has no track" }
        lassign $span($bus) low high
        set y [track_y $bus]
        rect metal2 [expr {$low - 0.2}] [expr {$y - 0.19}] [expr {$high + 0.2}] [expr {$y + 0.19}]
        lappend used([lindex [split $bus .] 0].$track($bus)) [list [expr {$low - 0.2}] [expr {$high + 0.2}] $bus]
    }
    foreach key [array names used] {
        set pieces [lsort -real -index 0 $used($key)]
        for {set k 1} {$k < [llength $pieces]} {incr k} {
            lassign [lindex $pieces [expr {$k - 1}]] low high name
            lassign [lindex $pieces $k] next_low next_high next_name
            if {$next_low - $high < 0.14} { error "$name and $next_name meet on track $key" }
        }
    }
}

# rails with their taps, and the pmos well
proc draw_rails {{vss_right ""}} {
    global left_edge right_edge vss_y vdd_y y_p
    if {$vss_right eq ""} { set vss_right $right_edge }
    tap_bar psd psc $left_edge $vss_right $vss_y
    tap_bar nsd nsc $left_edge $right_edge $vdd_y
    rect nwell [expr {$left_edge - 0.1}] [expr {$y_p - 0.5}] [expr {$right_edge + 0.1}] [expr {$vdd_y + 0.5}]
}

# a port's label on its own small patch of metal
set port_index 0
proc port_label {name layer x y} {
    global port_index
    at $x $y 0.13
    paint $layer
    label $name c $layer
    port make [incr port_index]
}

proc track_label {name bus {side low}} {
    global span
    lassign $span($bus) low high
    port_label $name metal2 [expr {$side eq "low" ? $low - 0.2 : $high + 0.2}] [track_y $bus]
}

proc join_label {name} {
    global join_x y_stack
    port_label $name metal3 $join_x($name) $y_stack
}

# on the metal3 from the net's lower track to its first gate load, as a port or as a probed net
proc vertical_label {name {port 1}} {
    global gate_x y_stack
    set x [lindex $gate_x($name) 0]
    set y [expr {([track_y lo.$name] + $y_stack) / 2}]
    if {$port} {
        port_label $name metal3 $x $y
    } else {
        at $x $y 0.13
        paint metal3
        label $name c metal3
    }
}

proc stack_label {name} {
    global gate_x y_stack
    port_label $name metal2 [lindex $gate_x($name) 0] [expr {$y_stack + 0.2}]
}

proc rail_labels {} {
    global left_edge vss_y vdd_y
    port_label vdd metal1 [expr {$left_edge + 0.3}] $vdd_y
    port_label vss metal1 [expr {$left_edge + 0.3}] $vss_y
}

proc finish {cell} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s %.2f x %.2f um" $cell [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    gds write $cell.gds
    quit -noprompt
}
