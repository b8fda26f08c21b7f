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

* chain: charge amplifier with the sensor, both comparators from its own bias, trips into the logic
* The chain powers up from zero in the transients, because at full supply it makes every point of
* the static sweep slow. Its own static trip points are swept last, with chain_dc at 1.
* From chain_start each 130 us window holds the amplifier in reset for 15 us, releases it, and
* steps the charge 15 us later, as a calibration trial does. Flood windows are even, ebb windows
* odd, and window pair k takes overdrive k (20, 2.4, 0.8, 0.4 mV). Windows 8 and 9 take no step
* but 5 nA into and out of the amplifier while it is in reset, so that the charge it keeps through
* the release shows.
.param chain_ramp = 50u
.param chain_start = 300u
.param chain_window = 130u
.param chain_hold = 15u
.param chain_step = 30u
.param chain_far = 0.4
.param chain_dc = 0
.param chain_flood_shift0 = {-1000*chain_far}
.param chain_flood_shift1 = {-1000*chain_far}
.param chain_flood_shift2 = {-1000*chain_far}
.param chain_flood_shift3 = {-1000*chain_far}
.param chain_ebb_shift0 = {1000*chain_far}
.param chain_ebb_shift1 = {1000*chain_far}
.param chain_ebb_shift2 = {1000*chain_far}
.param chain_ebb_shift3 = {1000*chain_far}
.csparam chain_start_time = {chain_start}
.csparam chain_window_time = {chain_window}
.csparam chain_step_time = {chain_step}

vdd_chain vdd_chain 0 dc {vdd*chain_dc} pwl(0 0 {chain_ramp} {vdd})
vref_chain_src vref_chain_src 0 dc {vref*chain_dc} pwl(0 0 {chain_ramp} {vref})
rref_chain vref_chain_src vref_chain 1k
cref_chain vref_chain 0 100p
ibias_chain vdd_chain ibias_chain dc {50n*chain_dc} pwl(0 0 {chain_ramp} 50n)
xbias_chain ibias_chain nbias_chain pbias_chain vref_chain prwell1_chain prwell2_chain vdd_chain 0 bias
xamp_chain elec_chain elec_chain amp_chain vref_chain rst_chain rst_b_chain vref_chain vref_chain prgate_chain balance_chain
+ nbias_chain pbias_chain vdd_chain 0 chargeamp
xleak_chain amp_chain prgate_chain balance_chain nbias_chain pbias_chain prwell1_chain prwell2_chain vdd_chain 0 leak_drive
cwire_amp_chain amp_chain 0 10f
cwire_elec_chain elec_chain 0 5f
cwire_balance_chain balance_chain 0 5f

* sensor, and 75 fC over 1 us into it (flood) or out of it (ebb)
csens_chain elec_chain vref_chain 10p
rsens_chain elec_chain vref_chain 1T
iflood_chain vref_chain elec_chain pulse(0 75n {chain_start + chain_step} 1n 1n 1u {2*chain_window} 4)
iebb_chain vref_chain elec_chain pulse(0 -75n {chain_start + chain_window + chain_step} 1n 1n 1u {2*chain_window} 4)
iflood_reset_chain vref_chain elec_chain pwl(0 0 {chain_start + 8*chain_window + 2u} 0
+ {chain_start + 8*chain_window + 2.001u} 5n {chain_start + 8*chain_window + chain_hold} 5n
+ {chain_start + 8*chain_window + chain_hold + 1n} 0)
iebb_reset_chain vref_chain elec_chain pwl(0 0 {chain_start + 9*chain_window + 2u} 0
+ {chain_start + 9*chain_window + 2.001u} -5n {chain_start + 9*chain_window + chain_hold} -5n
+ {chain_start + 9*chain_window + chain_hold + 1n} 0)

* amplifier reset through logic buffers on the chain's supply, as the one-shot drives it
vreset_chain reset_chain_src 0 pulse({vdd} 0 {chain_start + chain_hold} 20n 20n {chain_window - chain_hold - 40n} {chain_window})
vreset_b_chain reset_b_chain_src 0 pulse(0 {vdd} {chain_start + chain_hold} 20n 20n {chain_window - chain_hold - 40n} {chain_window})
rreset_chain reset_chain_src reset_chain 1k
rreset_b_chain reset_b_chain_src reset_b_chain 1k
xreset_chain reset_chain rst_chain vdd_chain 0 logic_buffer
xreset_b_chain reset_b_chain rst_b_chain vdd_chain 0 logic_buffer

