load chargeamp -force
source [file join [file dirname [info script]] tracks_common.tcl]

# rings (x1 y1 x2 y2), and tracks by channel (y in um)
set nmos_ring {0 0 48.8 39.2}
set pmos_ring {0 41.0 48.8 67.4}
set vref_ring {0 69.2 48.8 74.8}
set left_edge -0.6
array set track {
    c0.vss 0  c0.tail 0.9
    c1.nbias 3.4
    c2.tail 5.9  c2.vss 6.5
    c3.nbias 9.0
    c4.tail 11.5  c4.vss 12.1
    c5.nbias 14.6  c5.vss 15.2  c5.amp_in 15.8  c5.vref 16.4
    c6.tail 25.9  c6.drain_p 26.5  c6.drain_m 27.1  c6.mirror 27.7  c6.amp_out 28.3
    c6.vcasp 27.7  c6.vcasn 27.7  c6.vss 28.3
    c7.vcasn 37.8  c7.nbias 38.4  c7.vss 39.2
    c7.vcasp 41.7  c7.pbias 42.3
    c8.mirror 51.8  c8.vcasn 51.8  c8.vcasp_2 51.8  c8.vcasp 52.4  c8.amp_out 52.4
    c8.load_p 53.0  c8.load_m 53.6  c8.vdd 54.2
    c9.mirror 63.7  c9.vcasp 64.3
    c10.vcasp_2 66.2  c10.vcasp_1 66.8  c10.vdd 67.4
    e0.rst 69.9  e0.rst_b 70.5  e0.prgate 71.1
    e1.amp_out 73.6  e1.elec 74.2
    array.amp_out 75.4
}
set rings {c0.vss c7.vss c10.vdd}

# rows: diffusion bottom, gate side, first diffusion x, source and drain channel, gate channel, devices
# A device is {name type w l gate nets}, with one net for each diffusion strip from the left.
# A dummy is {dummy type w l side}: tied to the rail through the channel on that side.
set rows {
    1.5 up 1.2 c0 c1 {
        {dummy n 1 4 outer}
        {xtail_1 n 1 4 nbias {vss tail vss tail vss tail vss tail vss}}
        {dummy n 1 4 outer}
    }
    4.3 down 1.2 c2 c1 {
        {dummy n 1 4 outer}
        {xtail_2 n 1 4 nbias {vss tail vss tail vss tail vss tail vss}}
        {dummy n 1 4 outer}
    }
    7.1 up 1.2 c2 c3 {
        {dummy n 1 4 outer}
        {xtail_3 n 1 4 nbias {vss tail vss tail vss tail vss tail vss}}
        {dummy n 1 4 outer}
    }
    9.9 down 1.2 c4 c3 {
        {dummy n 1 4 outer}
        {xtail_4 n 1 4 nbias {vss tail vss tail vss tail vss tail vss}}
        {dummy n 1 4 outer}
    }
    12.7 up 1.2 c4 c5 {
        {dummy n 1 4 outer}
        {xtail_5 n 1 4 nbias {vss tail vss tail vss tail vss tail vss}}
        {dummy n 1 4 outer}
    }
    17.3 down 8.485 c6 c5 {
        {dummy n 8 4 inner}
        {xin_p_a n 8 4 vref {drain_p tail}}
        {xin_m n 8 4 amp_in {tail drain_m tail}}
        {xin_p_b n 8 4 vref {tail drain_p}}
        {dummy n 8 4 inner}
    }
    28.9 up 2.4 c6 c7 {
        {xvcasp_sink n 1 4 nbias {vcasp vss}}
        {xvcasn n 0.42 8 vcasn {vcasn tail}}
        {dummy nl 8 2 inner}
        {xcasn_p nl 8 2 vcasn {mirror drain_p}}
        {xcasn_m nl 8 2 vcasn {drain_m amp_out}}
        {dummy nl 8 2 inner}
    }
    43.2 down 2.18 c8 c7 {
        {xvcasn_source pl 1 4 pbias {vdd vcasn}}
        {xvcasp_c pl 0.42 20 vcasp {vcasp vcasp_2}}
        {dummy pl 8 2 outer}
        {xcasp_p pl 8 2 vcasp {load_p mirror}}
        {xcasp_m pl 8 2 vcasp {amp_out load_m}}
        {dummy pl 8 2 outer}
    }
    54.8 up 1.08 c8 c9 {
        {dummy pl 8 4 outer}
        {xload_p pl 8 16 mirror {load_p vdd}}
        {xload_m pl 8 16 mirror {vdd load_m}}
        {dummy pl 8 4 outer}
    }
    65.2 down 2.18 c10 c9 {
        {xvcasp_a pl 0.42 20 vcasp {vcasp_1 vdd}}
        {xvcasp_b pl 0.42 20 vcasp {vcasp_2 vcasp_1}}
    }
    72.0 down 2.18 e1 e0 {
        {xleak p 0.42 12 prgate {amp_out elec}}
        {xreset pl 1 2 rst_b {amp_out elec}}
        {xdummy pl 0.5 2 rst {elec elec}}
    }
}

