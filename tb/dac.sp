Trim DAC transfer with the V-to-I reference, codes stepped by alterparam

.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
.csparam vref_level = {vref}
.csparam half_lsb = {1.6m}

* supplies and bias, one source for each block's current
vdd vdd 0 {vdd}
vdd_vtoi vdd_vtoi 0 {vdd}
vdd_flood vdd_flood 0 {vdd}
vdd_ebb vdd_ebb 0 {vdd}
vref vref 0 {vref}
ibias_n vdd nbias 10n
xbias_n nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_p pbias 0 10n
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bits through a logic output resistance
vbit4 bit4_drive 0 {vdd*bit4}
vbit3 bit3_drive 0 {vdd*bit3}
vbit2 bit2_drive 0 {vdd*bit2}
vbit1 bit1_drive 0 {vdd*bit1}
vbit0 bit0_drive 0 {vdd*bit0}
rbit4 bit4_drive b4 1k
rbit3 bit3_drive b3 1k
rbit2 bit2_drive b2 1k
rbit1 bit1_drive b1 1k
rbit0 bit0_drive b0 1k

* reference and both dacs
xvtoi vref replica replica nbias pbias dacn dacp vdd_vtoi 0 vtoi
xflood ref_flood vref b4 b3 b2 b1 b0 dacn vdd_flood 0 trim_dac_flood
xebb ref_ebb vref b4 b3 b2 b1 b0 dacp vdd_ebb 0 trim_dac_ebb

* each reference drives one comparator, amplifier output at rest
rsource_amp vref amp_out 10k
xcompare_flood ref_flood amp_out trip_flood nbias pbias vdd 0 comparator
xcompare_ebb amp_out ref_ebb trip_ebb nbias pbias vdd 0 comparator

* power-up copy at code 16, supply, reference and bias ramped from zero in 50 us
vramp vdd_ramp 0 pwl(0 0 50u {vdd})
vref_ramp vref_ramp 0 pwl(0 0 50u {vref})
ibias_ramp_n vdd_ramp nbias_ramp pwl(0 0 50u 10n)
xbias_ramp_n nbias_ramp nbias_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_ramp_p pbias_ramp 0 pwl(0 0 50u 10n)
xbias_ramp_p pbias_ramp pbias_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rmsb_ramp vdd_ramp msb_ramp 1k
rlow_ramp low_ramp 0 1k
xvtoi_ramp vref_ramp replica_ramp replica_ramp nbias_ramp pbias_ramp dacn_ramp dacp_ramp vdd_ramp 0 vtoi
xflood_ramp ref_flood_ramp vref_ramp msb_ramp low_ramp low_ramp low_ramp low_ramp dacn_ramp vdd_ramp 0 trim_dac_flood
xebb_ramp ref_ebb_ramp vref_ramp msb_ramp low_ramp low_ramp low_ramp low_ramp dacp_ramp vdd_ramp 0 trim_dac_ebb
xcompare_flood_ramp ref_flood_ramp vref_ramp trip_flood_ramp nbias_ramp pbias_ramp vdd_ramp 0 comparator
xcompare_ebb_ramp vref_ramp ref_ebb_ramp trip_ebb_ramp nbias_ramp pbias_ramp vdd_ramp 0 comparator

.control
let flood_mv = vector(32)
let ebb_mv = vector(32)
let at_code16 = vector(5)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let flood_mv[k] = (vref_level - v(ref_flood))*1e3
  let ebb_mv[k] = (v(ref_ebb) - vref_level)*1e3
  if k = 16
    let at_code16[0] = (v(replica) - vref_level)*1e3
    let at_code16[1] = -i(vdd_vtoi)*1e6
    let at_code16[2] = -i(vdd_flood)*1e6
    let at_code16[3] = -i(vdd_ebb)*1e6
    let at_code16[4] = -i(vref)*1e6
  end
  let k = k + 1
end

* codes 0, 1, 16, 30 and 31
let flood_code0_mv = flood_mv[0]
let flood_code1_mv = flood_mv[1]
let flood_code16_mv = flood_mv[16]
let flood_code30_mv = flood_mv[30]
let flood_code31_mv = flood_mv[31]
let ebb_code0_mv = ebb_mv[0]
let ebb_code1_mv = ebb_mv[1]
let ebb_code16_mv = ebb_mv[16]
let ebb_code30_mv = ebb_mv[30]
let ebb_code31_mv = ebb_mv[31]
let flood_lsb_mv = (flood_mv[31] - flood_mv[0])/31
let ebb_lsb_mv = (ebb_mv[31] - ebb_mv[0])/31

* worst differential nonlinearity of both dacs, least step, code for 100 mV
* the code vectors stay undefined, and the print fails, when 100 mV lies outside the range
let dnl_lsb = 0
let least_step_lsb = 2
let k = 1
while k < 32
  let flood_step = (flood_mv[k] - flood_mv[k-1])/flood_lsb_mv
  let ebb_step = (ebb_mv[k] - ebb_mv[k-1])/ebb_lsb_mv
  let dnl_lsb = max(dnl_lsb, abs(flood_step - 1))
  let dnl_lsb = max(dnl_lsb, abs(ebb_step - 1))
  let least_step_lsb = min(least_step_lsb, flood_step)
  let least_step_lsb = min(least_step_lsb, ebb_step)
  if flood_mv[k-1] < 100
    if flood_mv[k] >= 100
      let flood_code_100mv = k - 1 + (100 - flood_mv[k-1])/(flood_mv[k] - flood_mv[k-1])
    end
  end
  if ebb_mv[k-1] < 100
    if ebb_mv[k] >= 100
      let ebb_code_100mv = k - 1 + (100 - ebb_mv[k-1])/(ebb_mv[k] - ebb_mv[k-1])
    end
  end
  let k = k + 1
end

print flood_code0_mv flood_code1_mv flood_code16_mv flood_code30_mv flood_code31_mv
print ebb_code0_mv ebb_code1_mv ebb_code16_mv ebb_code30_mv ebb_code31_mv
print flood_lsb_mv ebb_lsb_mv dnl_lsb least_step_lsb
print flood_code_100mv ebb_code_100mv

* every code's threshold voltage, for the model's thresholds
let k = 0
while k < 32
  let flood_value = flood_mv[k]
  let ebb_value = ebb_mv[k]
  echo "flood_dac_mv_code$&k = $&flood_value"
  echo "ebb_dac_mv_code$&k = $&ebb_value"
  let k = k + 1
end
* replica voltage and currents at code 16
let replica_error_mv = at_code16[0]
let vtoi_ua = at_code16[1]
let flood_ua = at_code16[2]
let ebb_ua = at_code16[3]
let vref_ua = at_code16[4]
let dac_supply_ua = vtoi_ua + flood_ua + ebb_ua
print replica_error_mv vtoi_ua flood_ua ebb_ua vref_ua dac_supply_ua

* power-up: last time each threshold is more than half an lsb from its final value
tran 0.5u 600u 0 1u
let flood_error = abs(v(vref_ramp) - v(ref_flood_ramp) - (v(vref_ramp)[length(time)-1] - v(ref_flood_ramp)[length(time)-1]))
let ebb_error = abs(v(ref_ebb_ramp) - v(vref_ramp) - (v(ref_ebb_ramp)[length(time)-1] - v(vref_ramp)[length(time)-1]))
meas tran flood_settled when flood_error=half_lsb cross=last
meas tran ebb_settled when ebb_error=half_lsb cross=last
let flood_settle_us = flood_settled*1e6
let ebb_settle_us = ebb_settled*1e6
print flood_settle_us ebb_settle_us
.endc
.end
