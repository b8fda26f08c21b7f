source [file join [file dirname [info script]] trim_dac_common.tcl]

load trim_dac_ebb -force

# spines, array side first
set spine_x(dacp) -1.4
foreach net {source0 source1 source2 source3 source4 ref} step {1 2 3 4 5 6} {
    set spine_x($net) [expr {-1.4 - 0.8 * $step}]
}

set pmos_unit {
    kind sky130_fd_pr__pfet_01v8 params {w 2 l 8 guard 0 botc 0}
    width 8.94 pitch_x 9.2 pitch_y 3.4
    source_x 0.325 drain_x 8.615 stub_low 0.31 stub_high 2.31
    gate_x 4.47 gate_y 2.63 gate_top 2.745
    slots {2.05 1.55 1.05 0.55} rail {-0.45 0.05}
    tap nsd tap_contact nsc spine_bottom -5.65
}
lassign [draw_array $pmos_unit source dacp] right top

# switches under the array, each over its inverter, bit 4 first
set levels {ref -1.2 source4 -1.7 source3 -2.2 source2 -2.7 source1 -3.2 source0 -3.7}
set switch_y -5.0
set supply_y -5.425
set inverter_p_y -7.2
set inverter_n_y -8.4
set ground_y -9.175
set switch_end 0
foreach bit {4 3 2 1 0} place {0 1 2 3 4} {
    set x [expr {1.0 + 3.0 * $place}]
    device switch$bit sky130_fd_pr__pfet_01v8 $x $switch_y w 0.42 l 1 guard 0 topc 0 botc 1

    set ref_level [dict get $levels ref]
    via_vertical [expr {$x + 0.325}] $ref_level
    rect m1 [expr {$x + 0.21}] [expr {$switch_y + 0.92}] [expr {$x + 0.44}] $ref_level
    set source_level [dict get $levels source$bit]
    via_vertical [expr {$x + 1.615}] $source_level
    rect m1 [expr {$x + 1.5}] [expr {$switch_y + 0.92}] [expr {$x + 1.73}] $source_level
    line source$bit $source_level [expr {$x + 1.815}]
    set switch_end [expr {$x + 0.525}]

    # inverter, gates facing each other across the well edge
    set xi [expr {$x + 0.645}]
    device invert_p$bit sky130_fd_pr__pfet_01v8 $xi $inverter_p_y w 0.42 l 0.15 guard 0 topc 0 botc 1
    device invert_n$bit sky130_fd_pr__nfet_01v8 [expr {$xi + 0.18}] $inverter_n_y w 0.42 l 0.15 guard 0 topc 1 botc 0
    rect m1 [expr {$xi + 0.4}] [expr {$inverter_n_y + 0.71}] [expr {$xi + 0.69}] [expr {$inverter_p_y + 0.295}]
    label_at b$bit m1 [expr {$xi + 0.545}] [expr {$inverter_n_y + 0.9}]

    rect m1 [expr {$xi + 0.65}] [expr {$inverter_p_y + 0.92}] [expr {$xi + 0.88}] [expr {$supply_y - 0.225}]
    rect m1 [expr {$xi + 0.65}] [expr {$ground_y + 0.225}] [expr {$xi + 0.88}] [expr {$inverter_n_y + 0.13}]

    # inverter output up to the switch gate
    set drain_x [expr {$xi + 0.325}]
    rect m1 [expr {$xi + 0.21}] [expr {$inverter_p_y + 0.92}] [expr {$xi + 0.44}] -6.0
    via_vertical $drain_x -6.0
    rect m1 [expr {$xi + 0.21}] -8.6 [expr {$xi + 0.44}] [expr {$inverter_n_y + 0.13}]
    via_vertical $drain_x -8.6
    via_horizontal $drain_x [expr {$switch_y + 0.18}]
    rect m2 [expr {$drain_x - 0.13}] -8.76 [expr {$drain_x + 0.13}] [expr {$switch_y + 0.34}]
}

# well over the array, the switches and the inverters' pmos
rect nwell -0.3 -0.8 [expr {$right + 0.3}] [expr {$top + 0.1}]
rect nwell -0.3 $inverter_p_y 15.3 -0.8

rect m1 -1.0 [expr {$supply_y - 0.225}] 0.2 [expr {$supply_y + 0.225}]
tap_bar nsd nsc 0.0 15.0 $supply_y

# resistor, with ref at its right-hand bottom pad
set resistor_x -15.0
set resistor_y [expr {[dict get $levels ref] - 1.6}]
draw_resistor $resistor_x $resistor_y $ground_y
set ref_x [segment_x $resistor_x 7]
via_vertical $ref_x [dict get $levels ref]
rect m2 [expr {$ref_x - 0.2}] [expr {[dict get $levels ref] - 0.16}] $spine_x(ref) [expr {[dict get $levels ref] + 0.16}]
line ref [dict get $levels ref] $switch_end
label_at vref m1 [segment_x $resistor_x 0] [expr {$resistor_y + 1.6}]

tap_bar psd psc [expr {$resistor_x + 2.0}] 15.0 $ground_y

draw_spines

label_at ref m3 $spine_x(ref) [expr {[dict get $levels ref] + 1.0}]
label_at dacp m3 $spine_x(dacp) 10.0
label_at vdd m1 -0.7 10.0
label_at vss m1 10.0 $ground_y

select top cell
gds write trim_dac_ebb.gds
quit -noprompt
