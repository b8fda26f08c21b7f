.subckt tobex_core elec amp_out vref rst rst_b plate plate_b
+ trim_flood4 trim_flood3 trim_flood2 trim_flood1 trim_flood0
+ trim_ebb4 trim_ebb3 trim_ebb2 trim_ebb1 trim_ebb0
+ trip_flood trip_ebb nbias pbias prwell1 prwell2 vdd vss

* amplifier, feedback and reset
xamp elec elec amp_out vref rst rst_b plate plate_b prgate balance nbias pbias vdd vss chargeamp
xleak amp_out prgate balance nbias pbias prwell1 prwell2 vdd vss leak_drive

* thresholds
xvtoi vref replica replica nbias pbias dacn dacp vdd vss vtoi
xdacf ref_flood vref trim_flood4 trim_flood3 trim_flood2 trim_flood1 trim_flood0 dacn vdd vss trim_dac_flood
xdace ref_ebb vref trim_ebb4 trim_ebb3 trim_ebb2 trim_ebb1 trim_ebb0 dacp vdd vss trim_dac_ebb

* comparators, ota outputs idle high
xcmpf ref_flood amp_out trip_flood nbias pbias vdd vss comparator
xcmpe amp_out ref_ebb trip_ebb nbias pbias vdd vss comparator

.ends tobex_core
