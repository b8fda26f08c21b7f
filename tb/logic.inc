* clock, 32.768 kHz with 100 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 100n 100n {0.5/32768 - 100n} {1/32768})
rclk clk_src clk 1k
cclk clk 0 5f

* reset held through the supply ramp, released at 200 us
vreset reset_src 0 pwl(0 {vdd} 200u {vdd} 200.1u 0)
rreset reset_src reset 1k
creset reset 0 5f

* calibration logic and its bridges
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model cal_out dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tobex_cal.vvp"]
abridge_in [clk reset trip_flood trip_ebb] [clk_d reset_d trip_flood_d trip_ebb_d] cal_in
acal [clk_d reset_d trip_flood_d trip_ebb_d]
+ [trim_flood4_d trim_flood3_d trim_flood2_d trim_flood1_d trim_flood0_d
+ trim_ebb4_d trim_ebb3_d trim_ebb2_d trim_ebb1_d trim_ebb0_d
+ plate_d amp_reset_d blank_d done_d] cal_logic
abridge_out [trim_flood4_d trim_flood3_d trim_flood2_d trim_flood1_d trim_flood0_d
+ trim_ebb4_d trim_ebb3_d trim_ebb2_d trim_ebb1_d trim_ebb0_d
+ plate_d amp_reset_d blank_d done_d]
+ [trim_flood4 trim_flood3 trim_flood2 trim_flood1 trim_flood0
+ trim_ebb4 trim_ebb3 trim_ebb2 trim_ebb1 trim_ebb0
+ plate_ctrl amp_reset blank done] cal_out
