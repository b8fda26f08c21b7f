Tobex calibration trials from power-up, logic cosimulated
.include ../spice/tobex.spice
.include fixture.inc
.include logic.inc

.param supply_ramp=50u supply_start=0

* Quiet calibration ends near 1.25 ms and one with both sides repeated near 2.12 ms.
* A stop at cal_done (stop when) made the cosimulated logic run backwards in time at slow.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(reset) v(clk) v(plate_ctrl) v(amp_reset) v(cal_done) v(trip_flood) v(trip_ebb) v(xtop.amp_out) v(xtop.xcore.ref_flood) v(xtop.xcore.ref_ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
tran 0.1u 2.2m 0 1u
let amp_out = v(xtop.amp_out)
let ref_flood = v(xtop.xcore.ref_flood)
let ref_ebb = v(xtop.xcore.ref_ebb)
wrdata wave.txt v(vdd) v(reset) v(clk) v(plate_ctrl) v(amp_reset) v(cal_done) v(trip_flood) v(trip_ebb) amp_out ref_flood ref_ebb v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
.endc
.end