* references through 1.5 MOhm, about the trim DAC's own output resistance, moved while the amplifier
* is in reset
vref_flood_chain ref_flood_chain_src 0 pwl(0 {vref + chain_flood_shift0*1m}
+ {chain_start + 2*chain_window + 5u} {vref + chain_flood_shift0*1m} {chain_start + 2*chain_window + 5.1u} {vref + chain_flood_shift1*1m}
+ {chain_start + 4*chain_window + 5u} {vref + chain_flood_shift1*1m} {chain_start + 4*chain_window + 5.1u} {vref + chain_flood_shift2*1m}
+ {chain_start + 6*chain_window + 5u} {vref + chain_flood_shift2*1m} {chain_start + 6*chain_window + 5.1u} {vref + chain_flood_shift3*1m})
rref_flood_chain ref_flood_chain_src ref_flood_chain 1.5meg
vref_ebb_chain ref_ebb_chain_src 0 pwl(0 {vref + chain_ebb_shift0*1m}
+ {chain_start + 3*chain_window + 5u} {vref + chain_ebb_shift0*1m} {chain_start + 3*chain_window + 5.1u} {vref + chain_ebb_shift1*1m}
+ {chain_start + 5*chain_window + 5u} {vref + chain_ebb_shift1*1m} {chain_start + 5*chain_window + 5.1u} {vref + chain_ebb_shift2*1m}
+ {chain_start + 7*chain_window + 5u} {vref + chain_ebb_shift2*1m} {chain_start + 7*chain_window + 5.1u} {vref + chain_ebb_shift3*1m})
rref_ebb_chain ref_ebb_chain_src ref_ebb_chain 1.5meg
xflood_chain ref_flood_chain amp_chain cmp_flood_chain nbias_chain pbias_chain vdd_chain 0 comparator
xebb_chain amp_chain ref_ebb_chain cmp_ebb_chain nbias_chain pbias_chain vdd_chain 0 comparator

* each trip drives the event latch's and the one-shot's input gates and the logic buffer,
* whose output sees the logic's input
cwire_cmp_flood_chain cmp_flood_chain 0 5f
xlatch_flood_p latch_flood_chain cmp_flood_chain vdd_chain vdd_chain sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlatch_flood_n latch_flood_chain cmp_flood_chain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshot_flood_p shot_flood_chain cmp_flood_chain vdd_chain vdd_chain sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xshot_flood_n shot_flood_chain cmp_flood_chain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer_flood_chain cmp_flood_chain trip_flood_chain vdd_chain 0 logic_buffer
ctrip_flood_chain trip_flood_chain 0 5f
cwire_cmp_ebb_chain cmp_ebb_chain 0 5f
xlatch_ebb_p latch_ebb_chain cmp_ebb_chain vdd_chain vdd_chain sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlatch_ebb_n latch_ebb_chain cmp_ebb_chain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshot_ebb_p shot_ebb_chain cmp_ebb_chain vdd_chain vdd_chain sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xshot_ebb_n shot_ebb_chain cmp_ebb_chain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer_ebb_chain cmp_ebb_chain trip_ebb_chain vdd_chain 0 logic_buffer
ctrip_ebb_chain trip_ebb_chain 0 5f

.control
* chain results, kept in the constant plot across its two passes
let chain_overdrive_mv = vector(4)
let chain_end = chain_start_time + 10*chain_window_time
let chain_rest = vector(8)
let chain_settled = vector(8)
let chain_crossing_us = vector(8)
let chain_delay_us = vector(8)
let chain_actual_mv = vector(8)
let chain_tau_us = vector(2)
let chain_static = vector(3)
let chain_kept = vector(2)
let chain_overdrive_mv[0] = 20
let chain_overdrive_mv[1] = 2.4
let chain_overdrive_mv[2] = 0.8
let chain_overdrive_mv[3] = 0.4

* coarse sweep, then the 0.1 mV grid around the trip
* The chain makes every dc point slow, so the fine grid covers only the 3 mV around the trip.
dc vsweep 0.96 1.04 1m
meas dc trip_coarse when v(trip_static)=$&half rise=1
let fine_start = 0.96 + (floor((trip_coarse - 0.96)/1m) - 1)*1m
let fine_stop = fine_start + 3m
dc vsweep $&fine_start $&fine_stop 0.1m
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

* chain, first pass: rest and settled outputs with the references out of reach
* Window w steps the charge at its start plus chain_step, and the settled output is read
* 95 us later, just before the next reset.
save v(amp_chain) v(trip_flood_chain) v(trip_ebb_chain) v(ref_flood_chain) v(ref_ebb_chain)
tran 20n $&chain_end 0 100n
let w = 0
while w < 8
  let step_at = chain_start_time + w*chain_window_time + chain_step_time
  let rest_at = step_at - 0.1e-6
  let settled_at = step_at + 95e-6
  unlet rest
  unlet settled
  meas tran rest find v(amp_chain) at=$&rest_at
  meas tran settled find v(amp_chain) at=$&settled_at
  let chain_rest[w] = rest
  let chain_settled[w] = settled
  let w = w + 1
