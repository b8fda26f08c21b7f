source [file join [file dirname [info script]] trim_dac_common.tcl]

load trim_dac_flood -force

# spines, array side first
set spine_x(dacn) -1.4
foreach net {sink0 sink1 sink2 sink3 sink4 ref} step {1 2 3 4 5 6} {
    set spine_x($net) [expr {-1.4 - 0.8 * $step}]
}

set nmos_unit {
    kind sky130_fd_pr__nfet_01v8 params {w 1 l 8 guard 0 botc 0}
    width 8.58 pitch_x 9.0 pitch_y 3.2
    source_x 0.145 drain_x 8.435 stub_low 0.13 stub_high 1.13
    gate_x 4.29 gate_y 1.405 gate_top 1.52
    slots {0.95 0.45 -0.05 -0.55} rail {-1.4 -0.9}
    tap psd tap_contact psc spine_bottom -7.225
}
lassign [draw_array $nmos_unit sink dacn] right top

# switches under the array, bit 4 first
set levels {ref -2.1 sink4 -2.6 sink3 -3.1 sink2 -3.6 sink1 -4.1 sink0 -4.6}
set switch_y -6.0
set ground_y -7.0
set switch_end 0
foreach bit {4 3 2 1 0} place {0 1 2 3 4} {
    set x [expr {1.0 + 3.0 * $place}]
    device switch$bit sky130_fd_pr__nfet_01v8 $x $switch_y w 0.42 l 1 guard 0 topc 0 botc 1

    set ref_level [dict get $levels ref]
    via_vertical [expr {$x + 0.145}] $ref_level
    rect m1 [expr {$x + 0.03}] [expr {$switch_y + 0.86}] [expr {$x + 0.26}] $ref_level
    set sink_level [dict get $levels sink$bit]
    via_vertical [expr {$x + 1.435}] $sink_level
    rect m1 [expr {$x + 1.32}] [expr {$switch_y + 0.86}] [expr {$x + 1.55}] $sink_level
    line sink$bit $sink_level [expr {$x + 1.635}]

    label_at b$bit m1 [expr {$x + 0.79}] [expr {$switch_y + 0.165}]
    set switch_end [expr {$x + 0.345}]
}

# resistor, with ref at its right-hand bottom pad
set resistor_x -15.0
set resistor_y [expr {[dict get $levels ref] - 1.6}]
draw_resistor $resistor_x $resistor_y $ground_y
set ref_x [segment_x $resistor_x 7]
via_vertical $ref_x [dict get $levels ref]
rect m2 [expr {$ref_x - 0.2}] [expr {[dict get $levels ref] - 0.16}] $spine_x(ref) [expr {[dict get $levels ref] + 0.16}]
line ref [dict get $levels ref] $switch_end
label_at vref m1 [segment_x $resistor_x 0] [expr {$resistor_y + 1.6}]

tap_bar psd psc [expr {$resistor_x + 2.0}] [expr {1.0 + 3.0 * 4 + 2.0}] $ground_y

draw_spines

label_at ref m3 $spine_x(ref) [expr {[dict get $levels ref] + 1.0}]
label_at dacn m3 $spine_x(dacn) 10.0
label_at vss m1 -0.7 10.0

# vdd is a port of the schematic with nothing on it here
rect m1 0 [expr {$top + 0.6}] 2.0 [expr {$top + 1.0}]
label_at vdd m1 1.0 [expr {$top + 0.8}]

select top cell
gds write trim_dac_flood.gds
quit -noprompt
