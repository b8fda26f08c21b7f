.subckt logic_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends logic_buffer
