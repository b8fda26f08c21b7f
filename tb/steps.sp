Tobex steps of +-75, +-30 fC and +-3, +-6 pC after the bench's own trim search
.include ../spice/tobex.spice
.include fixture.inc

.param supply_ramp=50u supply_start=0 start=300u
.param code_flood=16 code_ebb=16 plate_start=1 plate_end=1 blank_level=1

* trims, as the logic would drive them, rising with the supply
vtf4 tf4 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_flood/16)-2*floor(code_flood/32))})
vtf3 tf3 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_flood/8)-2*floor(code_flood/16))})
vtf2 tf2 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_flood/4)-2*floor(code_flood/8))})
vtf1 tf1 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_flood/2)-2*floor(code_flood/4))})
vtf0 tf0 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_flood)-2*floor(code_flood/2))})
rtf4 tf4 trim_flood4 1k
rtf3 tf3 trim_flood3 1k
rtf2 tf2 trim_flood2 1k
rtf1 tf1 trim_flood1 1k
rtf0 tf0 trim_flood0 1k
vte4 te4 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_ebb/16)-2*floor(code_ebb/32))})
vte3 te3 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_ebb/8)-2*floor(code_ebb/16))})
vte2 te2 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_ebb/4)-2*floor(code_ebb/8))})
vte1 te1 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_ebb/2)-2*floor(code_ebb/4))})
vte0 te0 0 pwl(0 0 {supply_ramp} {vdd*(floor(code_ebb)-2*floor(code_ebb/2))})
rte4 te4 trim_ebb4 1k
rte3 te3 trim_ebb3 1k
rte2 te2 trim_ebb2 1k
rte1 te1 trim_ebb1 1k
rte0 te0 trim_ebb0 1k

* logic levels rise with the supply, so that the operating point at time zero has every source at zero
* power-up, then the trial timing of the logic from 300 us: reset released 15 us in, plate step at 30 us, sample at 45 us
vreset reset_src 0 pwl(0 0 {supply_ramp} {vdd} {start+15u} {vdd} {start+15.1u} 0)
rreset reset_src amp_reset 1k
vplate plate_src 0 pwl(0 0 {supply_ramp} {vdd*plate_start} {start+30u} {vdd*plate_start} {start+30.1u} {vdd*plate_end})
rplate plate_src plate_ctrl 1k
vblank blank_src 0 pwl(0 0 {supply_ramp} {vdd*blank_level})
rblank blank_src blank 1k
vdone done_src 0 0
rdone done_src done 1k

* steps with 1 us edges, one every 200 us from 100 us after the trial timing's start
isens vref sens pwl(
+ {start+100u} 0 {start+100.001u} 75n {start+101u} 75n {start+101.001u} 0
+ {start+300u} 0 {start+300.001u} -75n {start+301u} -75n {start+301.001u} 0
+ {start+500u} 0 {start+500.001u} 30n {start+501u} 30n {start+501.001u} 0
+ {start+700u} 0 {start+700.001u} -30n {start+701u} -30n {start+701.001u} 0
+ {start+900u} 0 {start+900.001u} -30n {start+901u} -30n {start+901.001u} 0
+ {start+1100u} 0 {start+1100.001u} 30n {start+1101u} 30n {start+1101.001u} 0
+ {start+1300u} 0 {start+1300.001u} 3u {start+1301u} 3u {start+1301.001u} 0
+ {start+1500u} 0 {start+1500.001u} -3u {start+1501u} -3u {start+1501.001u} 0
+ {start+1700u} 0 {start+1700.001u} 6u {start+1701u} 6u {start+1701.001u} 0
+ {start+1900u} 0 {start+1900.001u} -6u {start+1901u} -6u {start+1901.001u} 0)

.control
set wr_singlescale
set wr_vecnames

* search as the logic does, largest tripping code plus one
* an ebb trial (side 0) steps the plate from vref to vss, a flood trial (side 1) from vss to vref
foreach side 0 1
  set found = 0
  foreach bit 16 8 4 2 1
    let test = $found + $bit
    set test = "$&test"
    if $side = 0
      alterparam code_ebb = $test
      alterparam plate_start = 1
      alterparam plate_end = 0
      set trip = trip_ebb
    else
      alterparam code_flood = $test
      alterparam plate_start = 0
      alterparam plate_end = 1
      set trip = trip_flood
    end
    reset
    save v(trip_flood) v(trip_ebb) v(vdd)
    tran 0.2u 346u 0 0.5u
    meas tran tripped find v($trip) at=345u
    meas tran supply find v(vdd) at=345u
    if tripped > supply / 2
      set found = "$test"
    end
    destroy all
  end
  let loaded = $found + 1
  if loaded > 31
    let loaded = 31
  end
  if $side = 0
    set loaded_ebb = "$&loaded"
  else
    set loaded_flood = "$&loaded"
  end
end
echo "flood_code = $loaded_flood"
echo "ebb_code = $loaded_ebb"

* steps with the trims loaded, events enabled
alterparam code_flood = $loaded_flood
alterparam code_ebb = $loaded_ebb
alterparam plate_start = 1
alterparam plate_end = 1
alterparam blank_level = 0
reset
save v(flood) v(ebb) v(vdd) i(vmeter)
tran 0.1u 2.4m 0 1u
let isens = i(vmeter)
wrdata wave.txt v(vdd) isens v(flood) v(ebb)
.endc
.end
