.subckt oneshot latched trip_flood trip_ebb cal_reset clear rst rst_b nbias pbias vdd vss

* both comparators idle
xpi1 idle trip_flood pi1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpi2 pi1 trip_ebb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni1 idle trip_flood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni2 idle trip_ebb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start once latched and idle
xps1 start_b latched vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xps2 start_b idle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns1 start_b latched ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns2 ns1 idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp reset, released at once and applied a few hundred ns late
* The delay sets the width of the clear pulse. Without it the pulse lasts only the few gate delays
* of the loop through the latch, and the latch can end up set again.
xpd1 hold_off start_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd1 hold_off start_b slow_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1s slow_sink nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 ramp_reset hold_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd2 ramp_reset hold_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* starved ramp, 10 nA into 150 fF reaches the inverter threshold in about 10 us
xpsrc ramp_top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsw ramp ramp_reset ramp_top vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xndis ramp ramp_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* threshold detect
* long channels limit the crossover current while the ramp passes mid-rail
xpt1 ramp_b ramp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnt1 ramp_b ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 clear ramp_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnt2 clear ramp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier reset, latched or calibration
xpr1 rst_b latched rst_b_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpr2 rst_b_mid cal_reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr1 rst_b latched vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr2 rst_b cal_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr3 rst rst_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr3 rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends oneshot
