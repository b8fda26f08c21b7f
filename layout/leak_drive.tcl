load leak_drive -force
source [file join [file dirname [info script]] bias_common.tcl]

set width 85.2
set sources_x [expr {($width - 2 * 16.58 - 1.0) / 2}]

set stack [list \
    well vdd [list \
        {c0 {prhigh1 prhigh2}} \
        [list up $sources_x {
            {xupsource1 pl 8 16 pbias {prhigh1 vdd}}
            {xupsource2 pl 8 16 pbias {vdd prhigh2}}
        }] \
        {c1 {pbias}}] \
    nmos vss [list \
        {c2 {prgate balance}} \
        {up 1.2 {
            {xbalance n 0.9 20 nbias {vss - balance}}
            {xsink3 n 1 20 nbias {vss - prgate}}
        }} \
        {c3 {nbias}} \
        {down 1.2 {
            {xsink1 n 1 20 nbias {vss - prlow1}}
            {xsink2 n 1 20 nbias {prlow2 - vss}}
        }} \
        {c4 {prlow2 prlow1}}] \
    steps amp_out {prlow1 xdown1 s1} \
    well prwell1 [list \
        {c5 {vss prhigh1}} \
        [list up 1.2 [follower xup1 prhigh1 prlow1]] \
        {c6 {prlow1}}] \
    steps prhigh1 {prlow2 xdown2 s2} \
    well prwell2 [list \
        {c7 {vss prhigh2}} \
        [list up 1.2 [follower xup2 prhigh2 prlow2]] \
        {c8 {prlow2}}] \
    steps prhigh2 {prgate xdown3 s3}]

draw_stack 0 $width $stack
rail $track(c0.vdd) $width
rail $track(c2.vss) $width

# ties of inner tracks to their rings
foreach bus {s1.amp_out s2.prhigh1 s3.prhigh2} {
    tie $bus 0
    tie $bus $width
}
foreach bus {c5.prwell1 c7.prwell2} {
    tie $bus 0
}

# verticals on metal3
# prlow1 rises straight from its sink into the islands above. Its capacitance to any net but
# amp_out slows the amplifier's settling, because xdown1 couples prlow1 tightly to amp_out.
vertical 2.0 {c0.prhigh1 c5.prhigh1 s2_bottom.prhigh1}
tie s2_bottom.prhigh1 2.0
vertical 3.0 {c0.prhigh2 c7.prhigh2 s3_bottom.prhigh2}
tie s3_bottom.prhigh2 3.0
vertical 7.0 {c4.vss c5.vss c7.vss}
tie c4.vss 7.0
vertical 42.5 {c4.prlow1 s1_low.prlow1 s1_high.prlow1 c6.prlow1}
vertical 83.0 {c4.prlow2 s2_low.prlow2 s2_high.prlow2 c8.prlow2}
vertical 84.0 {c2.prgate s3_low.prgate s3_high.prgate}

# signal ports reach the left edge on metal2
foreach bus {s1.amp_out c2.prgate c2.balance c3.nbias c1.pbias c5.prwell1 c7.prwell2} {
    touch $bus $left_edge
}
draw_tracks

set inside [expr {$left_edge + 0.2}]
port_labels [list \
    amp_out metal2 $inside $track(s1.amp_out) \
    prgate metal2 $inside $track(c2.prgate) \
    balance metal2 $inside $track(c2.balance) \
    nbias metal2 $inside $track(c3.nbias) \
    pbias metal2 $inside $track(c1.pbias) \
    prwell1 metal2 $inside $track(c5.prwell1) \
    prwell2 metal2 $inside $track(c7.prwell2) \
    vdd metal1 [expr {$width - 4.0}] $track(c0.vdd) \
    vss metal1 [expr {$width - 4.0}] $track(c2.vss)]

finish leak_drive
