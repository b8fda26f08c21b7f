.subckt chargeamp elec amp_in amp_out vref rst rst_b nbias pbias prwell1 prwell2 vdd vss

* tail, 64 bias units for gm near 9 uS a side
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=64 ad=9.3 as=9.3 pd=82.6 ps=82.6

* input pair, area for offset and flicker noise
xin_p drain_p vref tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xin_m drain_m amp_in tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* nmos cascodes
xcasn_p mirror vcasn drain_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xcasn_m amp_out vcasn drain_m vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* cascode gate, a narrow standard-vt diode on the tail node
* Its source is the tail, so the input drains sit a fixed step above the tail
* (the vt gap to the lvt cascodes plus the density ratio) at every corner.
xvcasn_source vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcasn vcasn vcasn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror load, long for low gm against offset and noise
xload_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
xload_m load_m mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos cascodes, wide swing
xcasp_p mirror vcasp load_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xcasp_m amp_out vcasp load_m vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* cascode gate, three long lvt in series so that the loads keep vdsat plus about 50 mV
xvcasp_a vcasp_1 vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcasp_b vcasp_2 vcasp vcasp_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcasp_c vcasp vcasp vcasp_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcasp_sink vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback capacitor, ten 50 fF units, top plates on elec
xcf0 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf1 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf4 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf5 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf6 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf7 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf8 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf9 elec amp_out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Every device that touches elec is a pmos in one n-well on vref, so no
* junction on elec is biased. A junction from elec to vss or vdd would leak
* through gmin, or the kit's leakage at 70 C, into the 2 TOhm feedback.

* reset switch, lvt for on-resistance at 1.62 V, and half-size dummy
* Both are 2 um long: at 0.35 um the switch leaks 1 pA at ff, 70 C and 1.62 V,
* which would short the pseudo-resistor.
xreset amp_out rst_b elec vref sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy elec rst elec vref sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pseudo-resistor, length sets about 2.4 TOhm at rest
xleak amp_out prgate elec vref sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
.ends chargeamp
