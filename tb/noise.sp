Charge amplifier input-referred charge noise with the sensor attached
.include ../spice/bias.spice
.include ../spice/chargeamp.spice
.include ../spice/leak_drive.spice

* Sparse 1.3 in place of the configuration's KLU, which leaves the .noise results empty in ngspice 45
.options sparse

vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 100p
ibias_src vdd ibias 50n

xbias ibias nbias pbias vref prwell1 prwell2 vdd 0 bias
xamp elec elec amp_out vref 0 vdd vref vref prgate balance nbias pbias vdd 0 chargeamp
xleak amp_out prgate balance nbias pbias prwell1 prwell2 vdd 0 leak_drive

* sensor, injector plates held at vref
csens elec vref 10p
rsens elec vref 1T

* estimated loads: two comparator gates, amplifier output, electrode and balance routes
cgates amp_out 0 10f
cwire_amp_out amp_out 0 10f
cwire_elec elec 0 5f
cwire_balance balance 0 5f

* test charge into elec, ac only
icharge vref elec dc 0 ac 1

.control
op

* charge gain from the same netlist, so that the capacitor corner is included
ac lin 1 1k 1k
let feedback_ff = 1e15 / (2 * pi * 1000 * abs(v(amp_out)))
echo "feedback_ff = $&feedback_ff"

noise v(amp_out) icharge dec 20 1 10k
setplot noise2
let output_uv_rms = onoise_total * 1e6
let charge_fc_rms = onoise_total * ac1.feedback_ff
echo "output_uv_rms = $&output_uv_rms"
echo "charge_fc_rms = $&charge_fc_rms"
.endc
.end
