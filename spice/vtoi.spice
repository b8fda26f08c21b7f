* the loop's sense input is a port of its own, joined to replica one level up, so that a
* testbench can break the loop on the drawn cell
.subckt vtoi vref sense replica nbias pbias dacn dacp vdd vss

* error amplifier, one bias unit of tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_ref drive vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_sense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device, 25 nA into the replica, lvt to keep its gate above the amplifier's tail at slow
xpass1 replica drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass2 replica drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation, the resistor moves the right-half-plane zero out of band
xmiller drive zero sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* zero resistor, one dac unit
* Drawn as the dac resistor is, in eight series segments of 33.9 um, and written here as one unit,
* which LVS merges the segments into. Each segment is a nonlinear model of its own, so the schematic
* carries 21 of them rather than 168.
xzero zero replica vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2

* replica, 20 units of the dac resistor
xr1 replica r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr8 r7 r8 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr9 r8 r9 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr10 r9 r10 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr11 r10 r11 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr12 r11 r12 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr13 r12 r13 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr14 r13 r14 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr15 r14 r15 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr16 r15 r16 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr17 r16 r17 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr18 r17 r18 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr19 r18 r19 vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2
xr20 r19 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=271.2

* sink reference, half the replica current into 8 dac units
xcopy dacn drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit rows typed by dac_units.py, one mismatch draw each
xsink_diode_1 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_2 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_3 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_4 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_5 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_6 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_7 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_8 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source reference, 16 dac units
* A flood bit kicks dacn through the gate-drain capacitance of its units, and dacn recovers with
* about 10 us. The copy rows take their gates from a diode of their own so that dacp stays still.
* one pass unit, half the replica current as in xcopy
xcopy_source copyn drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight units as on dacn
xcopy_diode_1 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_2 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_3 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_4 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_5 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_6 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_7 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_8 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 units for the full replica current, because the ebb dac gates start near vdd after power-up
* and slew down at this current, settling within 150 us of the supply ramp
xsink_copy_1 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_2 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_3 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_4 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_5 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_6 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_7 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_8 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_9 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_10 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_11 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_12 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_13 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_14 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_15 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_16 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_diode_1 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_2 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_3 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_4 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_5 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_6 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_7 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_8 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_9 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_10 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_11 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_12 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_13 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_14 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_15 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_16 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vtoi
