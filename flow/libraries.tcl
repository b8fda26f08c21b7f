# the routed block timed with each candidate library, to choose the corners
set results [file normalize [file dirname [info script]]/../build/flow/results/sky130hd/tobex_cal/base]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set conditions {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95 tt_025C_1v80}

define_corners {*}$conditions
foreach condition $conditions {
  read_liberty -corner $condition $lib_dir/sky130_fd_sc_hd__$condition.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach condition $conditions {
  puts "\nlibrary $condition"
  report_checks -path_delay max -scenes $condition -format end
  report_checks -path_delay min -scenes $condition -format end
  report_power -scene $condition
}
