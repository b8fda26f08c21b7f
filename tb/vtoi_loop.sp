V-to-I loop gain, broken at the sense input

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias_n vdd nbias 10n
xbias_n nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_p pbias 0 10n
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include ../spice/vtoi.spice

* loop break: dc through the inductor, ac through the capacitor
xdut vref sense replica nbias pbias dacn dacp vdd 0 vtoi
lbreak replica sense 1e12
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

* both dacs load the exported gates, code 16
rmsb vdd msb 1k
rlow low 0 1k
xflood ref_flood vref msb low low low low dacn vdd 0 trim_dac_flood
xebb ref_ebb vref msb low low low low dacp vdd 0 trim_dac_ebb

.control
op
let replica_v = v(replica)
print replica_v v(dacn) v(dacp)
ac dec 40 1 100meg
let ret = -v(replica)/v(sense)
let ret_db = vdb(ret)
let ret_ph = 180/pi*cph(ret)
meas ac ugf_hz when ret_db=0
meas ac phase_ugf find ret_ph at=ugf_hz
meas ac dc_gain_db find ret_db at=1
let vtoi_phase_margin_deg = 180 + phase_ugf
print vtoi_phase_margin_deg
.endc
.end
