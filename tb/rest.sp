Tobex threshold on steps from the amplifier's dc rest or 15 us after a release, trim codes held
.include ../spice/tobex.spice
.include fixture.inc

* side 1 searches the flood threshold and -1 the ebb threshold. hold 1 keeps the amplifier in reset
* until release_at, and hold 0 starts it released from its operating point, as after a long quiet input.
* Each trial watches the event pins for watch after the step.
.param supply_ramp=1u supply_start=1
.param code_flood=16 code_ebb=16 side=1 hold=0 step_at=25u charge=50
.param release_at=10u watch=75u
.csparam step_time = {step_at}
.csparam stop_time = {step_at + watch}

* trim codes from the calibration, logic levels through the logic's source impedance
vtf4 tf4 0 {vdd*floor(code_flood/16)}
vtf3 tf3 0 {vdd*(floor(code_flood/8)-2*floor(code_flood/16))}
vtf2 tf2 0 {vdd*(floor(code_flood/4)-2*floor(code_flood/8))}
vtf1 tf1 0 {vdd*(floor(code_flood/2)-2*floor(code_flood/4))}
vtf0 tf0 0 {vdd*(code_flood-2*floor(code_flood/2))}
vte4 te4 0 {vdd*floor(code_ebb/16)}
vte3 te3 0 {vdd*(floor(code_ebb/8)-2*floor(code_ebb/16))}
vte2 te2 0 {vdd*(floor(code_ebb/4)-2*floor(code_ebb/8))}
vte1 te1 0 {vdd*(floor(code_ebb/2)-2*floor(code_ebb/4))}
vte0 te0 0 {vdd*(code_ebb-2*floor(code_ebb/2))}
rtf4 tf4 trim_flood4 1k
rtf3 tf3 trim_flood3 1k
rtf2 tf2 trim_flood2 1k
rtf1 tf1 trim_flood1 1k
rtf0 tf0 trim_flood0 1k
rte4 te4 trim_ebb4 1k
rte3 te3 trim_ebb3 1k
rte2 te2 trim_ebb2 1k
rte1 te1 trim_ebb1 1k
rte0 te0 trim_ebb0 1k

* calibrated state: plate at vref, cal_done high
vreset reset_src 0 pwl(0 {vdd*hold} {release_at} {vdd*hold} {release_at+20n} 0)
rreset reset_src amp_reset 1k
vplate plate_src 0 {vdd}
rplate plate_src plate_ctrl 1k
* Blank holds both event latches cleared through the operating point, whose latches could
* otherwise come up set, and falls long before the step.
vblank blank_src 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
rblank blank_src blank 1k
vdone done_src 0 {vdd}
rdone done_src done 1k

* the charge step, 1 us edge
isens vref sens pwl(0 0 {step_at} 0 {step_at+1n} {side*charge*1n} {step_at+1u} {side*charge*1n} {step_at+1u+1n} 0)

* bisection on the step charge in fC, each trial from the operating point
* A trial counts as fired when either event pin passes half the supply after the step, and tb/rest.py
* checks the polarity. 75 us after the step leave the comparator time for a fraction of a millivolt.
.control
save v(flood) v(ebb) v(vdd) v(xtop.amp_out) v(vref)
let before_step = step_time - 1u
set low = 30
set high = 80
set trial = 0
while $trial < 10
  if $trial = 0
    set charge = $low
  else
    if $trial = 1
      set charge = $high
    else
      let middle = ($low + $high) / 2
      set charge = "$&middle"
    end
  end
  alterparam charge = $charge
  reset
  tran 0.1u $&stop_time 0 1u
  meas tran supply find v(vdd) at=1u
  meas tran rest find v(xtop.amp_out) at=$&before_step
  meas tran reference find v(vref) at=$&before_step
  meas tran flood_before max v(flood) from=1u to=$&step_time
  meas tran ebb_before max v(ebb) from=1u to=$&step_time
  meas tran flood_after max v(flood) from=$&step_time to=$&stop_time
  meas tran ebb_after max v(ebb) from=$&step_time to=$&stop_time
  let rest_mv = (rest - reference) * 1000
  echo "trial $charge fC, supply $&supply V, amp_out less vref $&rest_mv mV, flood $&flood_before $&flood_after V, ebb $&ebb_before $&ebb_after V"
  if $trial > 1
    if flood_after + ebb_after > supply / 2
      set high = $charge
    else
      set low = $charge
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end
.endc
.end