end

* charge kept through the release from 5 nA in reset, against the rest level of a window without it,
* both read where a step would start
let rest_at = chain_start_time + 8*chain_window_time + chain_step_time - 0.1e-6
meas tran kept_flood find v(amp_chain) at=$&rest_at
let rest_at = rest_at + chain_window_time
meas tran kept_ebb find v(amp_chain) at=$&rest_at
let chain_kept[0] = (chain_rest[6] - kept_flood)/(chain_rest[6] - chain_settled[6])*75
let chain_kept[1] = (kept_ebb - chain_rest[7])/(chain_settled[7] - chain_rest[7])*75

* time from the step's midpoint at which the output comes within each overdrive of its settled value
let w = 0
while w < 8
  let step_at = chain_start_time + w*chain_window_time + chain_step_time
  let end_at = step_at + 95e-6
  let level = chain_settled[w] + chain_overdrive_mv[floor(w/2)]*1e-3*(1 - 2*(w - 2*floor(w/2)))
  unlet crossing
  if w - 2*floor(w/2) = 0
    meas tran crossing when v(amp_chain)=$&level fall=1 from=$&step_at to=$&end_at
  else
    meas tran crossing when v(amp_chain)=$&level rise=1 from=$&step_at to=$&end_at
  end
  let chain_crossing_us[w] = (crossing - step_at - edge_time/2)*1e6
  let w = w + 1
end

* settling time constant of the tail, from 2.4 mV to 0.4 mV of error
let chain_tau_us[0] = (chain_crossing_us[6] - chain_crossing_us[2])/ln(6)
let chain_tau_us[1] = (chain_crossing_us[7] - chain_crossing_us[3])/ln(6)

* chain, second pass: each reference at its settled output plus or minus its overdrive
* The references are set in mV from vref, because alterparam takes six digits.
let k = 0
while k < 4
  let flood_shift = (chain_settled[2*k] - vref_level)*1e3 + chain_overdrive_mv[k]
  let ebb_shift = (chain_settled[2*k + 1] - vref_level)*1e3 - chain_overdrive_mv[k]
  if k = 0
    alterparam chain_flood_shift0 = $&flood_shift
    alterparam chain_ebb_shift0 = $&ebb_shift
  end
  if k = 1
    alterparam chain_flood_shift1 = $&flood_shift
    alterparam chain_ebb_shift1 = $&ebb_shift
  end
  if k = 2
    alterparam chain_flood_shift2 = $&flood_shift
    alterparam chain_ebb_shift2 = $&ebb_shift
  end
  if k = 3
    alterparam chain_flood_shift3 = $&flood_shift
    alterparam chain_ebb_shift3 = $&ebb_shift
  end
  let k = k + 1
end
reset
tran 20n $&chain_end 0 100n

* decision times from the step's midpoint, and the overdrive that each reference gave
* A trip low at the step and rising inside its own window is the only one counted.
let w = 0
while w < 8
  let step_at = chain_start_time + w*chain_window_time + chain_step_time
  let end_at = chain_start_time + (w + 1)*chain_window_time
  let settled_at = step_at + 95e-6
  unlet idle
  unlet trip
  unlet reference
  if w - 2*floor(w/2) = 0
    meas tran idle find v(trip_flood_chain) at=$&step_at
    meas tran trip when v(trip_flood_chain)=$&half rise=1 from=$&step_at to=$&end_at
    meas tran reference find v(ref_flood_chain) at=$&settled_at
    let chain_actual_mv[w] = (reference - chain_settled[w])*1e3
  else
    meas tran idle find v(trip_ebb_chain) at=$&step_at
    meas tran trip when v(trip_ebb_chain)=$&half rise=1 from=$&step_at to=$&end_at
    meas tran reference find v(ref_ebb_chain) at=$&settled_at
    let chain_actual_mv[w] = (chain_settled[w] - reference)*1e3
  end
  if idle > half
    echo "error: chain window $&w trips before its step"
  end
  let chain_delay_us[w] = (trip - step_at - edge_time/2)*1e6
  let w = w + 1
end

