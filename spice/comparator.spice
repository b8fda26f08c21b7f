.subckt comparator inp inn trip nbias pbias vdd vss

* tail, three bias units
* The third unit brings a 0.8 mV decision behind the amplifier's step under 24 us at slow,
* well inside the one period from a calibration step to its sample.
xtail1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, area for offset
xin_p out inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_n mirror inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, diode on the inn side so that out idles high
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_out out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starved inverter
* the pull-down is held to one unit so that the pull-up wins from the 0.45 V low level of out
xpull_up_1 up pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_up_2 up pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* at l=0.5 this lvt leaks more than the pull-down at fast and 70 C and holds trip high
xinvert_p trip out up vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvert_n trip out down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_down down nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
