.subckt event_latch trip_flood trip_ebb blank clear flood ebb latched vdd vss

* blank, active low
xpb blank_b blank vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb blank_b blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clear, active low, also held by blank
* Blank holds both latches cleared, not only their sets, so that they leave power-up and calibration empty.
xpc1 clear_mid clear vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc2 clear_b blank clear_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc1 clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc2 clear_b blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flood set, nand3 of trip, not blank and ebb idle
xpsf1 set_flood_b trip_flood vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsf2 set_flood_b blank_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsf3 set_flood_b ebb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsf1 set_flood_b trip_flood sf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsf2 sf1 blank_b sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsf3 sf2 ebb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flood latch, set dominant
xphf hold_flood_b flood_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphc hold_flood_b clear_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhf hold_flood_b flood_q hf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhc hf1 clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqf1 flood_q set_flood_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpqf2 flood_q hold_flood_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnqf1 flood_q set_flood_b qf1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnqf2 qf1 hold_flood_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpif flood_b flood_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnif flood_b flood_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ebb set
xpse1 set_ebb_b trip_ebb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpse2 set_ebb_b blank_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpse3 set_ebb_b flood_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnse1 set_ebb_b trip_ebb se1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnse2 se1 blank_b se2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnse3 se2 flood_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ebb latch
xphe hold_ebb_b ebb_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xphce hold_ebb_b clear_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnhe hold_ebb_b ebb_q he1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnhce he1 clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpqe1 ebb_q set_ebb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpqe2 ebb_q hold_ebb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnqe1 ebb_q set_ebb_b qe1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnqe2 qe1 hold_ebb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpie ebb_b ebb_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnie ebb_b ebb_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* either latch set
xpl1 latched flood_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpl2 latched ebb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnl1 latched flood_b nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnl2 nl1 ebb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pin drivers, 100 fF loads
xpdf flood flood_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xndf flood flood_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpde ebb ebb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnde ebb ebb_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends event_latch
