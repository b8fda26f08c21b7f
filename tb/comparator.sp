Comparator decision time, static trip point and supply current

* levels, differential before each step and overdrives
.param flood_level = 0.9
.param ebb_level = 1.1
.param idle = 0.05
.param small = 0.002
.param large = 0.05

* step timing
.param edge = 1u
.param first = 20u
.param back = 60u
.param second = 100u

* for the measures
.csparam half = {vdd/2}
.csparam vref_level = {vref}
.csparam first_time = {first}
.csparam second_time = {second}
.csparam quiet_end = {first - 1u}
.csparam edge_time = {edge}

* supplies and bias
vdd vdd 0 {vdd}
vdd_flood vdd_flood 0 {vdd}
vdd_ebb vdd_ebb 0 {vdd}
ibias_n vdd nbias 10n
xbias_n nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_p pbias 0 10n
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flood wiring: amplifier output falls past the reference
vref_flood ref_flood 0 {flood_level}
vamp_flood amp_flood_source 0 pwl(0 {flood_level+idle} {first} {flood_level+idle}
+ {first+edge} {flood_level-small} {back} {flood_level-small} {back+edge} {flood_level+idle}
+ {second} {flood_level+idle} {second+edge} {flood_level-large})
rsource_flood amp_flood_source amp_flood 10k
xflood ref_flood amp_flood trip_flood nbias pbias vdd_flood 0 comparator
xnext_flood_p next_flood trip_flood vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnext_flood_n next_flood trip_flood 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ebb wiring: amplifier output rises past the reference
vref_ebb ref_ebb 0 {ebb_level}
vamp_ebb amp_ebb_source 0 pwl(0 {ebb_level-idle} {first} {ebb_level-idle}
+ {first+edge} {ebb_level+small} {back} {ebb_level+small} {back+edge} {ebb_level-idle}
+ {second} {ebb_level-idle} {second+edge} {ebb_level+large})
rsource_ebb amp_ebb_source amp_ebb 10k
xebb amp_ebb ref_ebb trip_ebb nbias pbias vdd_ebb 0 comparator
xnext_ebb_p next_ebb trip_ebb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnext_ebb_n next_ebb trip_ebb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* static trip point at vref
vsweep sweep 0 {vref}
vref vref 0 {vref}
xstatic sweep vref trip_static nbias pbias vdd 0 comparator
xnext_static_p next_static trip_static vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnext_static_n next_static trip_static 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
dc vsweep 0.96 1.04 0.1m
meas dc trip_v when v(trip_static)=$&half rise=1
let comparator_offset_mv = (trip_v - vref_level)*1e3
print comparator_offset_mv

tran 20n 160u 0 100n
meas tran idle_flood avg i(vdd_flood) from=5u to=$&quiet_end
meas tran idle_ebb avg i(vdd_ebb) from=5u to=$&quiet_end
let comparator_ua = -idle_flood*1e6
let comparator_ebb_ua = -idle_ebb*1e6
print comparator_ua comparator_ebb_ua

* delays from the midpoint of each step
meas tran flood_small when v(trip_flood)=$&half rise=1 td=$&first_time
meas tran flood_large when v(trip_flood)=$&half rise=1 td=$&second_time
meas tran ebb_small when v(trip_ebb)=$&half rise=1 td=$&first_time
meas tran ebb_large when v(trip_ebb)=$&half rise=1 td=$&second_time
let flood_delay_2mv_us = (flood_small - first_time - edge_time/2)*1e6
let flood_delay_50mv_us = (flood_large - second_time - edge_time/2)*1e6
let ebb_delay_2mv_us = (ebb_small - first_time - edge_time/2)*1e6
let ebb_delay_50mv_us = (ebb_large - second_time - edge_time/2)*1e6
let comparator_delay_2mv_us = max(flood_delay_2mv_us, ebb_delay_2mv_us)
let comparator_delay_50mv_us = max(flood_delay_50mv_us, ebb_delay_50mv_us)
print flood_delay_2mv_us ebb_delay_2mv_us flood_delay_50mv_us ebb_delay_50mv_us
print comparator_delay_2mv_us comparator_delay_50mv_us
.endc
.end