array set span {}

# devices
array set types {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}
set count 0
foreach {bottom side x channel gate_channel devices} $rows {
    set up [expr {$side eq "up"}]

    foreach device $devices {
        lassign $device name kind w l gate nets
        set type $types($kind)
        set pmos [string match p* $kind]
        set rail [expr {$pmos ? "vdd" : "vss"}]
        set fingers [expr {$name eq "dummy" ? 1 : [llength $nets] - 1}]
        if {$name eq "dummy"} { set name dummy[incr count] }
        set pitch [expr {$l + 0.29}]
        set right [expr {$x + $fingers * $pitch + 0.29}]
        set top [expr {$bottom + $w}]

        transistor $type $name $x $bottom $w $l $fingers $up

        # strips leave on the side away from the gate, gates on their own side
        set outer [expr {$up ? $bottom + 0.2 : $top - 0.2}]
        set inner [expr {$up ? $top + 0.25 : $bottom - 0.25}]
        if {[string match dummy* $name]} {
            set strap [dummy_strap $x $right $bottom $top $up]
            if {[lindex $device 4] eq "outer"} {
                drop $channel.$rail [expr {($x + $right) / 2}] $outer
            } else {
                drop $gate_channel.$rail [expr {($x + $right) / 2}] $strap
            }
        } else {
            finger_drops $x $l $nets $gate $channel $gate_channel $outer $inner
        }
        set x [expr {$right + 1.0}]
    }
}

# guard rings, rails and ties
rings_and_rails
box values {*}[lmap value $vref_ring {um $value}]
sky130::nwell_draw

# substrate tap through the pair's gate channel, which keeps the pair within 15 um of a tap (LU.2)
box values [um 0] [um 15.415] [um 48.8] [um 15.585]
sky130::subconn_draw

foreach bus {c2.vss c4.vss c5.vss c6.vss} {
    tie $bus 0
}
tie c8.vdd 0
tie c8.vdd 48.8

# verticals on metal3
vertical 1.2 {c6.vcasp c7.vcasp c8.vcasp c9.vcasp}
vertical 3.5 {c1.nbias c3.nbias c5.nbias c7.nbias}
vertical 7.2 {c6.vcasn c7.vcasn c8.vcasn}
vertical 17.0 {c0.tail c2.tail c4.tail c6.tail}
vertical 27.5 {c8.vcasp_2 c10.vcasp_2}
vertical 30.0 {c6.mirror c8.mirror c9.mirror}
vertical 38.5 {c6.amp_out c8.amp_out e1.amp_out array.amp_out}

# vref reaches the elec well, vss the capacitor array
set track(ring.vref) [lindex $vref_ring 1]
tie ring.vref 46.0
vertical 46.0 {c5.vref ring.vref}

# capacitor array, top row first: f feedback, p the injector pair, d dummy
# Feedback units are point symmetric about the pair's centre, and every dummy has both plates on vss.
set plan {
    {d d d d d d}
    {d f f f f d}
    {d d p p f d}
    {d f p p d d}
    {d f f f f d}
    {d d d d d d}
}
# Columns are 7.85 um apart so that every capm clears the next unit's metal3 by 1.34 um
# (Magic's capm.11), which merged plates of one net do not need.
set array_x -0.555
set array_y 76.8
set pitch_x 7.85
set pitch_y 6.6
set rows_count [llength $plan]
set columns_count [llength [lindex $plan 0]]

proc unit {row column} {
    global plan rows_count
    return [lindex $plan [expr {$rows_count - 1 - $row}] $column]
}

proc unit_x {column} {
    global array_x pitch_x
    return [expr {$array_x + $column * $pitch_x}]
}

proc unit_y {row} {
    global array_y pitch_y
    return [expr {$array_y + $row * $pitch_y}]
}

proc mim {name x y w l {coverage 100}} {
    box values [um $x] [um $y] [um $x] [um $y]
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params ccov $coverage
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
}