let chain_flood_kept_fc = chain_kept[0]
let chain_ebb_kept_fc = chain_kept[1]
let chain_reset_us = (chain_flood_kept_fc + chain_ebb_kept_fc)/2/5
let chain_flood_tau_us = chain_tau_us[0]
let chain_ebb_tau_us = chain_tau_us[1]
let chain_amp_tau_us = (chain_flood_tau_us + chain_ebb_tau_us)/2
let chain_flood_swing_mv = (chain_rest[0] - chain_settled[0])*1e3
let chain_ebb_swing_mv = (chain_settled[1] - chain_rest[1])*1e3
let chain_flood_delay_20mv_us = chain_delay_us[0]
let chain_flood_delay_2p4mv_us = chain_delay_us[2]
let chain_flood_delay_0p8mv_us = chain_delay_us[4]
let chain_flood_delay_0p4mv_us = chain_delay_us[6]
let chain_ebb_delay_20mv_us = chain_delay_us[1]
let chain_ebb_delay_2p4mv_us = chain_delay_us[3]
let chain_ebb_delay_0p8mv_us = chain_delay_us[5]
let chain_ebb_delay_0p4mv_us = chain_delay_us[7]
let chain_flood_overdrive_20mv_mv = chain_actual_mv[0]
let chain_flood_overdrive_2p4mv_mv = chain_actual_mv[2]
let chain_flood_overdrive_0p8mv_mv = chain_actual_mv[4]
let chain_flood_overdrive_0p4mv_mv = chain_actual_mv[6]
let chain_ebb_overdrive_20mv_mv = chain_actual_mv[1]
let chain_ebb_overdrive_2p4mv_mv = chain_actual_mv[3]
let chain_ebb_overdrive_0p8mv_mv = chain_actual_mv[5]
let chain_ebb_overdrive_0p4mv_mv = chain_actual_mv[7]
let chain_flood_settle_20mv_us = chain_crossing_us[0]
let chain_flood_settle_2p4mv_us = chain_crossing_us[2]
let chain_flood_settle_0p8mv_us = chain_crossing_us[4]
let chain_flood_settle_0p4mv_us = chain_crossing_us[6]
let chain_ebb_settle_20mv_us = chain_crossing_us[1]
let chain_ebb_settle_2p4mv_us = chain_crossing_us[3]
let chain_ebb_settle_0p8mv_us = chain_crossing_us[5]
let chain_ebb_settle_0p4mv_us = chain_crossing_us[7]
print chain_flood_swing_mv chain_ebb_swing_mv chain_flood_tau_us chain_ebb_tau_us chain_amp_tau_us
print chain_flood_kept_fc chain_ebb_kept_fc chain_reset_us
print chain_flood_delay_20mv_us chain_flood_delay_2p4mv_us chain_flood_delay_0p8mv_us chain_flood_delay_0p4mv_us
print chain_ebb_delay_20mv_us chain_ebb_delay_2p4mv_us chain_ebb_delay_0p8mv_us chain_ebb_delay_0p4mv_us
print chain_flood_overdrive_20mv_mv chain_flood_overdrive_2p4mv_mv chain_flood_overdrive_0p8mv_mv chain_flood_overdrive_0p4mv_mv
print chain_ebb_overdrive_20mv_mv chain_ebb_overdrive_2p4mv_mv chain_ebb_overdrive_0p8mv_mv chain_ebb_overdrive_0p4mv_mv
print chain_flood_settle_20mv_us chain_flood_settle_2p4mv_us chain_flood_settle_0p8mv_us chain_flood_settle_0p4mv_us
print chain_ebb_settle_20mv_us chain_ebb_settle_2p4mv_us chain_ebb_settle_0p8mv_us chain_ebb_settle_0p4mv_us

* static trip points of the chain's comparators against the amplifier at rest, coarse then fine
alterparam chain_dc = 1
reset
op
let chain_static[0] = v(amp_chain)
let start = chain_static[0] - 2m
let stop = chain_static[0] + 2m
dc vref_flood_chain $&start $&stop 0.2m
meas dc coarse_flood when v(trip_flood_chain)=$&half rise=1
let start = coarse_flood - 0.2m
let stop = coarse_flood + 0.2m
dc vref_flood_chain $&start $&stop 0.02m
meas dc fine_flood when v(trip_flood_chain)=$&half rise=1
let chain_static[1] = fine_flood
let start = chain_static[0] - 2m
let stop = chain_static[0] + 2m
dc vref_ebb_chain $&start $&stop 0.2m
meas dc coarse_ebb when v(trip_ebb_chain)=$&half fall=1
let start = coarse_ebb - 0.2m
let stop = coarse_ebb + 0.2m
dc vref_ebb_chain $&start $&stop 0.02m
meas dc fine_ebb when v(trip_ebb_chain)=$&half fall=1
let chain_static[2] = fine_ebb
let chain_flood_offset_mv = (chain_static[1] - chain_static[0])*1e3
let chain_ebb_offset_mv = (chain_static[0] - chain_static[2])*1e3
print chain_flood_offset_mv chain_ebb_offset_mv
.endc
.end
