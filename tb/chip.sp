Tobex whole circuit from power-up, calibration logic cosimulated
.include ../spice/tobex.spice
.include fixture.inc
.include logic.inc

.param supply_ramp=50u supply_start=0

* quiet 2.2 to 2.7 ms, flood ramp of 75 fC from 2.8 ms, ebb ramp of 100 fC from 6.0 ms
* then a short sequence from 10.2 ms, opened by a 3 pC step that clears what the ramps leave
isens vref sens pwl(
+ 2.8m 0 2.8001m 25p 5.8m 25p 5.8001m 0
+ 6.0m 0 6.0001m -25p 10.0m -25p 10.0001m 0
+ 10.2m 0 10.200001m 3u 10.201m 3u 10.201001m 0
+ 10.35m 0 10.350001m 75n 10.351m 75n 10.351001m 0
+ 10.5m 0 10.500001m -75n 10.501m -75n 10.501001m 0
+ 10.65m 0 10.650001m 30n 10.651m 30n 10.651001m 0
+ 10.8m 0 10.800001m -30n 10.801m -30n 10.801001m 0
+ 10.95m 0 10.950001m -75n 10.951m -75n 10.951001m 0
+ 11.1m 0 11.100001m 75n 11.101m 75n 11.101001m 0)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vmeter) i(vsup) v(reset) v(cal_done) v(flood) v(ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
tran 0.1u 11.25m 0 1u
meas tran supply avg i(vsup) from=2.2m to=2.7m
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
let isens = i(vmeter)
wrdata wave.txt v(vdd) isens v(reset) v(cal_done) v(flood) v(ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
.endc
.end