# unit from its lower left corner: bottom plate on metal3 (6.71 x 5.25 um with its contact
# column), top plate under a 4.46 um metal4 square, bottom plate's metal4 column at x 6.21 to 6.69
set feedback 0
set dummies 0
for {set row 0} {$row < $rows_count} {incr row} {
    for {set column 0} {$column < $columns_count} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        set kind [unit $row $column]
        switch $kind {
            f { set name xcf$feedback; incr feedback }
            d { set name dummy_cap[incr dummies] }
            p { continue }
        }
        mim $name $x $y 4.85 4.85

        # dummy plates shorted
        if {$kind eq "d"} {
            rect metal4 [expr {$x + 4.7}] [expr {$y + 2.2}] [expr {$x + 6.3}] [expr {$y + 3.05}]
        }

        # bottom plates of one net joined on metal3, clear of the column bars
        if {$column + 1 < $columns_count && [unit $row [expr {$column + 1}]] eq $kind} {
            rect metal3 [expr {$x + 6.71}] $y [unit_x [expr {$column + 1}]] [expr {$y + 5.25}]
        }
        if {$row + 1 < $rows_count && [unit [expr {$row + 1}] $column] eq $kind} {
            rect metal3 [expr {$x + 3.6}] [expr {$y + 5.25}] [expr {$x + 6.71}] [unit_y [expr {$row + 1}]]
        }
    }
}

# injector pair in the four middle cells: the square plate below, the narrow plate lying above it,
# both capm centred on the feedback units' centre of symmetry
# The generator takes w along x and LVS compares w and l, so the narrow plate is w 12.08 by
# l 2.2 here and in the schematic.
set square 7.14
set narrow_w 12.08
set narrow_l 2.2
set pair_gap 1.35
set centre_x [expr {([unit_x 2] + [unit_x 3]) / 2 + 2.625}]
set centre_y [expr {([unit_y 2] + [unit_y 3]) / 2 + 2.625}]
set square_x [expr {$centre_x - $square / 2 - 0.2}]
set square_y [expr {$centre_y - ($square + $narrow_l + 0.8 + $pair_gap) / 2}]
set narrow_x [expr {$centre_x - $narrow_w / 2 - 0.2}]
set narrow_y [expr {$square_y + $square + 0.4 + $pair_gap}]
# Magic counts the metal4 over a top plate, area and edges, as coupling to the bottom plate,
# which the top plate shields in silicon. The square's contact is narrowed (ccov) until that
# count equals the narrow plate's, so it cancels in the pair. Equal metal4 areas leave 0.39 fF
# more on plate, because the narrowed metal draws the full fringe along its long edges.
set square_contact 2.46
set square_coverage [expr {100.0 * $square_contact / ($square - 0.4)}]
mim xcinj $square_x $square_y $square $square $square_coverage
mim xcinj_b $narrow_x $narrow_y $narrow_w $narrow_l

# elec: top plates joined by column bars to one bus under the first active row and one over the
# last, and the pair through one bar across both top plates
# Each plate's bar reaches a feedback bar through a link of the same length along its outer edge,
# the links being point images of each other, so both plates see the same wiring to elec.
set bus_low [expr {[unit_y 0] + 5.925}]
set bus_high [expr {[unit_y 4] + 5.925}]
set bus_right [expr {[unit_x 4] + 3.025}]
set link_low [expr {[unit_y 1] + 5.925}]
set link_high [expr {[unit_y 3] + 5.925}]
set square_link_column 3
set narrow_link_column 2
rect metal4 -1.7 [expr {$bus_low - 0.3}] $bus_right [expr {$bus_low + 0.3}]
rect metal4 [expr {[unit_x 1] + 2.225}] [expr {$bus_high - 0.3}] $bus_right [expr {$bus_high + 0.3}]
for {set row 0} {$row < $rows_count} {incr row} {
    for {set column 0} {$column < $columns_count} {incr column} {
        if {[unit $row $column] ne "f"} continue
        set x [expr {[unit_x $column] + 2.225}]
        set y [unit_y $row]
        if {$row < $rows_count / 2} {
            set low [expr {$bus_low - 0.3}]
            set high [expr {$row == 1 && $column == $square_link_column ? $link_low + 0.3 : $y + 0.55}]
        } else {
            set low [expr {$row == 4 && $column == $narrow_link_column ? $link_high - 0.3 : $y + 4.7}]
            set high [expr {$bus_high + 0.3}]
        }
        rect metal4 $x $low [expr {$x + 0.8}] $high
    }
}
rect metal4 [expr {$centre_x - 0.4}] [expr {$link_low - 0.3}] [expr {[unit_x $square_link_column] + 3.025}] [expr {$link_low + 0.3}]
rect metal4 [expr {[unit_x $narrow_link_column] + 2.225}] [expr {$link_high - 0.3}] [expr {$centre_x + 0.4}] [expr {$link_high + 0.3}]
rect metal4 [expr {$centre_x - 0.4}] [expr {$link_low - 0.3}] [expr {$centre_x + 0.4}] [expr {$link_high + 0.3}]
at -1.5 $track(e1.elec) 0.14
sky130::via2_draw
touch e1.elec -1.5
at -1.5 74.7 0.16
sky130::via3_draw
rect metal3 -1.69 $track(e1.elec) -1.31 74.7
rect metal4 -1.7 74.5 -1.3 [expr {$bus_low + 0.3}]

