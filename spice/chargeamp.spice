.subckt chargeamp elec amp_in amp_out vref rst rst_b plate plate_b prgate drain_p nbias pbias vdd vss

* tail, 40 bias units for gm near 6 uS a side
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=5.8 as=5.8 pd=51.6 ps=51.6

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

* test charge, a square and a narrow plate driven in antiphase at the centre of the same array
* Both have the same w + l, so the perimeter and width-bias terms cancel and the charge is
* Ca (7.14 - 2.2)^2 times vref, which moves only with the area coefficient over the cap corners.
* square: 48.8 fF of difference at typical, the size that leaves the most room to both threshold
* limits at cap high and cap low, one LSB above the charge at slow and the misread below it at fast
xcinj elec plate sky130_fd_pr__cap_mim_m3_1 w=7.14 l=7.14
* narrow: the square's w + l at 2.2 um, clear of the generator's 2 um minimum
xcinj_b elec plate_b sky130_fd_pr__cap_mim_m3_1 w=12.08 l=2.2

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

.ends chargeamp
