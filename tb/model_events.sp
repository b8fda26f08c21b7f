Tobex calibrated by the cosimulated logic, then thresholds on ramps, latency and refractory time on +-75 fC steps
.include ../spice/tobex.spice
.include fixture.inc
.include logic.inc

.param supply_ramp=50u supply_start=0

* calibration ends near 1.25 ms
* flood ramp of 75 fC and ebb ramp of 100 fC at 100 pA, then a 3 pC step that clears what the ramps leave,
* then +75 and -75 fC steps with 1 us edges, then 375 fC ramps over 75 us each way (5 fC/us), three events each
isens vref sens pwl(
+ 1.4m 0 1.4001m 100p 2.15m 100p 2.1501m 0
+ 2.3m 0 2.3001m -100p 3.3m -100p 3.3001m 0
+ 3.45m 0 3.450001m 3u 3.451m 3u 3.451001m 0
+ 3.6m 0 3.600001m 75n 3.601m 75n 3.601001m 0
+ 3.75m 0 3.750001m -75n 3.751m -75n 3.751001m 0
+ 3.9m 0 3.900001m 5n 3.975m 5n 3.975001m 0
+ 4.1m 0 4.100001m -5n 4.175m -5n 4.175001m 0)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vmeter) v(cal_done) v(flood) v(ebb) v(amp_reset) v(clk) v(plate_ctrl) v(trip_flood) v(trip_ebb) v(xtop.xcore.ref_flood) v(xtop.xcore.ref_ebb) v(xtop.amp_out) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
tran 0.1u 4.3m 0 1u
let isens = i(vmeter)
let amp_out = v(xtop.amp_out)
let ref_flood = v(xtop.xcore.ref_flood)
let ref_ebb = v(xtop.xcore.ref_ebb)
wrdata wave.txt v(vdd) isens v(cal_done) v(flood) v(ebb) v(amp_reset) v(clk) v(plate_ctrl) v(trip_flood) v(trip_ebb) ref_flood ref_ebb amp_out v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
.endc
.end
