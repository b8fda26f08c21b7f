Tobex untrimmed thresholds at codes 0, 16 and 31 and the injector's own steps, comparators read directly
.include ../spice/tobex.spice
.include fixture.inc

.param supply_ramp=50u supply_start=0 start=0.5m

* power-up, then codes per 1.2 ms segment from 0.5 ms: flood 0, 16, 31, then ebb 0, 16, 31, then the injector
vtf4 tf4 0 pwl(0 0 {start+1.2m} 0 {start+1.2001m} {vdd})
vtf3 tf3 0 pwl(0 0 {start+2.4m} 0 {start+2.4001m} {vdd} {start+3.6m} {vdd} {start+3.6001m} 0)
rtf4 tf4 trim_flood4 1k
rtf3 tf3 trim_flood3 1k
rtf2 tf3 trim_flood2 1k
rtf1 tf3 trim_flood1 1k
rtf0 tf3 trim_flood0 1k
vte4 te4 0 pwl(0 {vdd} {start+3.6m} {vdd} {start+3.6001m} 0 {start+4.8m} 0 {start+4.8001m} {vdd})
vte3 te3 0 pwl(0 0 {start+6.0m} 0 {start+6.0001m} {vdd})
rte4 te4 trim_ebb4 1k
rte3 te3 trim_ebb3 1k
rte2 te3 trim_ebb2 1k
rte1 te3 trim_ebb1 1k
rte0 te3 trim_ebb0 1k

* amplifier reset for the first 50 us of each segment, events blanked
vreset reset_src 0 pwl(0 {vdd}
+ {start+50u} {vdd} {start+50.1u} 0 {start+1.2m} 0 {start+1.2001m} {vdd} {start+1.25m} {vdd} {start+1.2501m} 0
+ {start+2.4m} 0 {start+2.4001m} {vdd} {start+2.45m} {vdd} {start+2.4501m} 0 {start+3.6m} 0 {start+3.6001m} {vdd} {start+3.65m} {vdd} {start+3.6501m} 0
+ {start+4.8m} 0 {start+4.8001m} {vdd} {start+4.85m} {vdd} {start+4.8501m} 0 {start+6.0m} 0 {start+6.0001m} {vdd} {start+6.05m} {vdd} {start+6.0501m} 0
+ {start+7.2m} 0 {start+7.2001m} {vdd} {start+7.25m} {vdd} {start+7.2501m} 0 {start+7.5m} 0 {start+7.5001m} {vdd} {start+7.55m} {vdd} {start+7.5501m} 0)
rreset reset_src amp_reset 1k
* injector steps as the calibration trials make them: ebb (vref to vss) at 7.3 ms, flood (vss to vref) at 7.6 ms
vplate plate_src 0 pwl(0 {vdd} {start+7.3m} {vdd} {start+7.3001m} 0 {start+7.6m} 0 {start+7.6001m} {vdd})
rplate plate_src plate_ctrl 1k
vblank blank_src 0 {vdd}
rblank blank_src blank 1k
vdone done_src 0 0
rdone done_src done 1k

* ramps of 100 fC over 1 ms, from 100 us into each segment
isens vref sens pwl(
+ {start+0.1m} 0 {start+0.1001m} 100p {start+1.1m} 100p {start+1.1001m} 0
+ {start+1.3m} 0 {start+1.3001m} 100p {start+2.3m} 100p {start+2.3001m} 0
+ {start+2.5m} 0 {start+2.5001m} 100p {start+3.5m} 100p {start+3.5001m} 0
+ {start+3.7m} 0 {start+3.7001m} -100p {start+4.7m} -100p {start+4.7001m} 0
+ {start+4.9m} 0 {start+4.9001m} -100p {start+5.9m} -100p {start+5.9001m} 0
+ {start+6.1m} 0 {start+6.1001m} -100p {start+7.1m} -100p {start+7.1001m} 0)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vmeter) v(xtop.amp_out) v(plate_ctrl) v(trip_flood) v(trip_ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
tran 0.5u 8.2m 0 2u
let isens = i(vmeter)
let amp_out = v(xtop.amp_out)
wrdata wave.txt v(vdd) isens amp_out v(plate_ctrl) v(trip_flood) v(trip_ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
.endc
.end
