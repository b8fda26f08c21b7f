.subckt leak_drive amp_out prgate balance nbias pbias prwell1 prwell2 vdd vss

* pseudo-resistor gate chain: down, follower up, down, follower up, down
* The followers' wells are held by the replica in the bias block, so each
* follower passes 1/n of its input and the gate moves by about 0.6 of
* amp_out's excursion. That makes the leak an odd function of amp_out - vref,
* equal for flood and ebb. The three steps down less the two steps up set the
* gate at rest, and track the pseudo-resistor over process and temperature.
* Each step down is 1.5 nA from two long units in series.
xdown1 prlow1 prlow1 amp_out amp_out sky130_fd_pr__pfet_01v8 w=8.401 l=16 nf=20 ad=2.44 as=2.44 pd=22.4 ps=22.4
xsink1a prlow1 nbias sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1b sink1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* balance sink on the amplifier's other input branch
* The first step draws its 1.5 nA from amp_out, which the amplifier supplies with about 0.3 mV of
* input offset. The junctions on elec and the sensor draw that offset through the pseudo-resistor,
* which moves amp_out's rest 20 to 60 times as far at 70 C. A copy of the first step's sink on the
* other branch cancels it. It is 10% narrower, which also takes out the amplifier's own offset of
* about +30 uV at 70 C, where that gain is largest.
xbalance_a balance nbias balance_mid vss sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.26 as=0.26 pd=2.38 ps=2.38
xbalance_b balance_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=20 ad=0.26 as=0.26 pd=2.38 ps=2.38

* first follower, long source for matching
xupsource1 prhigh1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xup1 vss prlow1 prhigh1 prwell1 sky130_fd_pr__pfet_01v8 w=1.681 l=16 nf=4 ad=0.49 as=0.49 pd=4.5 ps=4.5

* second step down
xdown2 prlow2 prlow2 prhigh1 prhigh1 sky130_fd_pr__pfet_01v8 w=8.401 l=16 nf=20 ad=2.44 as=2.44 pd=22.4 ps=22.4
xsink2a prlow2 nbias sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2b sink2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second follower
xupsource2 prhigh2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xup2 vss prlow2 prhigh2 prwell2 sky130_fd_pr__pfet_01v8 w=1.681 l=16 nf=4 ad=0.49 as=0.49 pd=4.5 ps=4.5

* last step down, to the gate
xdown3 prgate prgate prhigh2 prhigh2 sky130_fd_pr__pfet_01v8 w=8.401 l=16 nf=20 ad=2.44 as=2.44 pd=22.4 ps=22.4
xsink3a prgate nbias sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3b sink3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends leak_drive
