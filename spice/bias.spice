.subckt bias ibias nbias pbias vref prwell1 prwell2 vdd vss

* input diode, five units for 50 nA
xin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9

* nbias is the input diode's node
rlink ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5

* pbias sink, one unit as two strings of two for matching
xpsink_a psink_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsink_b psink nbias psink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsink_c psink_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsink_d psink nbias psink_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode on vref holds the sink's drain near the input diode's
xpcascode pbias vref psink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* pbias diode, one unit as three strings of three
* the lvt pmos matches poorly, and every pbias consumer takes its error
xpdiode_1a pdiode_1a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_1b pdiode_1b pbias pdiode_1a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_1c pbias pbias pdiode_1b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_2a pdiode_2a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_2b pdiode_2b pbias pdiode_2a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_2c pbias pbias pdiode_2b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_3a pdiode_3a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_3b pdiode_3b pbias pdiode_3a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode_3c pbias pbias pdiode_3b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pseudo-resistor gate chain at rest, a replica of the amplifier's chain
* with vref in place of amp_out. Its follower sources are the wells of the
* amplifier's followers, so both chains agree at rest and the amplifier's
* followers see a fixed well when amp_out moves.

* first step down, 1.5 nA from two long units in series
xrdown1 rlow1 rlow1 vref vref sky130_fd_pr__pfet_01v8 w=8.401 l=16 nf=20 ad=2.44 as=2.44 pd=22.4 ps=22.4
xrsink1a rlow1 nbias rsink1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsink1b rsink1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first follower, long source for matching
xrsource1 prwell1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrup1 vss rlow1 prwell1 prwell1 sky130_fd_pr__pfet_01v8 w=1.681 l=16 nf=4 ad=0.49 as=0.49 pd=4.5 ps=4.5

* second step down
xrdown2 rlow2 rlow2 prwell1 prwell1 sky130_fd_pr__pfet_01v8 w=8.401 l=16 nf=20 ad=2.44 as=2.44 pd=22.4 ps=22.4
xrsink2a rlow2 nbias rsink2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsink2b rsink2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second follower
xrsource2 prwell2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrup2 vss rlow2 prwell2 prwell2 sky130_fd_pr__pfet_01v8 w=1.681 l=16 nf=4 ad=0.49 as=0.49 pd=4.5 ps=4.5

* last step down, loads prwell2 as the amplifier's last step loads its follower
xrdown3 rgate rgate prwell2 prwell2 sky130_fd_pr__pfet_01v8 w=8.401 l=16 nf=20 ad=2.44 as=2.44 pd=22.4 ps=22.4
xrsink3a rgate nbias rsink3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsink3b rsink3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
