load vtoi -force
source [file join [file dirname [info script]] vtoi_common.tcl]

set miller_side 14

# rings (x1 y1 x2 y2), and tracks by channel (y in um)
set nmos_ring {0 0 88.2 21.2}
set pmos_ring {0 23.0 88.2 41.0}
set left_edge -7.0
array set track {
    c0.vss 0  c0.dacn 0.9
    c1.dacn 3.4  c1.copyn 4.0
    c2.copyn 6.5  c2.dacp 7.1  c2.vss 7.7
    c3.copyn 10.2
    c4.copyn 12.7  c4.dacp 13.3  c4.vss 13.9  c4.mirror 14.5  c4.tail 15.1  c4.drive 15.7
    c5.nbias 19.2  c5.vref 19.8  c5.sense 20.4
    c5p.drive 23.7  c5p.mirror 24.3
    c6.replica 29.8  c6.dacn 30.4  c6.copyn 31.0  c6.mirror 31.6  c6.drive 32.2  c6.vdd 32.8  c6.dacp 33.4
    c7.dacp 36.9
    c8.dacp 40.4  c8.vdd 41.0
    top.drive 42.0  top.replica 42.6
}
set rings {c0.vss c8.vdd}

# Where two rows share a channel, the lower row's own tracks lie below the shared one and the
# upper row's above it, so that drops from the two rows never cross.
# Every diode sits in the row of its copies: copyn fingers at the middle of the outer copy rows,
# dacp fingers at their ends and through the middle row. The amplifier's loads sit over its input
# pair, since every femtofarad on mirror costs phase margin.
set rows {
    1.5 up 1.2 c0 c1 {
        {dummy n 1 8}
        {xsink_diode n 1 8 dacn {vss dacn vss dacn vss dacn vss dacn vss}}
        {dummy n 1 8}
    }
    4.9 down 1.2 c2 c1 {
        {dummy n 1 8}
        {xcopy_low n 1 8 copyn {vss dacp vss copyn vss copyn vss dacp vss}}
        {dummy n 1 8}
    }
    8.3 up 1.2 c2 c3 {
        {dummy n 1 8}
        {xsink_copy n 1 8 copyn {vss dacp vss dacp vss dacp vss dacp vss}}
        {dummy n 1 8}
    }
    11.1 down 1.2 c4 c3 {
        {dummy n 1 8}
        {xcopy_high n 1 8 copyn {vss dacp vss copyn vss copyn vss dacp vss}}
        {dummy n 1 8}
    }
    16.3 up 1.2 c4 c5 {
        {dummy n 2 2}
        {xin_ref n 2 2 vref {drive tail}}
        {xin_sense n 2 2 sense {tail mirror}}
        {dummy n 2 2}
        {xtail n 1 4 nbias {tail vss}}
    }
    25.2 down 1.2 c6 c5p {
        {dummy pl 1 4}
        {gap 0.5}
        {xload pl 1 4 mirror {mirror vdd drive}}
        {dummy pl 1 4}
        {gap 1.4}
        {dummy pl 4 8}
        {xpass1 pl 4 8 drive {replica vdd}}
        {xcopy pl 4 8 drive {vdd dacn}}
        {xcopy_source pl 4 8 drive {copyn vdd}}
        {xpass2 pl 4 8 drive {vdd replica}}
        {dummy pl 4 8}
    }
    34.0 up 1.2 c6 c7 {
        {dummy p 2 8}
        {xsource_low p 2 8 dacp {vdd dacp vdd dacp vdd dacp vdd dacp vdd}}
        {dummy p 2 8}
    }
    37.8 down 1.2 c8 c7 {
        {dummy p 2 8}
        {xsource_high p 2 8 dacp {vdd dacp vdd dacp vdd dacp vdd dacp vdd}}
        {dummy p 2 8}
    }
}

# devices, guard rings, rails and ties
draw_rows $rows
rings_and_rails
foreach bus {c2.vss c4.vss c6.vdd} {
    tie $bus 0
    tie $bus [lindex $nmos_ring 2]
}

# replica and zero resistor, one chain in two banks
# The lower bank starts at its right-hand end: eight segments from zero to replica, then ten units.
# The upper bank carries the last ten units from its left-hand end to ground at the right.
set bank_low_y 44.5
set bank_high_y 85.7
resistor_bank resistor_low 0 $bank_low_y 88
resistor_bank resistor_high 0 $bank_high_y 80

