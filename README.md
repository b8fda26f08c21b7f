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

All figures below come from one run of `bash .ci/run` in a fresh clone (`signoff run signoff/tobex.toml`, verdict SIGNOFF OPEN), on the schematic netlists with estimated wire loads, at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). Nothing is drawn or extracted yet. The calibration logic is cosimulated in the chip and sequence testbenches. The trim spares come from 20 fixed-seed mismatch samples at tt.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| flood threshold after calibration | 42.5 to 57.5 | 51.5 | **59.4** | 43.9 | fC |
| ebb threshold after calibration | 42.5 to 57.5 | 49.8 | **58.1** | 43.1 | fC |
| flood trim codes to spare (mismatch) | at least 3 | 12.8 to 15.4 | | | codes |
| ebb trim codes to spare (mismatch) | at least 3 | 13.0 to 15.5 | | | codes |
| flood events for +75 fC | exactly 1 | 1 | 1 | 1 | events |
| ebb events for -75 fC | exactly 1 | 1 | 1 | 1 | events |
| wrong-polarity events for +-75 fC | 0 | 0 | 0 | 0 | events |
| events for +-30 fC | 0 | 0 | 0 | 0 | events |
| flood latency | at most 10 | 4.05 | 4.77 | 3.64 | us |
| ebb latency | at most 10 | 3.84 | 4.54 | 3.55 | us |
| calibration time | at most 2000 | 1051 | 1051 | 1051 | us |
| loop phase margin with the sensor | at least 55 | 83.7 | 83.9 | 83.6 | deg |
| supply current | at most 1.6 (stretch 0.8) | 0.906 | 0.887 | 0.946 | uA |
| short sequence errors | 0 | 0 | 0 | 0 | events |
| 24-step record errors | 0 | 0 | | | events |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| input-referred noise, 1 Hz to 10 kHz (stretch, from .noise) | at most 0.5 | 0.180 | 0.174 | 0.193 | fC rms |
| model against transistors | within 10% | not built | | | % |
| logic flow (routing, setup, hold) | 0 violations, no negative slack | not built | | | |

The slow thresholds miss the limit by the PDK's MIM tolerance and stay in the pending list (see Thresholds at the slow corner in the design notes). The supply current is the vdd source's current in ngspice, including the 50 nA ibias. The cosimulated logic draws none there, and its leakage is not yet estimated. Trim codes loaded by the calibration were 16 and 15 at tt and fast, and 16 and 16 at slow.

The project's own rows in `signoff/tobex.toml` (the same run) hold the design in its corners:

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| +-3 pC and +-6 pC steps, missing or extra events | 0 | 0 | 0 | 0 | events |
| V-to-I loop phase margin | at least 55 | 75.4 | 76.1 | 75.1 | deg |
| decay time constant after +45 fC | 0.5 to 2 | 1.08 | 1.26 | 1.17 | s |
| decay time constant after -45 fC | 0.5 to 2 | 0.95 | 1.12 | 0.98 | s |
| comparator delay for 2 mV overdrive | at most 10 | 5.11 | 4.98 | 4.35 | us |
| amplifier headroom (least Vds - Vdsat) | at least 0 | 50 | 55 | 42 | mV |
| untrimmed flood threshold at code 16 | 25 to 75 | 52.0 | 59.9 | 44.5 | fC |
| untrimmed ebb threshold at code 16 | 25 to 75 | 52.1 | 58.7 | 45.3 | fC |
| resting output offset | -10 to 10 | -2.1 | -2.8 | -2.0 | mV |
| drift over 1 s after a reset | -5 to 5 | -1.2 | -1.3 | -1.3 | mV |
| smallest DAC step | at least 0.5 | 0.99 | 0.97 | 0.99 | LSB |

Not yet built: the real-number model, the OpenROAD flow of the logic, the drawn core with DRC, LVS and extraction, and the planted faults. Each is listed in `signoff/pending`.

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
