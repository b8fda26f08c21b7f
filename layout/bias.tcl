load bias -force
source [file join [file dirname [info script]] bias_common.tcl]

set width 85.2

# input diode's five units between the sink strings' four, mirrored about the centre, with a
# dummy at each end
set mirror_row {
    {dummy n 1 4 vss}
    {xin_1 n 1 4 ibias {vss ibias}}
    {xpsink_a n 1 4 nbias {vss psink_mid}}
    {xin_2 n 1 4 ibias {vss ibias}}
    {xpsink_b n 1 4 nbias {psink_mid psink}}
    {xin_3 n 1 4 ibias {vss ibias}}
    {xpsink_d n 1 4 nbias {psink psink_mid}}
    {xin_4 n 1 4 ibias {ibias vss}}
    {xpsink_c n 1 4 nbias {psink_mid vss}}
    {xin_5 n 1 4 ibias {ibias vss}}
    {dummy n 1 4 vss}
}

# pbias diode strings, placed so that each string and each position along the strings has its
# centroid at the row's centre
set diode_row {
    {dummy pl 1 4 vdd}
    {xpdiode_2b pl 1 4 pbias {pdiode_2a pdiode_2b}}
    {xpdiode_3c pl 1 4 pbias {pdiode_3b pbias}}
    {xpdiode_1a pl 1 4 pbias {vdd pdiode_1a}}
    {xpdiode_3a pl 1 4 pbias {vdd pdiode_3a}}
    {xpdiode_1b pl 1 4 pbias {pdiode_1a pdiode_1b}}
    {xpdiode_2c pl 1 4 pbias {pbias pdiode_2b}}
    {xpdiode_1c pl 1 4 pbias {pbias pdiode_1b}}
    {xpdiode_2a pl 1 4 pbias {pdiode_2a vdd}}
    {xpdiode_3b pl 1 4 pbias {pdiode_3b pdiode_3a}}
    {dummy pl 1 4 vdd}
}

set unit_rows_x [expr {($width - 11 * 4.58 - 10 * 1.0) / 2}]
set sources_x [expr {($width - 2 * 16.58 - 1.0) / 2}]

set stack [list \
    nmos vss [list \
        {c0 {ibias psink_mid psink}} \
        [list up $unit_rows_x $mirror_row] \
        {c1 {ibias link nbias}} \
        {down 1.2 {
            {xrsink1 n 1 20 nbias {vss - rlow1}}
            {xrsink2 n 1 20 nbias {rlow2 - vss}}
        }} \
        {c2 {rlow1 rlow2 vss rgate psink pbias}} \
        {up 1.2 {
            {xrsink3 n 1 20 nbias {vss - rgate}}
            {xpcascode nl 2 1 vref {psink pbias}}
        }} \
        {c3 {nbias vref}}] \
    well vdd [list \
        {c4 {pdiode_1a pdiode_1b pdiode_2a pdiode_2b pdiode_3a pdiode_3b pbias}} \
        [list up $unit_rows_x $diode_row] \
        {c5 {pbias}} \
        [list down $sources_x {
            {xrsource1 pl 8 16 pbias {prwell1 vdd}}
            {xrsource2 pl 8 16 pbias {vdd prwell2}}
        }] \
        {c6 {prwell1 prwell2}}] \
    steps vref {rlow1 xrdown1 s1} \
    well prwell1 [list \
        {c7 {vss}} \
        [list up 1.2 [follower xrup1 prwell1 rlow1]] \
        {c8 {rlow1 rlow2}} \
        [list down 1.2 [step_down xrdown2_a prwell1 rlow2]] \
        {c9 {prwell1 rlow2}} \
        [list up 1.2 [step_down xrdown2_b prwell1 rlow2]] \
        {c10 {rlow2}} \
        [list down 1.2 [step_down xrdown2_c prwell1 rlow2]] \
        {c11 {prwell1 rlow2}} \
        [list up 1.2 [step_down xrdown2_d prwell1 rlow2]] \
        {c12 {rlow2}}] \
    well prwell2 [list \
        {c13 {vss}} \
        [list up 1.2 [follower xrup2 prwell2 rlow2]] \
        {c14 {rlow2 rgate}} \
        [list down 1.2 [step_down xrdown3_a prwell2 rgate]] \
        {c15 {prwell2 rgate}} \
        [list up 1.2 [step_down xrdown3_b prwell2 rgate]] \
        {c16 {rgate}} \
        [list down 1.2 [step_down xrdown3_c prwell2 rgate]] \
        {c17 {prwell2 rgate}} \
        [list up 1.2 [step_down xrdown3_d prwell2 rgate]] \
        {c18 {rgate}}]]

draw_stack 0 $width $stack
rail $track(c0.vss) $width
rail $track(c6.vdd) $width

# ties of inner tracks to their rings
foreach bus {c2.vss s1.vref c9.prwell1 c11.prwell1 c15.prwell2 c17.prwell2} {
    tie $bus 0
    tie $bus $width
}

# rlink: metal1 under the resistor marker between the ibias and nbias tracks, which are
# 1.2 um apart to leave the marker clear of both via pads
set link_x 6.0
set link_y [expr {($track(c1.ibias) + $track(c1.nbias)) / 2}]
rect metal1 [expr {$link_x - 0.25}] [expr {$track(c1.ibias) - 0.18}] [expr {$link_x + 0.25}] [expr {$track(c1.nbias) + 0.18}]
rect rmetal1 [expr {$link_x - 0.25}] [expr {$link_y - 0.25}] [expr {$link_x + 0.25}] [expr {$link_y + 0.25}]
foreach bus {c1.ibias c1.nbias} {
    at $link_x $track($bus) 0.13
    sky130::via1_draw
    touch $bus $link_x
}

# verticals on metal3
vertical 2.0 {c6.prwell1 c7.prwell1}
tie c7.prwell1 2.0
vertical 3.0 {c6.prwell2 c13.prwell2}
tie c13.prwell2 3.0
vertical 4.0 {c1.nbias c3.nbias}
vertical 5.0 {c3.vref s1_bottom.vref}
tie s1_bottom.vref 5.0
vertical 7.0 {c2.vss c7.vss c13.vss}
vertical 9.5 {c0.ibias c1.ibias}
vertical 76.5 {c0.psink c2.psink}
vertical 80.0 {c2.pbias c4.pbias c5.pbias}
vertical 82.0 {c2.rlow1 s1_low.rlow1 s1_high.rlow1 c8.rlow1}
vertical 83.0 {c2.rlow2 c8.rlow2 c9.rlow2 c10.rlow2 c11.rlow2 c12.rlow2 c14.rlow2}
vertical 84.0 {c2.rgate c14.rgate c15.rgate c16.rgate c17.rgate c18.rgate}

# signal ports reach the left edge on metal2
foreach bus {c1.ibias c1.nbias c5.pbias c3.vref c6.prwell1 c6.prwell2} {
    touch $bus $left_edge
}
draw_tracks

set inside [expr {$left_edge + 0.2}]
port_labels [list \
    ibias metal2 $inside $track(c1.ibias) \
    nbias metal2 $inside $track(c1.nbias) \
    pbias metal2 $inside $track(c5.pbias) \
    vref metal2 $inside $track(c3.vref) \
    prwell1 metal2 $inside $track(c6.prwell1) \
    prwell2 metal2 $inside $track(c6.prwell2) \
    vdd metal1 [expr {$width - 4.0}] $track(c6.vdd) \
    vss metal1 [expr {$width - 4.0}] $track(c0.vss)]

finish bias
