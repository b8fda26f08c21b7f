Tobex long mixed record of 24 steps after calibration, logic cosimulated
.include ../spice/tobex.spice
.include fixture.inc
.include logic.inc

.param supply_ramp=50u supply_start=0

* one step every 150 us from 2.2 ms, opened by a 3 pC step
isens vref sens pwl(
+ 2200u 0 2200.001u 3u 2201u 3u 2201.001u 0
+ 2350u 0 2350.001u 75n 2351u 75n 2351.001u 0
+ 2500u 0 2500.001u -75n 2501u -75n 2501.001u 0
+ 2650u 0 2650.001u 30n 2651u 30n 2651.001u 0
+ 2800u 0 2800.001u -30n 2801u -30n 2801.001u 0
+ 2950u 0 2950.001u -75n 2951u -75n 2951.001u 0
+ 3100u 0 3100.001u 100n 3101u 100n 3101.001u 0
+ 3250u 0 3250.001u -30n 3251u -30n 3251.001u 0
+ 3400u 0 3400.001u 30n 3401u 30n 3401.001u 0
+ 3550u 0 3550.001u -100n 3551u -100n 3551.001u 0
+ 3700u 0 3700.001u 120n 3701u 120n 3701.001u 0
+ 3850u 0 3850.001u -6u 3851u -6u 3851.001u 0
+ 4000u 0 4000.001u 75n 4001u 75n 4001.001u 0
+ 4150u 0 4150.001u 25n 4151u 25n 4151.001u 0
+ 4300u 0 4300.001u -25n 4301u -25n 4301.001u 0
+ 4450u 0 4450.001u -75n 4451u -75n 4451.001u 0
+ 4600u 0 4600.001u 20n 4601u 20n 4601.001u 0
+ 4750u 0 4750.001u -20n 4751u -20n 4751.001u 0
+ 4900u 0 4900.001u 90n 4901u 90n 4901.001u 0
+ 5050u 0 5050.001u -90n 5051u -90n 5051.001u 0
+ 5200u 0 5200.001u 3u 5201u 3u 5201.001u 0
+ 5350u 0 5350.001u -3u 5351u -3u 5351.001u 0
+ 5500u 0 5500.001u 75n 5501u 75n 5501.001u 0
+ 5650u 0 5650.001u -75n 5651u -75n 5651.001u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vmeter) v(cal_done) v(flood) v(ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
tran 0.1u 5.85m 0 1u
let isens = i(vmeter)
wrdata wave.txt v(vdd) isens v(cal_done) v(flood) v(ebb) v(trim_flood4) v(trim_flood3) v(trim_flood2) v(trim_flood1) v(trim_flood0) v(trim_ebb4) v(trim_ebb3) v(trim_ebb2) v(trim_ebb1) v(trim_ebb0)
.endc
.end