set zero_x [segment_x 0 87]
set replica_x [segment_x 0 80]
set link_x [segment_x 0 0]
set pad_low [expr {$bank_low_y + 1.6}]
set pad_high [expr {$bank_high_y + 1.6}]
foreach x [list $zero_x $replica_x $link_x] {
    via1_at $x $pad_low
}
via1_at $link_x $pad_high

# bank link on metal2, outside the left edge of both rings
rect metal2 -1.36 [expr {$pad_low - 0.16}] $link_x [expr {$pad_low + 0.16}]
rect metal2 -1.36 [expr {$pad_low - 0.16}] -1.04 [expr {$pad_high + 0.16}]
rect metal2 -1.36 [expr {$pad_high - 0.16}] $link_x [expr {$pad_high + 0.16}]

# chain end to the upper bank's ring
set end_x [segment_x 0 79]
rect metal1 [expr {$end_x - 0.125}] $bank_high_y [expr {$end_x + 0.125}] [expr {$bank_high_y + 0.9}]

# replica down to its track
rect metal2 [expr {$replica_x - 0.16}] $track(top.replica) [expr {$replica_x + 0.16}] $pad_low
touch top.replica $replica_x

# vss on metal1 down the left side: rail, both resistor rings
rect metal1 -1.4 -0.2 -1.0 [expr {$bank_high_y + 0.145}]
rect metal1 -1.4 -0.2 0.5 0.2
foreach y [list $bank_low_y $bank_high_y] {
    rect metal1 -1.4 [expr {$y - 0.145}] 0.6 [expr {$y + 0.145}]
}

# miller capacitor beside the lower bank, top plate to drive on metal4 from the left, bottom
# plate to zero through a metal3 stub under its contact column
set mim_x 76.0
set mim_y 47.0
mim xmiller $mim_x $mim_y $miller_side $miller_side
set plate_middle [expr {$mim_y + 0.2 + $miller_side / 2.0}]
set drive_x 74.3
via2_at $drive_x $track(top.drive)
touch top.drive $drive_x
rect metal3 [expr {$drive_x - 0.19}] [expr {$track(top.drive) - 0.19}] [expr {$drive_x + 0.19}] [expr {$plate_middle + 0.2}]
via3_at $drive_x $plate_middle
rect metal4 [expr {$drive_x - 0.2}] [expr {$plate_middle - 0.3}] [expr {$mim_x + 0.7}] [expr {$plate_middle + 0.3}]

set stub_x [expr {$mim_x + $miller_side + 1.6}]
rect metal3 [expr {$stub_x - 0.24}] [expr {$pad_low - 0.3}] [expr {$stub_x + 0.24}] [expr {$mim_y + 0.1}]
via2_at $stub_x $pad_low
rect metal2 $zero_x [expr {$pad_low - 0.16}] [expr {$stub_x + 0.19}] [expr {$pad_low + 0.16}]

# spines on metal3
spine replica -2.2 {c6.replica top.replica}
spine dacn -3.0 {c0.dacn c1.dacn c6.dacn}
spine copyn -3.8 {c1.copyn c2.copyn c3.copyn c4.copyn c6.copyn}
spine dacp -4.6 {c2.dacp c4.dacp c6.dacp c7.dacp c8.dacp}
spine mirror -5.4 {c4.mirror c5p.mirror c6.mirror}
spine drive -6.2 {c4.drive c5p.drive c6.drive top.drive}

# gate ports reach the left edge on metal2
foreach bus {c5.nbias c5.vref c5.sense} {
    touch $bus $left_edge
}

draw_tracks

# port labels
set inside [expr {$left_edge + 0.2}]
port_label vref metal2 $inside $track(c5.vref)
port_label sense metal2 $inside $track(c5.sense)
port_label replica metal3 -2.2 36.0
port_label nbias metal2 $inside $track(c5.nbias)
# pbias is a port of the schematic with nothing on it here
port_label pbias metal2 $inside 25.2
port_label dacn metal3 -3.0 15.0
port_label dacp metal3 -4.6 20.0
port_label vdd metal1 1.0 [lindex $pmos_ring 3]
port_label vss metal1 1.0 [lindex $nmos_ring 1]

report_size vtoi
gds write vtoi.gds
quit -noprompt