# amp_out: from under the dummy row to a feedback unit's bottom plate, clear of its top plate,
# and on through the dummy above it to the upper group of units
set amp_out_x [expr {[unit_x 4] + 5.55}]
set amp_out_y [expr {[unit_y 1] + 2.625}]
set amp_out_top [expr {[unit_y 3] + 2.625}]
at $amp_out_x $amp_out_y 0.14
sky130::via2_draw
at $amp_out_x $amp_out_top 0.14
sky130::via2_draw
rect metal2 38.31 $track(array.amp_out) 38.69 [expr {$amp_out_y + 0.19}]
rect metal2 [expr {$amp_out_x - 0.19}] [expr {$amp_out_y - 0.19}] 38.69 [expr {$amp_out_y + 0.19}]
rect metal2 [expr {$amp_out_x - 0.19}] [expr {$amp_out_y - 0.19}] [expr {$amp_out_x + 0.19}] [expr {$amp_out_top + 0.19}]

# plate and plate_b: each from its own contact column into the channel between the third and
# fourth columns, plate down under the array and out to the right edge, plate_b up and out at the top
set plate_x [expr {[unit_x 3] + 5.55}]
set plate_via_x [expr {$square_x + $square + 0.7}]
set plate_via_y [expr {$square_y + 1.3}]
set plate_y 74.8
set plate_b_via_y [expr {$narrow_y + 1.3}]
set plate_b_y [expr {[unit_y 5] + 5.7}]
at $plate_via_x $plate_via_y 0.14
sky130::via2_draw
rect metal2 [expr {$plate_via_x - 0.19}] [expr {$plate_via_y - 0.19}] [expr {$plate_x + 0.19}] [expr {$plate_via_y + 0.19}]
rect metal2 [expr {$plate_x - 0.19}] [expr {$plate_y - 0.19}] [expr {$plate_x + 0.19}] [expr {$plate_via_y + 0.19}]
rect metal2 [expr {$plate_x - 0.19}] [expr {$plate_y - 0.19}] 49.0 [expr {$plate_y + 0.19}]
at $plate_x $plate_b_via_y 0.14
sky130::via2_draw
rect metal2 [expr {$plate_x - 0.19}] [expr {$plate_b_via_y - 0.19}] [expr {$plate_x + 0.19}] $plate_b_y

# vss to the dummy units
tie c7.vss 47.6
vertical 47.6 {c7.vss}
rect metal3 47.41 [lindex $nmos_ring 3] 47.79 [expr {[unit_y 0] + 1.0}]
rect metal3 [expr {[unit_x 5] + 6.5}] [expr {[unit_y 0] + 0.2}] 47.79 [expr {[unit_y 0] + 1.0}]

# signal ports reach the left edge on metal2
foreach bus {c5.nbias c5.amp_in c5.vref c6.drain_p c7.pbias e0.rst e0.rst_b e0.prgate} {
    touch $bus $left_edge
}

# tracks on metal2
foreach bus [array names span] {
    lassign $span($bus) low high
    rect metal2 [expr {$low - 0.2}] [expr {$track($bus) - 0.19}] [expr {$high + 0.2}] [expr {$track($bus) + 0.19}]
}

# port labels, then the probed inner nets
set index 0
set inside [expr {$left_edge + 0.2}]
foreach {port layer x y} [list \
    amp_in metal2 $inside $track(c5.amp_in) \
    vref metal2 $inside $track(c5.vref) \
    rst metal2 $inside $track(e0.rst) \
    rst_b metal2 $inside $track(e0.rst_b) \
    prgate metal2 $inside $track(e0.prgate) \
    drain_p metal2 $inside $track(c6.drain_p) \
    nbias metal2 $inside $track(c5.nbias) \
    pbias metal2 $inside $track(c7.pbias) \
    amp_out metal3 38.5 60.0 \
    elec metal2 21.775 $track(e1.elec) \
    plate metal2 48.7 $plate_y \
    plate_b metal2 $plate_x [expr {$plate_b_y - 0.2}] \
    vdd metal1 0.5 [lindex $pmos_ring 3] \
    vss metal1 0.5 [lindex $nmos_ring 1]] {
    at $x $y 0.13
    label $port c $layer
    port make [incr index]
}

foreach {net bus x} {tail c6.tail 22.0 drain_m c6.drain_m 24.27
                     mirror c6.mirror 25.0 load_p c8.load_p 20.0 load_m c8.load_m 40.0} {
    at $x $track($bus) 0.1
    label $net c metal2
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "chargeamp %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write chargeamp.gds
quit -noprompt
