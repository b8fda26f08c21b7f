load comparator -force
source [file join [file dirname [info script]] tracks_common.tcl]

# rings, rails and tracks (y in um)
set nmos_ring {0 0 46.39 10.0}
set pmos_ring {0 11.8 58.39 19.1}
set left_edge -0.6
array set track {
    low.tail 1.9  low.down 1.3  low.trip 0.7  low.vss 0
    ab.nbias 4.4  ab.out 4.4  ab.inn 5.2  ab.inp 5.8
    bc.tail 9.3  bc.vss 10.0  bc.mirror 10.6  bc.out 11.2  bc.vdd 11.8
    cd.mirror 14.6  cd.pbias 15.4  cd.out 15.4
    high.up 17.9  high.trip 18.5  high.vdd 19.1
}
set rings {low.vss bc.vss bc.vdd high.vdd}

# rows: kind, diffusion bottom, gate side, first x, source and drain channel, gate channel, devices
# (name w l gate, then the nets of the diffusion strips from the left, then fingers)
# xin_p and xload_out are drawn as two fingers sharing one out drain at x = 29.595. Both inverter
# gates sit on the same line, which keeps out short (about 4 fF of wiring) and 3 um from trip.
# The third tail unit takes the place of the bias row's inner dummy, so nothing else moves.
set rows {
    bias n 2.5 up 1.155 low ab {
        {dummy 1 4}
        {xtail1 1 4 nbias vss tail}
        {xtail2 1 4 nbias tail vss}
        {xpull_down 1 4 nbias vss down}
        {xtail3 1 4 nbias vss tail}
        {xinvert_n 0.42 0.5 out down trip}
    }
    pair n 6.7 down 14.0 bc ab {
        {dummy 2 4}
        {xin_n_a 2 4 inn tail mirror}
        {xin_p 2 4 inp tail out 2}
        {xin_n_b 2 4 inn mirror tail}
        {dummy 2 4}
    }
    load p 12.7 up 2.0 bc cd {
        {dummy 1 8}
        {xload_diode_a 1 8 mirror vdd mirror}
        {xload_out 1 8 mirror vdd out 2}
        {xload_diode_b 1 8 mirror mirror vdd}
        {dummy 1 8}
    }
    starve p 16.3 down 17.645 high cd {
        {xpull_up_1 1 4 pbias vdd up}
        {xpull_up_2 1 4 pbias up vdd}
        {xinvert_p 0.42 1 out up trip}
    }
}

array set span {}

# devices
set count 0
foreach {row kind bottom side x channel gate_channel devices} $rows {
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set type [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8_lvt"}]
    set up [expr {$side eq "up"}]

    foreach device $devices {
        lassign $device name w l gate first second fingers
        if {$fingers eq ""} { set fingers 1 }
        if {$name eq "dummy"} { set name dummy[incr count] }
        set pitch [expr {$l + 0.29}]
        set right [expr {$x + $fingers * $pitch + 0.29}]
        set top [expr {$bottom + $w}]

        transistor $type $name $x $bottom $w $l $fingers $up

        # strips leave on the side away from the gate
        set outer [expr {$up ? $bottom + 0.2 : $top - 0.2}]
        set inner [expr {$up ? $top + 0.25 : $bottom - 0.25}]
        if {[string match dummy* $name]} {
            dummy_strap $x $right $bottom $top $up
            drop $channel.$rail [expr {($x + $right) / 2}] $outer
        } else {
            set nets {}
            for {set k 0} {$k <= $fingers} {incr k} {
                lappend nets [expr {$k % 2 ? $second : $first}]
            }
            finger_drops $x $l $nets $gate $channel $gate_channel $outer $inner
        }
        set x [expr {$right + 1.0}]
    }
}

# guard rings and rails
rings_and_rails

# verticals on metal3
foreach {x buses} {
    11.815 {low.tail bc.tail}
    20.66 {bc.mirror cd.mirror}
    29.595 {ab.out bc.out cd.out}
    32.595 {low.trip high.trip}
} {
    set ys {}
    foreach bus $buses {
        at $x $track($bus) 0.14
        sky130::via2_draw
        touch $bus $x
        lappend ys $track($bus)
    }
    rect metal3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# signal ports reach the left edge on metal2
foreach bus {ab.inp ab.inn ab.nbias cd.pbias} {
    touch $bus $left_edge
}

# tracks on metal2
foreach bus [array names span] {
    lassign $span($bus) low high
    rect metal2 [expr {$low - 0.2}] [expr {$track($bus) - 0.19}] [expr {$high + 0.2}] [expr {$track($bus) + 0.19}]
}

# port labels
set index 0
set inside [expr {$left_edge + 0.2}]
foreach {port layer x y} [list \
    inp metal2 $inside $track(ab.inp) \
    inn metal2 [expr {$inside + 2.5}] $track(ab.inn) \
    trip metal2 31.4 $track(high.trip) \
    nbias metal2 $inside $track(ab.nbias) \
    pbias metal2 $inside $track(cd.pbias) \
    vdd metal1 0.5 [lindex $pmos_ring 3] \
    vss metal1 0.5 [lindex $nmos_ring 1]] {
    at $x $y 0.13
    label $port c $layer
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "comparator %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write comparator.gds
quit -noprompt
