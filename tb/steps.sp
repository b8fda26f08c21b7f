Tobex steps of +-75, +-30 fC and +-3, +-6 pC after calibration by the cosimulated logic
.include ../spice/tobex.spice
.include fixture.inc
.include logic.inc

.param supply_ramp=50u supply_start=0 start=1.3m

* calibration ends near 1.25 ms, then steps with 1 us edges, one every 200 us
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
save v(flood) v(ebb) v(vdd) v(cal_done) i(vmeter) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
tran 0.1u 3.4m 0 1u
let isens = i(vmeter)
wrdata wave.txt v(vdd) isens v(flood) v(ebb) v(cal_done) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
.endc
.end
