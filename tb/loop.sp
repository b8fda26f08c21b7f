Charge amplifier loop gain with the sensor attached, loop broken at amp_in
.include ../spice/bias.spice
.include ../spice/chargeamp.spice
.include ../spice/leak_drive.spice

* supplies, separate so that each block's current can be read
vdd_amp vdd_amp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* reference through a real source impedance, bias current drawn from vdd
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
ibias_src vdd_bias ibias 50n

xbias ibias nbias pbias vref prwell1 prwell2 vdd_bias 0 bias
xamp elec amp_in amp_out vref 0 vdd_amp vref vref prgate balance nbias pbias vdd_amp 0 chargeamp
xleak amp_out prgate balance nbias pbias prwell1 prwell2 vdd_amp 0 leak_drive

* sensor, injector plates held at vref
csens elec vref 10p
rsens elec vref 1T

* estimated loads: two comparator gates, amplifier output, electrode and balance routes
cgates amp_out 0 10f
cwire_amp_out amp_out 0 10f
cwire_elec elec 0 5f
cwire_balance balance 0 5f

* loop break: closed at dc, open from well below 1 Hz
lbreak elec amp_in 1e12
cbreak drive amp_in 1
vdrive drive 0 dc 0 ac 1

* thermal voltage at the run's temperature
bthermal thermal 0 v=8.617e-5*(temper+273.15)

* output level shift for the gain sweep, idle in .op and .ac
ishift vref elec dc 0

.control
op
let resting_offset_mv = (v(amp_out) - v(vref)) * 1000
let input_offset_mv = (v(elec) - v(vref)) * 1000
let amp_supply_ua = -i(vdd_amp) * 1e6
let bias_supply_ua = -i(vdd_bias) * 1e6

* least vds over the ota's stacked devices, less 4 Ut, from node voltages
* Inner nets rather than device probes, so that the figure reads the same on the extracted cell.
let vds = vector(9)
let vds[0] = v(xamp.tail)
let vds[1] = v(balance) - v(xamp.tail)
let vds[2] = v(xamp.drain_m) - v(xamp.tail)
let vds[3] = v(xamp.mirror) - v(balance)
let vds[4] = v(amp_out) - v(xamp.drain_m)
let vds[5] = v(vdd_amp) - v(xamp.load_p)
let vds[6] = v(vdd_amp) - v(xamp.load_m)
let vds[7] = v(xamp.load_p) - v(xamp.mirror)
let vds[8] = v(xamp.load_m) - v(amp_out)
let headroom = minimum(vds) - 4 * v(thermal)
let headroom_mv = headroom * 1000

echo "resting_offset_mv = $&resting_offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "headroom_mv = $&headroom_mv"
echo "amp_supply_ua = $&amp_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"

ac dec 20 1 100meg
let loop_gain = -v(elec) / v(amp_in)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt loop_db loop_phase
meas ac unity_gain_hz when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_khz = unity_gain_hz / 1000
meas ac loop_gain_10hz_db find loop_db at=10
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_khz = $&unity_gain_khz"

* open-loop gain at the ends of the output range: a dc current into elec
* walks amp_out through the pseudo-resistor while the loop stays closed
dc ishift -5p 5p 25f
let gain = abs(deriv(v(amp_out)) / deriv(v(elec)))
let gain_db = db(gain)
meas dc dc_gain_db find gain_db when v(amp_out)=1.0
meas dc gain_0v8_db find gain_db when v(amp_out)=0.8
meas dc gain_1v2_db find gain_db when v(amp_out)=1.2
.endc
.end
