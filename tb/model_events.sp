Tobex trim search, then calibrated thresholds on ramps, latency and refractory time on +-75 fC steps
.include ../spice/tobex.spice
.include fixture.inc

.param supply_ramp=50u supply_start=0 start=300u
.param code_flood=16 code_ebb=16 plate_start=1 plate_end=1 blank_level=1 search=1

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

* trial timing of the logic from 300 us: reset released 15 us in, plate step at 30 us
* after the search the same reset opens the event record, and clears the amplifier before each test
vreset reset_src 0 pwl(0 0 {supply_ramp} {vdd} {start+15u} {vdd} {start+15.1u} 0
+ {start+900u} 0 {start+900.1u} {vdd*(1-search)} {start+915u} {vdd*(1-search)} {start+915.1u} 0
+ {start+2050u} 0 {start+2050.1u} {vdd*(1-search)} {start+2065u} {vdd*(1-search)} {start+2065.1u} 0
+ {start+2200u} 0 {start+2200.1u} {vdd*(1-search)} {start+2215u} {vdd*(1-search)} {start+2215.1u} 0)
rreset reset_src amp_reset 1k
vplate plate_src 0 pwl(0 0 {supply_ramp} {vdd*plate_start} {start+30u} {vdd*plate_start} {start+30.1u} {vdd*plate_end})
rplate plate_src plate_ctrl 1k
vblank blank_src 0 pwl(0 0 {supply_ramp} {vdd*blank_level})
rblank blank_src blank 1k
vdone done_src 0 0
rdone done_src done 1k

* flood ramp of 75 fC and ebb ramp of 100 fC at 100 pA, then +75 and -75 fC steps with 1 us edges
isens vref sens pwl(
+ {start+100u} 0 {start+100.1u} {100p*(1-search)} {start+850u} {100p*(1-search)} {start+850.1u} 0
+ {start+1000u} 0 {start+1000.1u} {-100p*(1-search)} {start+2000u} {-100p*(1-search)} {start+2000.1u} 0
+ {start+2100u} 0 {start+2100.001u} {75n*(1-search)} {start+2101u} {75n*(1-search)} {start+2101.001u} 0
+ {start+2300u} 0 {start+2300.001u} {-75n*(1-search)} {start+2301u} {-75n*(1-search)} {start+2301.001u} 0)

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

* ramps and steps with the trims loaded, events enabled
alterparam code_flood = $loaded_flood
alterparam code_ebb = $loaded_ebb
alterparam plate_start = 1
alterparam plate_end = 1
alterparam blank_level = 0
alterparam search = 0
reset
save v(flood) v(ebb) v(vdd) v(amp_reset) i(vmeter) v(xtop.amp_out)
tran 0.1u 2.7m 0 1u
let isens = i(vmeter)
let amp_out = v(xtop.amp_out)
wrdata wave.txt v(vdd) isens v(flood) v(ebb) v(amp_reset) amp_out
.endc
.end
