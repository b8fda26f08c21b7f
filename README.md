# Tobex

Tobex is a change-of-charge event front end on SKY130 for a wearable piezoelectric pulse and pressure patch. A charge amplifier holds the sensor electrode at a virtual ground equal to VREF. When 50 fC arrives at the electrode Tobex emits a flood event, and when 50 fC leaves it emits an ebb event. Both thresholds are calibrated at every power-up against an on-chip 50 fF capacitor. The amplifier is reset after each event, so a step between one and two thresholds gives exactly one event of its own polarity. The budget is 1.6 uA from a 1.62 to 1.98 V supply.

```
            +---------------------------- tobex_core ------------------------------------+
 elec ------+--[cinj]--< plate (injector)  +------- comparator (flood) <-- vref - Vdac(f)   |
            +--[cf, 10 units]--+           |                   trim_dac_flood + vtoi       |
            +--[pseudo-R]------+           |                                               |
            +--[reset pmos]----+           |                                               |
            +-- (-) chargeamp (+)-- vref   +------- comparator (ebb)   <-- vref + Vdac(e)   |
                       |  amp_out ---------+                   trim_dac_ebb                |
            +----------------------------------------------------------------------------+
  comparator trips --> event_latch --> flood, ebb (blanked during calibration)
                            |  \--> oneshot --> amplifier reset, latch clear
  clk, reset --> tobex_cal (SystemVerilog) --> trims, plate, amplifier reset, blank, cal_done
  ibias --> bias --> nbias, pbias and the pseudo-resistor bias
```

## Results

RESULTS_TABLE

## Set-up and test

Two commands set the project up on a fresh machine and check it. The first installs what the project uses, builds everything from source, runs the tests and runs the sign-off on every configuration in `signoff/`. The second runs the tests alone.

```
bash .ci/run
make test
```

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice 45 (with d_cosim and ivlng), Icarus Verilog, Yosys and the sky130A PDK under `PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the levels above (`tobex_core`, `tobex`) |
| `rtl/` | Calibration logic and its cosimulation wrapper |
| `tb/` | ngspice testbenches, the logic testbench and the event measurement |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | Tests of the project's own measurement code |
