.include tobex_core.spice

.subckt tobex elec vref ibias flood ebb cal_done
+ trim_flood4 trim_flood3 trim_flood2 trim_flood1 trim_flood0
+ trim_ebb4 trim_ebb3 trim_ebb2 trim_ebb1 trim_ebb0
+ plate_ctrl amp_reset blank done trip_flood trip_ebb vdd vss

xbias ibias nbias pbias vref prwell1 prwell2 vdd vss bias
xcore elec amp_out vref rst rst_b plate plate_b
+ tf4 tf3 tf2 tf1 tf0 te4 te3 te2 te1 te0
+ cmp_flood cmp_ebb nbias pbias prwell1 prwell2 vdd vss tobex_core

* events
xlatch cmp_flood cmp_ebb blank_in clear flood ebb latched vdd vss event_latch
xshot latched cmp_flood cmp_ebb amp_reset_in clear rst rst_b nbias pbias vdd vss oneshot
xinj plate_in plate plate_b vref vdd vss injector

* calibration logic inputs
xbtf4 trim_flood4 tf4 vdd vss logic_buffer
xbtf3 trim_flood3 tf3 vdd vss logic_buffer
xbtf2 trim_flood2 tf2 vdd vss logic_buffer
xbtf1 trim_flood1 tf1 vdd vss logic_buffer
xbtf0 trim_flood0 tf0 vdd vss logic_buffer
xbte4 trim_ebb4 te4 vdd vss logic_buffer
xbte3 trim_ebb3 te3 vdd vss logic_buffer
xbte2 trim_ebb2 te2 vdd vss logic_buffer
xbte1 trim_ebb1 te1 vdd vss logic_buffer
xbte0 trim_ebb0 te0 vdd vss logic_buffer
xbplate plate_ctrl plate_in vdd vss logic_buffer
xbreset amp_reset amp_reset_in vdd vss logic_buffer
xbblank blank blank_in vdd vss logic_buffer
xbdone done cal_done vdd vss logic_buffer

* comparator outputs to the logic
xbtripf cmp_flood trip_flood vdd vss logic_buffer
xbtripe cmp_ebb trip_ebb vdd vss logic_buffer

.ends tobex
