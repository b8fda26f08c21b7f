Charge amplifier leak through the pseudo-resistor after +45 fC and -45 fC steps
.include ../spice/bias.spice
.include ../spice/chargeamp.spice
.include ../spice/leak_drive.spice

.param release=1m flood_at=1.2 rearm=4.5 ebb_at=4.6 edge=1u reset_edge=10n

vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
ibias_src vdd ibias 50n

xbias ibias nbias pbias vref prwell1 prwell2 vdd 0 bias
xamp elec elec amp_out vref rst rst_b vref vref prgate balance nbias pbias vdd 0 chargeamp
xleak amp_out prgate balance nbias pbias prwell1 prwell2 vdd 0 leak_drive

* Reset is held from the start and released at 1 ms, then pulsed for 1 ms
* before the ebb step so that both decays start from a fresh baseline.
* Its edges are logic edges, as from the one-shot's drivers.
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+reset_edge} 0
+ {rearm} 0 {rearm+reset_edge} {vdd} {rearm+release} {vdd} {rearm+release+reset_edge} 0)
vrst_b rst_b 0 pwl(0 0 {release} 0 {release+reset_edge} {vdd}
+ {rearm} {vdd} {rearm+reset_edge} 0 {rearm+release} 0 {rearm+release+reset_edge} {vdd})

* sensor, injector plates held at vref
csens elec vref 10p
rsens elec vref 1T

* estimated loads: two comparator gates, amplifier output, electrode and balance routes
cgates amp_out 0 10f
cwire_amp_out amp_out 0 10f
cwire_elec elec 0 5f
cwire_balance balance 0 5f

* 45 fC into elec (flood) and out of it (ebb), each over a 1 us edge
istep vref elec pwl(0 0 {flood_at} 0 {flood_at+1n} 45n {flood_at+edge} 45n {flood_at+edge+1n} 0
+ {ebb_at} 0 {ebb_at+1n} -45n {ebb_at+edge} -45n {ebb_at+edge+1n} 0)

.control
save amp_out vref
tran 10u 8 0 5m
set wr_singlescale
set wr_vecnames
wrdata leak_wave.txt v(amp_out) v(vref)

* pedestal left by the reset release, and quiet drift over the next second
meas tran rest_start find v(amp_out) at=2m
let release_pedestal_mv = (rest_start - v(vref)[0]) * 1000
echo "release_pedestal_mv = $&release_pedestal_mv"
meas tran rest_end find v(amp_out) at=1.002
let resting_drift_mv = (rest_end - rest_start) * 1000
echo "resting_drift_mv = $&resting_drift_mv"

* decay to 1/e of each excursion, measured from the level just before its step
* the times below are those of the .param line
meas tran flood_base find v(amp_out) at=1.1999
meas tran flood_peak find v(amp_out) at=1.20005
let flood_target = flood_base + (flood_peak - flood_base) / exp(1)
meas tran flood_cross when v(amp_out)=$&flood_target rise=1 from=1.2001
let leak_tau_flood_s = flood_cross - 1.2
let flood_step_mv = (flood_peak - flood_base) * 1000
echo "flood_step_mv = $&flood_step_mv"
echo "leak_tau_flood_s = $&leak_tau_flood_s"

meas tran ebb_base find v(amp_out) at=4.5999
meas tran ebb_peak find v(amp_out) at=4.60005
let ebb_target = ebb_base + (ebb_peak - ebb_base) / exp(1)
meas tran ebb_cross when v(amp_out)=$&ebb_target fall=1 from=4.6001
let leak_tau_ebb_s = ebb_cross - 4.6
let ebb_step_mv = (ebb_peak - ebb_base) * 1000
echo "ebb_step_mv = $&ebb_step_mv"
echo "leak_tau_ebb_s = $&leak_tau_ebb_s"
.endc
.end
