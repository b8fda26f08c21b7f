current_design tobex_cal

# 32.768 kHz
set period [expr {1.0e9 / 32768}]
create_clock -name clk -period $period [get_ports clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# comparator trips
# The plate steps on a rising edge and the trips are sampled one period later, on the
# next rising edge. The 10 us input delay leaves the logic the rest of that period.
set_input_delay -max 10000 -clock clk [get_ports {trip_flood trip_ebb}]
set_input_delay -min 0 -clock clk [get_ports {trip_flood trip_ebb}]

# reset
# Reset is released at any time and synchronised by two flops, so a removal check on it
# means nothing and is dropped. Its recovery check keeps a half-cycle bound.
set_input_delay [expr {$period / 2}] -clock clk [get_ports reset]
set_false_path -hold -from [get_ports reset]

# analog controls
# The analog blocks act on every output at the next rising edge at the earliest. They
# keep 10 us to settle, which leaves the logic 5 us after a falling edge (amp_reset and
# both trims).
set_output_delay -max 10000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
