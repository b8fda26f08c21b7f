* The operating point goes straight to gmin stepping. From the powered-down start, the direct
* Newton step overflowed once in a V-to-I resistor's body (steps testbench, tt, mismatch sample 2),
* an ngspice error that voids the run, while gmin stepping reaches the same solution.
.options noopiter

* supply, reference and bias current, ramped together from supply_start (0 for a power-up)
vsup vsup 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
rsup vsup vdd 1
csup vdd 0 1n
vref_src vref_src 0 pwl(0 {vref*supply_start} {supply_ramp} {vref})
rref vref_src vref 1k
cref vref 0 100p
ibias_src vdd ibias pwl(0 {50n*supply_start} {supply_ramp} 50n)

* sensor, 10 pF and 1 TOhm returned to vref, charge source through an ammeter
csens elec vref 10p
rsens elec vref 1T
vmeter sens elec 0

* whole analog circuit
xtop elec vref ibias flood ebb cal_done
+ trim_flood4 trim_flood3 trim_flood2 trim_flood1 trim_flood0
+ trim_ebb4 trim_ebb3 trim_ebb2 trim_ebb1 trim_ebb0
+ plate_ctrl amp_reset blank done trip_flood trip_ebb vdd 0 tobex

* estimated wire loads of the routes between cells, placed on the hierarchical nodes so that the
* netlists of tobex and tobex_core hold devices and instances only: trip and reset routes across
* the core, 5 fF each; the amplifier output to both comparators, 10 fF; the electrode route, 5 fF
cwire_cmp_flood xtop.cmp_flood 0 5f
cwire_cmp_ebb xtop.cmp_ebb 0 5f
cwire_rst xtop.rst 0 5f
cwire_rst_b xtop.rst_b 0 5f
cwire_amp_out xtop.amp_out 0 10f
cwire_elec elec 0 5f
* the balance route from the gate drive's sink to the amplifier's input branch, 5 fF
cwire_balance xtop.xcore.balance 0 5f
* plate routes from the injector's switches to the mim array, 5 fF each
cwire_plate xtop.plate 0 5f
cwire_plate_b xtop.plate_b 0 5f

* next stages, pads and the logic inputs
cflood flood 0 100f
cebb ebb 0 100f
ccal_done cal_done 0 100f
ctrip_flood trip_flood 0 5f
ctrip_ebb trip_ebb 0 5f
