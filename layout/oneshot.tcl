load oneshot -force
source [file join [file dirname [info script]] events_common.tcl]

# Ramp capacitor side in um: 10 nA into about 150 fF reaches the inverter threshold in about
# 10 us, which is the refractory time. The plates' wiring follows this side.
set ramp_side 8.6

set columns {
    {join rst}
    {rst_b {xpr3 0.84 0.15 1 {rst vdd}} {xnr3 0.42 0.15 1 {rst vss}}}
    {cal_reset {xpr2 0.84 0.15 1 {vdd rst_b_mid}} {xnr2 0.42 0.15 1 {rst_b vss}}}
    {latched {xpr1 0.84 0.15 1 {rst_b_mid rst_b}} {xnr1 0.42 0.15 1 {rst_b vss}}}
    {latched {xps1 0.84 0.15 1 {vdd start_b}} {xns1 0.42 0.15 1 {start_b ns1}}}
    {idle {xps2 0.84 0.15 1 {start_b vdd}} {xns2 0.42 0.15 1 {ns1 vss}}}
    {trip_ebb {xpi2 0.84 0.15 1 {vdd pi1}} {xni2 0.42 0.15 1 {idle vss}}}
    {trip_flood {xpi1 0.84 0.15 1 {pi1 idle}} {xni1 0.42 0.15 1 {vss idle}}}
    {start_b {xpd1 0.84 0.15 1 {vdd hold_off}} {xnd1 0.42 0.15 1 {hold_off slow_sink}}}
    {nbias - {xnd1s 1 4 1 {slow_sink vss}}}
    {hold_off {xpd2 0.84 0.15 1 {vdd ramp_reset}} {xnd2 0.42 0.15 1 {vss ramp_reset}}}
    {pbias {xpsrc 1 4 1 {vdd ramp_top} pfet_01v8_lvt} -}
    {ramp_reset {xpsw 0.84 0.15 1 {ramp_top ramp}} {xndis 0.42 0.15 1 {vss ramp}}}
    {ramp {xpt1 0.42 2 1 {vdd ramp_b}} {xnt1 0.42 2 1 {vss ramp_b}}}
    {ramp_b {xpt2 0.84 0.15 1 {vdd clear}} {xnt2 0.42 0.15 1 {vss clear}}}
    {join clear}
}
array set track {
    lo.hold_off 0  lo.idle 0  lo.latched 0  lo.ramp 0  lo.rst 0
    lo.ramp_b 1  lo.ramp_reset 1  lo.rst_b 1  lo.start_b 1
    lo.clear 2
    hi.ramp_b 0  hi.ramp_reset 0  hi.rst 0  hi.start_b 0
    hi.clear 1  hi.hold_off 1  hi.idle 1  hi.ramp 1  hi.rst_b 1
}
set upper {}

draw_rows

# ramp capacitor right of the rows, top plate (ramp) on metal4, bottom plate (vss) on metal3
# The ramp's metal3 stays 1.6 um left of the plate, beyond the 1.34 um of Magic's capm.11.
set ramp_x [expr {$right_edge + 0.2}]
set cap_x [expr {$ramp_x + 1.6}]
set cap_y 0.6
set cap_right [expr {$cap_x + $ramp_side + 1.86}]
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w $ramp_side
dict set params l $ramp_side
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcramp {*}$params

set plate_y [expr {$cap_y + 0.3 + $ramp_side / 2}]
rect metal4 [expr {$ramp_x - 0.21}] [expr {$plate_y - 0.3}] [expr {$cap_x + 0.9}] [expr {$plate_y + 0.3}]
via3_at $ramp_x $plate_y
vertical $ramp_x [list [track_y lo.ramp]]
rect metal3 [expr {$ramp_x - 0.19}] [track_y lo.ramp] [expr {$ramp_x + 0.19}] $plate_y
touch lo.ramp $ramp_x

set ground_x [expr {$cap_right - 0.6}]
rect metal3 [expr {$ground_x - 0.19}] [expr {$vss_y - 0.19}] [expr {$ground_x + 0.19}] [expr {$cap_y + 0.2}]
via2_at $ground_x $vss_y
via1_at $ground_x $vss_y

draw_tracks
draw_rails [expr {$cap_right + 0.2}]

foreach port {trip_flood trip_ebb cal_reset nbias pbias} {
    stack_label $port
}
foreach port {clear rst} {
    join_label $port
}
foreach port {latched rst_b} {
    vertical_label $port
}
rail_labels
vertical_label idle 0

finish oneshot
