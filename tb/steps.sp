Tobex steps of +-75, +-30 fC and +-3, +-6 pC after the bench's own trim search
.include ../spice/tobex.spice
.include fixture.inc

.param supply_ramp=1u supply_start=1
.param code_flood=16 code_ebb=16 plate_start=1 plate_end=1 blank_level=1

* trims, as the logic would drive them
vtf4 tf4 0 {vdd*(floor(code_flood/16)-2*floor(code_flood/32))}
vtf3 tf3 0 {vdd*(floor(code_flood/8)-2*floor(code_flood/16))}
vtf2 tf2 0 {vdd*(floor(code_flood/4)-2*floor(code_flood/8))}
vtf1 tf1 0 {vdd*(floor(code_flood/2)-2*floor(code_flood/4))}
vtf0 tf0 0 {vdd*(floor(code_flood)-2*floor(code_flood/2))}
rtf4 tf4 trim_flood4 1k
rtf3 tf3 trim_flood3 1k
rtf2 tf2 trim_flood2 1k
rtf1 tf1 trim_flood1 1k
rtf0 tf0 trim_flood0 1k
vte4 te4 0 {vdd*(floor(code_ebb/16)-2*floor(code_ebb/32))}
vte3 te3 0 {vdd*(floor(code_ebb/8)-2*floor(code_ebb/16))}
vte2 te2 0 {vdd*(floor(code_ebb/4)-2*floor(code_ebb/8))}
vte1 te1 0 {vdd*(floor(code_ebb/2)-2*floor(code_ebb/4))}
vte0 te0 0 {vdd*(floor(code_ebb)-2*floor(code_ebb/2))}
rte4 te4 trim_ebb4 1k
rte3 te3 trim_ebb3 1k
rte2 te2 trim_ebb2 1k
rte1 te1 trim_ebb1 1k
rte0 te0 trim_ebb0 1k

* trial timing of the logic, reset released at 15 us, plate step at 30 us, sample at 45 us
vreset reset_src 0 pwl(0 {vdd} 15u {vdd} 15.1u 0)
rreset reset_src amp_reset 1k
vplate plate_src 0 pwl(0 {vdd*plate_start} 30u {vdd*plate_start} 30.1u {vdd*plate_end})
rplate plate_src plate_ctrl 1k
vblank blank_src 0 {vdd*blank_level}
rblank blank_src blank 1k
vdone done_src 0 0
rdone done_src done 1k

* steps with 1 us edges, one every 200 us from 100 us
isens vref sens pwl(
+ 100u 0 100.001u 75n 101u 75n 101.001u 0
+ 300u 0 300.001u -75n 301u -75n 301.001u 0
+ 500u 0 500.001u 30n 501u 30n 501.001u 0
+ 700u 0 700.001u -30n 701u -30n 701.001u 0
+ 900u 0 900.001u -30n 901u -30n 901.001u 0
+ 1100u 0 1100.001u 30n 1101u 30n 1101.001u 0
+ 1300u 0 1300.001u 3u 1301u 3u 1301.001u 0
+ 1500u 0 1500.001u -3u 1501u -3u 1501.001u 0
+ 1700u 0 1700.001u 6u 1701u 6u 1701.001u 0
+ 1900u 0 1900.001u -6u 1901u -6u 1901.001u 0)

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
    tran 0.1u 46u 0 0.5u
    meas tran tripped find v($trip) at=45u
    meas tran supply find v(vdd) at=45u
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
tran 0.05u 2.1m 0 0.05u
let isens = i(vmeter)
wrdata wave.txt v(vdd) isens v(flood) v(ebb)
.endc
.end
