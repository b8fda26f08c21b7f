# Tobex

Tobex is a change-of-charge event front end on SKY130 for a wearable piezoelectric pulse and pressure patch. A charge amplifier holds the sensor electrode at a virtual ground equal to VREF. When 50 fC arrives at the electrode Tobex emits a flood event, and when 50 fC leaves it emits an ebb event. Both thresholds are calibrated at every power-up against an on-chip 50 fC test charge, which a pair of MIM capacitors with equal perimeters moves. The amplifier is reset after each event, so a step between one and two thresholds gives exactly one event of its own polarity. The budget is 1.6 uA from a 1.62 to 1.98 V supply.

```
            +---------------------------- tobex_core ------------------------------------+
 elec ------+--[cinj]--< plate, plate_b    +------- comparator (flood) <-- vref - Vdac(f)   |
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

All figures below come from one run of `bash .ci/run` in a fresh clone with an empty HOME (52 minutes on 8 cores, 3113 s, at commit 2ab3b25, `signoff run` on `signoff/tobex.toml` and `signoff/tobex_core.toml`, verdict SIGNOFF PASS for both, with nothing in the pending list), at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). The drawn core (the charge amplifier with its MIM array, both comparators and both trim DACs) is simulated from its extracted layout. The bias block, the pseudo-resistor's gate drive, the V-to-I reference, the event latch, the one-shot, the injector switches and the logic buffers are schematics with estimated wire loads. The calibration logic is cosimulated in the chip, sequence, steps and trials testbenches and in the model bench's events deck. The model rows come from the real-number model on parameters that the model bench measures on the transistors at the same corner in the same run. The mismatch rows use fixed-seed samples at tt. The margin is the distance to the nearer limit at the worst corner.

The remaining seven leaves are now drawn (below), and the whole-circuit benches simulate four of them, the event latch, the one-shot, the injector's switches and the logic buffers, from their extracted layouts. The figures in the tables were made before that. In the CI run of the drawn leaves (commit 3003f3c, in a fresh clone with an empty HOME) the drawn-core configuration ended SIGNOFF PASS in 828 s, with DRC and LVS of all eleven cells, the loop phase margin on the extracted amplifier, bias block and gate drive at 84.7, 84.8 and 84.7 deg, and the V-to-I loop's phase margin on its extracted cell at 68.2, 68.9 and 68.1 deg (tt, slow, fast, row core_vtoi_phase_margin). The whole-circuit configuration of that run had passed its specification check, 51 of 51 items in 2763 s, but its planted faults were still running when this was written, so its verdict is not given here. The model rows held, with the model's event width at 11.44, 12.89 and 10.29 us (tt, slow, fast) against 10.46, 11.78 and 9.35 us with the one-shot's schematic. Of its benches, the chip bench had ended at the three corners with calibrated thresholds of 49.27 and 49.28 fC at tt, 56.43 and 55.23 fC at slow and 44.10 and 44.64 fC at fast (flood and ebb), calibration in 1051 us, no error in the short sequence, and 0.698 uA of supply at tt, the steps bench's three corners gave exactly one event of the right polarity for +-75 fC, none for +-30 fC and no error on the +-3 and +-6 pC steps, with latencies of 5.78 and 5.74 us at tt, 7.02 and 6.73 us at slow and 5.23 and 5.26 us at fast (flood and ebb), and the latch bench, with the event latch, one-shot and logic buffers extracted, gave no wrong or missing event at any corner. Single runs at tt on the drawn leaves, each by `signoff sim` on one bench, gave these figures:

| Bench | Leaves extracted | Figure | Schematic | Extracted |
|---|---|---|---|---|
| latch | event_latch, oneshot, logic_buffer | wrong or missing events | 0 | 0 |
| latch | event_latch, oneshot, logic_buffer | refractory time | 9.47 us | 10.36 us |
| vtoi_loop (tobex_core) | vtoi, both DACs | V-to-I loop phase margin | 72.98 deg | 68.24 deg |
| loop | bias, leak_drive, chargeamp | loop phase margin, resting offset | 85.13 deg, -3.80 mV | 84.71 deg, -3.93 mV |
| leak | bias, leak_drive, chargeamp | decay after +45 and -45 fC | 1.183 s, 1.008 s | 1.231 s, 1.044 s |
| leak, 20 samples | bias, leak_drive, chargeamp | decay after +45 and -45 fC | 0.86 to 1.61 s, 0.62 to 1.48 s | 0.96 to 1.90 s, 0.77 to 1.87 s |

The latest CI run, on the files of commit e7c9c8f (the wire loads between cells moved into the whole-circuit fixture, and ngspice's KLU solver), took 32 minutes (1923 s) and ended SIGNOFF PASS for both configurations, with nothing pending. An earlier run of the same files but for comments took 45 minutes, because this machine's speed varies from run to run. Every figure below is the same in both runs to the digits given, except the resting offset at fast, -7.05 mV there against -7.06 mV (Sign-off time, in the design notes).

| Row | Limit | tt | slow | fast | Margin | Unit |
|---|---|---|---|---|---|---|
| flood threshold after calibration | 42.5 to 57.5 | 49.26 | 56.42 | 44.08 | 1.08 | fC |
| ebb threshold after calibration | 42.5 to 57.5 | 49.21 | 55.19 | 44.48 | 1.98 | fC |
| flood trim codes to spare (20 samples) | at least 3 | 9.6 to 15.0 | | | | codes |
| ebb trim codes to spare (20 samples) | at least 3 | 10.8 to 15.1 | | | | codes |
| flood events for +75 fC | exactly 1 | 1 | 1 | 1 | | events |
| ebb events for -75 fC | exactly 1 | 1 | 1 | 1 | | events |
| wrong-polarity events for +-75 fC | 0 | 0 | 0 | 0 | | events |
| events for +-30 fC | 0 | 0 | 0 | 0 | | events |
| flood latency | at most 10 | 5.68 | 6.92 | 5.12 | | us |
| ebb latency | at most 10 | 5.60 | 6.60 | 5.12 | | us |
| calibration time | at most 2000 | 1051 | 1051 | 1051 | | us |
| loop phase margin with the sensor | at least 55 | 85.1 | 85.5 | 84.9 | | deg |
| the same on the drawn amplifier alone (tobex_core) | at least 55 | 85.1 | 85.5 | 84.9 | | deg |
| supply current | at most 1.6 (stretch 0.8) | 0.698 | | | | uA |
| short sequence errors | 0 | 0 | 0 | 0 | | events |
| 24-step record errors | 0 | 0 | | | | events |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | |
| input-referred noise, 1 Hz to 10 kHz (stretch, from .noise) | at most 0.5 | 0.199 | 0.193 | 0.210 | | fC rms |
| model against transistors, flood threshold | at most 10 | 0.12 | 0.09 | 0.24 | | % |
| model against transistors, ebb threshold | at most 10 | 0.05 | 0.22 | 0.45 | | % |
| logic after routing: violations, setup slack, hold slack (slow and fast, 5% derate) | 0, at least 0, at least 0 | 0, 5256, 0.11 | | | | -, ns, ns |

Trim codes loaded by the calibration were 13 and 13 at tt and slow, and 14 and 14 at fast (flood and ebb). The injector is a pair of MIM capacitors with equal perimeters driven in antiphase, which moves 49.1 fC at tt, 54.7 fC at slow and 43.8 fC at fast on the extracted core, and each calibrated threshold lies between that charge and one LSB above it (Thresholds at the corners, in the design notes). The supply current is the vdd source's current in ngspice, including the 50 nA ibias. The cosimulated logic draws none there. The flow bench's power report gives the routed logic 2.47 nW of leakage and 106 nW in all at the worse of its slow and fast Liberty files, most of it in the clock tree, which keeps running after calibration. That estimate, about 60 nA at 1.8 V (described in the flow manual), would bring the supply near 0.76 uA at tt.

Every analog block is drawn, and every drawn cell passes DRC (KLayout and Magic) and LVS in the drawn-core configuration (`signoff/tobex_core.toml`): chargeamp 5,875 um2, comparator 1,164 um2 (two instances), trim_dac_flood 3,353 um2, trim_dac_ebb 3,692 um2, vtoi 12,413 um2, bias 6,440 um2, leak_drive 5,013 um2, event_latch 266 um2, oneshot 379 um2, injector 285 um2 and logic_buffer 24.8 um2 (sixteen instances), 40,441 um2 in all before the wiring between them. The datasheet shows each cell. The benches of the whole circuit simulate every leaf from its extracted layout but the bias block, the pseudo-resistor's gate drive and the V-to-I reference, which they still take from their schematics, because extracted they made those runs several times slower. That item is open in `signoff/pending`. The drawn-core configuration runs its loop bench on the extracted amplifier, bias block and gate drive, and the V-to-I loop bench on the extracted V-to-I cell. All four planted faults were caught: a Miller capacitor typed at a tenth of its side in the V-to-I loop (row vtoi_phase_margin), a one-shot ramp capacitor typed at 2.6 um in place of 8.6 um (row model_refractory, 2.50 to 2.62 us against 5 to 20 us), the search testing the candidate code in place of the code below it (row logic_bench), and a missing via on the comparator's tail (LVS). Each circuit fault is now one patch that types the same wrong size into the leaf's schematic and its layout script, with a layout build. Run once with `signoff run signoff/tobex.toml --only faults` in the working tree, while the whole circuit still simulated the extracted V-to-I cell and one-shot, the Miller fault gave 15.29 to 15.54 deg at the three corners and the ramp fault a model refractory time of 2.93 us at slow, both caught (that run was stopped once they had failed).

The project's own rows in `signoff/tobex.toml` (the same run) hold the design in its corners and over mismatch:

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| +-3 pC and +-6 pC steps, missing or extra events | 0 | 0 | 0 | 0 | events |
| latch and one-shot, recorded trips, wrong or missing events | 0 | 0 | 0 | 0 | events |
| V-to-I loop phase margin | at least 55 | 73.0 | 73.6 | 72.7 | deg |
| decay time constant after +45 fC | 0.5 to 2 | 1.18 | 1.37 | 1.32 | s |
| decay time constant after -45 fC | 0.5 to 2 | 1.01 | 1.17 | 1.02 | s |
| comparator delay for 2 mV overdrive | at most 10 | 5.19 | 5.57 | 4.20 | us |
| amplifier headroom (least Vds less 4 Ut) | at least 0 | 48 | 58 | 32 | mV |
| untrimmed flood threshold at code 16 | 25 to 75 | 55.3 | 63.2 | 47.8 | fC |
| untrimmed ebb threshold at code 16 | 25 to 75 | 55.6 | 62.1 | 48.8 | fC |
| resting output offset | -10 to 10 | -3.8 | -4.2 | -7.1 | mV |
| drift over 1 s after a reset | -5 to 5 | -2.0 | -1.9 | -3.7 | mV |
| smallest DAC step | at least 0.5 | 0.99 | 0.97 | 0.99 | LSB |
| largest overdrive among misread calibration trials | at most 0.8 | 0 | 0 | 0 | mV |
| largest move of the tested reference between a trial's step and its sample | at most 0.4 | 0.025 | 0.034 | 0.023 | mV |
| calibration trials whose comparator is already tripped at the step | 0 | 0 | 0 | 0 | trials |
| calibrated flood, ebb threshold (20 samples, own injector) | 42.5 to 57.5 | 49.4 to 50.9, 49.1 to 50.8 | | | fC |
| decay time constants (20 samples), flood, ebb | 0.5 to 2 | 0.86 to 1.61, 0.62 to 1.48 | | | s |
| events for +-75 and +-30 fC steps (4 samples) | as the locked rows | 1, 1, 0, 0 in every sample | | | events |
| model's calibrated flood threshold | 42.5 to 57.5 | 49.90 | 57.08 | 44.70 | fC |
| model's calibrated ebb threshold | 42.5 to 57.5 | 50.14 | 56.03 | 45.60 | fC |
| model's latency after a 75 fC step, either sign | at most 10 | 5.81 | 7.04 | 5.10 | us |
| model's event width (one-shot design range) | 5 to 20 | 10.46 | 11.78 | 9.35 | us |
| sides on which the model and the transistors load different codes, boundary trial at 0.8 mV or more | 0 | 0 | 0 | 0 | sides |
| model's latency on 5 fC/us ramps against the transistors', worse side | at most 0.5 | 0.17 | 0.29 | 0.10 | us |
| short record on the model, missing and extra events (recorded, no limit) | | 0, 0 of 220 | 0, 0 of 193 | 0, 0 of 245 | events |

The long records on the model (two wrist pulses, pressure steps, a drifting pulse and a linearity sweep) are in the datasheet with their runs. After that CI run, `signoff run --release -j 12` was run in the same clone on `signoff/tobex_core.toml` (45 s) and then on `signoff/tobex.toml` (3193 s): both ended SIGNOFF PASS as releases, with nothing pending, and every figure of the tobex release run equals that of the CI run.

## Set-up and test

Two commands set the project up on a fresh machine and check it. The first installs what the project uses, builds everything from source, runs the tests and runs the sign-off on every configuration in `signoff/`. The second runs the tests alone.

```
bash .ci/run
make test
```

The project needs `signoff`, its sign-off tool, on the PATH, with ngspice 45 (with d_cosim and ivlng), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen, KLayout and the sky130A PDK under `PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the levels above (`tobex_core`, `tobex`) |
| `layout/` | One Magic script a drawn cell, on the PDK's device generators, and the picture script |
| `rtl/` | Calibration logic and its cosimulation wrapper |
| `model/` | Real-number model of the analog front end, its chip and record testbenches, the record generator and the expected-event counter |
| `flow/` | OpenROAD flow of the calibration logic (sky130hd) and its report reader |
| `tb/` | ngspice testbenches, the model bench, the logic testbench and the event measurement |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet with its curves and their script, model and flow manuals, design review and design notes |
| `tests/` | Tests of the project's own measurement code, test cases (records, parameter sets) and planted faults |

Targets outside CI: `make records` runs the long records on the model (`MODEL_PARAMS=FILE` picks the parameter set), `make flow` runs the OpenROAD flow alone, `make plots` draws the datasheet's curves from a sign-off run folder, and `make crossings` runs the crossings of the ranges.
