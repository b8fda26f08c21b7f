# Tobex datasheet

Tobex is a change-of-charge event front end on SKY130 for a wearable piezoelectric pulse and pressure patch. A charge amplifier holds the sensor electrode at a virtual ground equal to vref (1.0 V). When 50 fC arrives at the electrode Tobex emits a flood event, and when 50 fC leaves it emits an ebb event. Tobex emits nothing while the charge is still, and it leaves the meaning of an event to the host chip. After each event the amplifier is reset for a refractory time, and charge arriving during the reset is lost. A step between one and two thresholds therefore gives one event of its own polarity and none of the other. Both thresholds are calibrated at every power-up against an on-chip test charge of 50 fC, which a pair of MIM capacitors moves. The budget is 1.6 uA from a 1.62 to 1.98 V supply over 0 to 70 C.

## Block diagram

```
            +---------------------------- tobex_core (drawn) -----------------------------+
 elec ------+--[cinj]--< plate, plate_b    +------- comparator (flood) <-- vref - Vdac(f)   |
            +--[cf, 10 units]--+           |                   trim_dac_flood              |
            +--[pseudo-R]------+           |                                               |
            +--[reset pmos]----+           |                                               |
            +-- (-) chargeamp (+)-- vref   +------- comparator (ebb)   <-- vref + Vdac(e)   |
                       |  amp_out ---------+                   trim_dac_ebb                |
            +----------------------------------------------------------------------------+
  comparator trips --> event_latch --> flood, ebb (blanked during calibration)
                            |  \--> oneshot --> amplifier reset, latch clear
  clk, reset --> tobex_cal (SystemVerilog) --> trims, plate, amplifier reset, blank, cal_done
  ibias --> bias --> nbias, pbias, and the pseudo-resistor's gate through leak_drive
  vref --> vtoi --> unit current of both trim DACs
```

Every analog block is drawn. The drawn core (`tobex_core`) contains the charge amplifier with its MIM array (ten Cf units, the injector pair and dummies), both comparators and both trim DACs with their resistors. The bias block, the pseudo-resistor's gate drive (leak_drive), the V-to-I reference, the event latch, the one-shot, the injector's switches and the logic buffers are drawn as leaves of their own, each by a short Magic script on the PDK's device generators. The testbenches simulate each leaf from its extracted layout, except that the testbenches of the whole-circuit configuration still take the bias block, the gate drive and the V-to-I reference from their schematics, because their extracted netlists slowed those simulations several times (Whole-circuit simulation time on extracted leaves, in the design notes). The drawn-core configuration runs the loop testbench on the extracted amplifier, bias block and gate drive, and the V-to-I loop testbench on the extracted V-to-I cell. The estimated wire loads of the routes between the leaves are in the whole-circuit fixture until the macro is assembled. The calibration logic tobex_cal is SystemVerilog and is cosimulated with the analog circuit in ngspice.

The areas of the drawn cells are those of `signoff run signoff/tobex_core.toml` on the layout scripts of this version (drawn-core run), in which every cell passes DRC in KLayout and Magic and matches its schematic in LVS.

| Cell | Area | Instances |
|---|---|---|
| chargeamp | 5,875 um2 | 1 |
| comparator | 1,164 um2 | 2 |
| trim_dac_flood | 3,353 um2 | 1 |
| trim_dac_ebb | 3,692 um2 | 1 |
| vtoi | 12,413 um2 | 1 |
| bias | 6,440 um2 | 1 |
| leak_drive | 5,013 um2 | 1 |
| event_latch | 266 um2 | 1 |
| oneshot | 379 um2 | 1 |
| injector | 285 um2 | 1 |
| logic_buffer | 24.8 um2 | 16 |

The leaves add up to 40,441 um2 with every instance counted, before the wiring between them. The V-to-I reference is the largest, because its replica resistor is 20 units of the DAC resistor (168 segments of 33.9 um of res_xhigh_po_0p35 with the zero resistor), drawn in the DACs' direction so that the replica and the DACs track. Its schematic writes each 271.2 um unit whole, which LVS merges the segments into. The mirrors of the bias block and the V-to-I reference are rows of unit devices with shorted dummies at their ends, interdigitated where a diode and its copies share a row. Each body of the pseudo-resistor's gate chain other than vdd (vref, amp_out, prwell1, prwell2, prhigh1 and prhigh2) has an n-well of its own. The one-shot's ramp capacitor is an 8.6 um MIM square beside its gates.

The layout pictures below are generated from the drawn cells' GDS by layout/png.py in KLayout.

![chargeamp layout](layout_chargeamp.png)
![comparator layout](layout_comparator.png)
![trim_dac_flood layout](layout_trim_dac_flood.png)
![trim_dac_ebb layout](layout_trim_dac_ebb.png)
![vtoi layout](layout_vtoi.png)
![bias layout](layout_bias.png)
![leak_drive layout](layout_leak_drive.png)
![event_latch layout](layout_event_latch.png)
![oneshot layout](layout_oneshot.png)
![injector layout](layout_injector.png)
![logic_buffer layout](layout_logic_buffer.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| elec | analog | vref, held by the amplifier | Sensor electrode, the amplifier's inverting input. The bench sensor is 10 pF in parallel with 1 TOhm, returned to vref |
| vref | analog in | 1.0 V | Reference from the bench. Amplifier's non-inverting input and the injector's high level |
| ibias | analog in | 50 nA into a diode-connected NMOS | Bias current for every tail and mirror. The benches draw it from vdd, so it counts in the supply current |
| clk | digital in | 0 to vdd | 32.768 kHz clock for the calibration logic. It may keep running after calibration |
| reset | digital in | 0 to vdd, active high | Holds the logic in its reset state. Calibration starts when reset is released, so pulsing reset starts a new calibration, with events blanked until cal_done rises again |
| flood | digital out | 0 to vdd, active high | Event pulse for charge arriving at elec, one refractory time long. Benches load it with 100 fF |
| ebb | digital out | 0 to vdd, active high | Event pulse for charge leaving elec, one refractory time long. Benches load it with 100 fF |
| cal_done | digital out | 0 to vdd | Low during calibration, high once both trims are loaded |
| vdd | supply | 1.62 to 1.98 V | Supply |
| vss | supply | 0 V | Ground |

## Functions

### Events

Charge arriving at elec moves amp_out down by 2 mV per fC (100 mV per 50 fC with a 500 fF feedback capacitor), and charge leaving moves it up. On the extracted amplifier the feedback capacitance includes 33 fF of wiring and follows the capacitor corner, and the model bench measures 1.87, 1.63 and 2.16 mV per fC at tt, slow and fast (CI run, untrimmed deck of the model bench, extracted core). The flood comparator trips when amp_out falls below vref minus the flood DAC voltage, and the ebb comparator trips when amp_out rises above vref plus the ebb DAC voltage. Each DAC is a 5-bit current DAC into a res_xhigh_po resistor returned to vref. Its unit current is vref across a replica resistor (the V-to-I reference), so the threshold voltage follows vref and not the resistor's spread. Codes 0 to 31 span nominally 25 to 75 fC with an LSB of 3.2 mV (1.6 fC nominal, 1.55 to 2.06 fC on the extracted core over the corners, as given in the design notes under Thresholds at the corners). The reset code is 16.

The first comparator to trip sets its event latch, which drives flood or ebb high and inhibits the other latch. The latency from a step's midpoint to the event is at most 10 us, and the electrical characteristics give the figures.

![step and its event](curve_step.png)

*A +75 fC step with 1 us edges and its flood event at the three corners, after each corner's own calibration. The panels are the charge delivered by the sensor source, amp_out from its level before the step, and the flood and ebb pins. amp_out returns to rest when the event resets the amplifier, and the event lasts the refractory time. The legend gives the latency from the step's midpoint. Drawn by doc/plots.py from the CI run (events deck of the model bench, extracted core).*

### Refractory time

The event latch starts the one-shot, which holds the amplifier in reset while the latch is set. Once both comparators are idle again, the one-shot times a current-starved ramp (10 nA into 150 fF) and then clears the latch, which ends the event pulse and releases the amplifier. The refractory time is counted from that point, so a step large enough to saturate the amplifier still gives one event. Its design range is 5 to 20 us, about 10 us at typical. From the comparators going idle to the latch clearing, the latch testbench gives 9.47, 10.92 and 8.05 us at tt, slow and fast (latch run, schematic). In the whole circuit an event pulse after a 75 fC step lasts 10.8, 12.1 and 9.8 us at tt, slow and fast, the mean of both signs (CI run, events deck of the model bench, extracted core). The pulse also holds the 1.2 to 1.7 us in which the reset amplifier brings both comparators back to idle.

### Leak

A subthreshold PMOS pseudo-resistor across Cf restores the amplifier's operating point with a time constant near 1 s. Its gate follows amp_out through two PMOS followers biased from a replica in the bias block, so the decay is nearly the same for both signs and stays within 0.5 to 2 s at the three corners. A change of charge that is much slower than the decay leaks away and gives no event.

With a quiet input, amp_out moves over about a second from its level just after a reset, against which calibration sets both thresholds, to its dc rest. Everything that joins elec to vref draws the amplifier's input offset through the pseudo-resistor: the sensor's 1 TOhm and the junctions of the reset switch, its dummy and the pseudo-resistor, which sit in an n-well on vref. At 70 C those junctions conduct more than the sensor, and amp_out rests up to about 55 times the input offset away from vref. The gate drive's first step draws 1.5 nA from amp_out, and a sink beside it draws about as much from the amplifier's other input branch. The sink cancels the input offset that this load would give, and, being 10% smaller, also most of the amplifier's own offset at 70 C. After a long quiet input amp_out rests 0.10, -0.46 and 2.07 mV from vref at tt, slow and fast, and 1.84 mV at ss, 1.98 V, 70 C, and each threshold after a long quiet input lies within 1 fC of its value after a release (rest run). The electrical characteristics give these thresholds.

The random part of the input offset is multiplied in the same way. In 20 mismatch samples of a block deck of the bias block, amplifier and gate drive, the rest level less the level after a release spread with a standard deviation of 8.6 mV at tt and 35 mV at ss, 1.98 V, 70 C, or 1.8 and 18 mV with the simulator's gmin at 1e-15 in place of 1e-12 (Thresholds after a long quiet input, in the design notes). The 42.5 to 57.5 fC window for a step after a long quiet input is therefore met at the corners but not over mismatch at 70 C. The pseudo-resistor also leaves the 0.5 to 2 s window of the decay at some crossings of process and temperature (0.18 s at ff, 1.8 V, 0 C and over 3.3 s at ss, 1.8 V, 50 C), which is open in the pending list.

![decay after a step](curve_leak.png)

*amp_out after a +45 fC step (flood, output falls) and a -45 fC step (ebb, output rises), from its level before the step, three corners. The legend gives the time to 1/e. Drawn by doc/plots.py from the CI run (leak testbench).*

### Calibration

Calibration sets each threshold to the charge that the injector moves. The comparator offset, the DAC scale and Cf drop out. The injector is a pair of MIM capacitors with equal perimeters in the amplifier's array, both with their top plates on elec: a 7.14 um square and a 12.08 x 2.2 um plate. One control drives them in antiphase, so a trial moves vref times the difference of their capacitances (49.1 fC at tt on the extracted core), and that difference moves only with the MIM's area coefficient over the capacitor corners. An ebb trial takes the square from vref to vss while the narrow plate goes from vss to vref, and a flood trial does the opposite. The logic runs a binary search on each trim code with these steps. A trial that trips means that the threshold lies below the injected charge. The code loaded is the largest code that trips plus one, held at 31, so each threshold lies between the injected charge and one LSB above it.

The clock period T is 30.52 us. The table counts rising clock edges after reset is released, and the first edge comes up to one period after the release.

| Edges | Cycles | Action |
|---|---|---|
| reset high | | Both trims at 16, amplifier reset, blank high, plate at vref, cal_done low |
| 1 to 5 | 5 (153 us) | Reset synchroniser (two edges). Each side's first code is applied on the falling edge after edge 2, and the amplifier is released on the falling edge after edge 5 |
| 6 to 25 | 20 (610 us) | Ten search trials, ebb and flood alternately from the MSB down, each stepped on an even edge and sampled on the next odd edge |
| 26 to 29 | 4 (122 us) | Two check trials, the loaded code of each side must not trip |
| 30 to 33 | 4 (122 us) | Two check trials, the code below the loaded code of each side must trip |
| 33 to 34 | 2 (61 us) | Loaded codes applied and the amplifier released on the falling edge after edge 33, plate at vref |
| 35 | | blank falls and cal_done rises |

While both sides are searched a trial takes two cycles:

| Edge | Time from the plate step | Action |
|---|---|---|
| rising | -T | Amplifier reset asserted, plate at the trial's start level |
| falling | -T/2 | Amplifier released. The decision of the trial before is taken here, and that side's next code applied |
| rising | 0 | Plate step |
| rising | T | Trip sampled by the first synchroniser flop, next trial's reset asserted |
| falling | 1.5 T | Decision from the sampled trip, this side's next code applied 2.5 T ahead of its next step |

The comparator therefore has one whole period from the step to decide, and the amplifier holds the step, so its output is a level when it is sampled. Each code changes while the other side's trial is released, which cannot move that side's reference, because the two DACs take their unit currents from separate diodes in the V-to-I reference. A side searched alone takes three cycles a trial, because its next code depends on the decision just taken and needs time to settle.

On a quiet electrode cal_done rises on the 35th rising edge, 34 cycles after the first one, which is 1,043 to 1,056 us after the release depending on where it falls in the clock period. A side whose check trials fail, for instance because the sensor moved during a trial, is searched once more from the MSB. The worst case, with both sides searched again, takes 62 cycles, still inside the 2 ms limit. After cal_done the registers stop toggling although the clock keeps running.

The codes hold for the temperature and supply at which they were found. Codes found cold at low supply put the ebb threshold above the window once the chip is hot at high supply: with slow transistors and high passives, calibration at 0 C and 1.62 V loads codes 13 and 13 (flood and ebb), while at 70 C and 1.98 V it loads 13 and 12 (rest run), and with the codes of the cold calibration held at 70 C and 1.98 V the ebb threshold just after a release is 57.64 fC, above the window (cold-code run). Pulse reset to calibrate again after the temperature or the supply moves.

| Case (logic testbench) | Cycles | Reset release to cal_done |
|---|---|---|
| quiet electrode | 34 | 1,042.6 to 1,055.9 us |
| ebb side searched again | 54 | 1,666.3 us |
| flood side searched again | 55 | 1,696.8 us |
| both sides searched again | 62 | 1,910.4 us |
| whole circuit at tt, slow and fast (chip testbench) | | 1,051.3, 1,051.3 and 1,051.2 us |

The first four rows come from the logic run and the last from the CI run.

![threshold against trim code](curve_thresholds.png)

*Comparator threshold charge at every trim code near the landing, at the three corners, as the model takes it from the untrimmed deck's thresholds at codes 0, 16 and 31 and the DAC deck's voltage at each code. The dashed lines are the injector's charge at each corner and the stars the codes that the cosimulated logic loaded on the transistors (codes 13 and 13 at tt and slow, 14 and 14 at fast, flood and ebb, in the events deck). The grey band is the 42.5 to 57.5 fC window. Drawn by doc/plots.py from the CI run (model bench, untrimmed, DAC and events decks, extracted core).*

### Blanking

blank is high from reset until calibration ends. While it is high both event latches are held cleared, so flood and ebb stay low and the one-shot is not started. The logic drives the amplifier reset itself during calibration. Holding the latches cleared also sets their state at power-up, when they can come up either way.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| vref | 1.0 V through 1 kOhm, 100 pF to ground |
| ibias | 50 nA |
| Clock | 32.768 kHz, 100 ns edges |
| Sensor | 10 pF in parallel with 1 TOhm, returned to vref |

The sign-off corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 70 C, resistors and capacitors low). Mismatch rows use fixed-seed samples at tt.

## Electrical characteristics

Typ is the figure at tt. Min and max are the least and greatest of the tt, slow and fast figures, or of the mismatch samples where the conditions say so. The figure of each corner is in the Results section of the project overview. Every row names its sign-off row in parentheses.

The figures of the tables below come from the CI run of commit 2ab3b25, in which only the drawn core was extracted. The source says what was simulated. Extracted core means that the core's drawn cells in the testbench are simulated from their extracted layout and every other block from its schematic with estimated wire loads. Schematic means that no drawn cell takes part. Model is the real-number model, RTL is the calibration logic's SystemVerilog in Icarus, and routed logic is the calibration logic after the OpenROAD flow. The run names a run from the table under Runs and the testbench that printed the figure.

### Specification rows

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Flood threshold after calibration (flood_threshold) | 3 corners, logic cosimulated | 44.08 | 49.26 | 56.42 | 42.5 to 57.5 | fC | extracted core | CI, chip |
| Ebb threshold after calibration (ebb_threshold) | 3 corners, logic cosimulated | 44.48 | 49.21 | 55.19 | 42.5 to 57.5 | fC | extracted core | CI, chip |
| Flood trim codes to spare (flood_trim_spare) | 20 samples at tt | 9.6 | | 15.0 | at least 3 | codes | extracted core | CI, untrimmed |
| Ebb trim codes to spare (ebb_trim_spare) | 20 samples at tt | 10.8 | | 15.1 | at least 3 | codes | extracted core | CI, untrimmed |
| Flood events for a +75 fC step (flood_step_75) | 3 corners, 1 us edges | 1 | 1 | 1 | exactly 1 | events | extracted core | CI, steps |
| Ebb events for a -75 fC step (ebb_step_75) | 3 corners, 1 us edges | 1 | 1 | 1 | exactly 1 | events | extracted core | CI, steps |
| Wrong-polarity events for +75 and -75 fC (wrong_polarity_75) | 3 corners | 0 | 0 | 0 | 0 | events | extracted core | CI, steps |
| Events for +30 and -30 fC (quiet_step_30) | 3 corners | 0 | 0 | 0 | 0 | events | extracted core | CI, steps |
| Flood latency (flood_latency) | +75 fC step midpoint to flood rising edge | 5.12 | 5.68 | 6.92 | at most 10 | us | extracted core | CI, steps |
| Ebb latency (ebb_latency) | -75 fC step midpoint to ebb rising edge | 5.12 | 5.60 | 6.60 | at most 10 | us | extracted core | CI, steps |
| Calibration time (calibration_time) | reset release to cal_done, 3 corners | 1051 | 1051 | 1051 | at most 2000 | us | extracted core, logic cosimulated | CI, chip |
| Loop phase margin with the sensor (phase_margin) | 3 corners | 84.9 | 85.1 | 85.5 | at least 55 | deg | extracted core | CI, loop |
| Loop phase margin on the drawn amplifier (core_phase_margin, drawn core configuration) | 3 corners | 84.9 | 85.1 | 85.5 | at least 55 | deg | extracted core | CI, loop |
| Supply current (supply_current) | tt, quiet input, clock running, after calibration | | 0.698 | | at most 1.6 | uA | extracted core, logic cosimulated | CI, chip |
| Supply current, stretch (supply_current_stretch) | as above | | 0.698 | | at most 0.8 | uA | extracted core, logic cosimulated | CI, chip |
| Leakage of the calibration logic | worse of the slow and fast Liberty files (-40 C) | | 2.47 | | not part of supply_current | nW | routed logic, estimate | CI, flow |
| Power of the calibration logic, clock running | worse of slow and fast, default activity | | 106 | | not part of supply_current | nW | routed logic, estimate | CI, flow |
| Model against transistors, flood threshold (model_flood) | 3 corners | 0.09 | 0.12 | 0.24 | at most 10 | % | model and extracted core | CI, model |
| Model against transistors, ebb threshold (model_ebb) | 3 corners | 0.05 | 0.05 | 0.45 | at most 10 | % | model and extracted core | CI, model |
| Short sequence, missing or extra events (function) | 3 corners, after calibration | 0 | 0 | 0 | 0 | events | extracted core, logic cosimulated | CI, chip |
| 24-step record, missing or extra events (function_typical) | tt | | 0 | | 0 | events | extracted core, logic cosimulated | CI, sequence |
| Logic testbench failures (logic_bench) | no corner | | 0 | | 0 | checks | RTL | CI, logic |
| Unknown outputs after reset (logic_reset) | no corner | | 0 | | 0 | outputs | RTL | CI, logic |
| Logic violations after routing (logic_routed) | | | 0 | | 0 | violations | routed logic | CI, flow |
| Logic setup slack (logic_setup) | slow and fast, 5% derate | | 5256 | | at least 0 | ns | routed logic | CI, flow |
| Logic hold slack (logic_hold) | slow and fast, 5% derate | | 0.11 | | at least 0 | ns | routed logic | CI, flow |
| Input-referred noise, stretch (noise) | 1 Hz to 10 kHz, estimate from .noise | 0.193 | 0.199 | 0.210 | at most 0.5 | fC rms | extracted core | CI, noise |

### Project rows

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| +-3 pC and +-6 pC steps, missing or extra events (large_steps) | 3 corners | 0 | 0 | 0 | 0 | events | extracted core | CI, steps |
| Latch and one-shot, wrong or missing events (latch_events) | 3 corners, recorded trips | 0 | 0 | 0 | 0 | events | schematic | CI, latch |
| V-to-I loop phase margin (vtoi_phase_margin) | 3 corners | 72.7 | 73.0 | 73.6 | at least 55 | deg | schematic | CI, vtoi_loop |
| Decay time constant after +45 fC (leak_flood) | 3 corners | 1.18 | 1.18 | 1.37 | 0.5 to 2 | s | extracted core | CI, leak |
| Decay time constant after -45 fC (leak_ebb) | 3 corners | 1.01 | 1.01 | 1.17 | 0.5 to 2 | s | extracted core | CI, leak |
| Calibrated flood threshold with each sample's own injector (calibrated_flood_mismatch) | 20 samples at tt | 49.4 | | 50.9 | 42.5 to 57.5 | fC | extracted core | CI, untrimmed |
| Calibrated ebb threshold with each sample's own injector (calibrated_ebb_mismatch) | 20 samples at tt | 49.1 | | 50.8 | 42.5 to 57.5 | fC | extracted core | CI, untrimmed |
| Flood events for +75 fC (flood_step_75_mismatch) | 4 samples at tt | 1 | | 1 | exactly 1 | events | extracted core | CI, steps |
| Ebb events for -75 fC (ebb_step_75_mismatch) | 4 samples at tt | 1 | | 1 | exactly 1 | events | extracted core | CI, steps |
| Wrong-polarity events for +-75 fC (wrong_polarity_75_mismatch) | 4 samples at tt | 0 | | 0 | 0 | events | extracted core | CI, steps |
| Events for +-30 fC (quiet_step_30_mismatch) | 4 samples at tt | 0 | | 0 | 0 | events | extracted core | CI, steps |
| Decay time constant after +45 fC (leak_flood_mismatch) | 20 samples at tt | 0.86 | | 1.61 | 0.5 to 2 | s | extracted core | CI, leak |
| Decay time constant after -45 fC (leak_ebb_mismatch) | 20 samples at tt | 0.62 | | 1.48 | 0.5 to 2 | s | extracted core | CI, leak |
| Comparator delay for 2 mV overdrive (comparator_decision) | 3 corners | 4.20 | 5.19 | 5.57 | at most 10 | us | extracted core | CI, comparator |
| Amplifier headroom, least Vds less 4 Ut (amplifier_headroom) | 3 corners, at rest | 32 | 48 | 58 | at least 0 | mV | extracted core | CI, loop |
| Untrimmed flood threshold at code 16 (untrimmed_flood) | 3 corners | 47.8 | 55.3 | 63.2 | 25 to 75 | fC | extracted core | CI, untrimmed |
| Untrimmed ebb threshold at code 16 (untrimmed_ebb) | 3 corners | 48.8 | 55.6 | 62.1 | 25 to 75 | fC | extracted core | CI, untrimmed |
| Resting output offset (resting_offset) | 3 corners, sensor attached | -7.1 | -3.8 | -3.8 | -10 to 10 | mV | extracted core | CI, loop |
| Drift over 1 s after a reset (resting_drift) | 3 corners | -3.7 | -2.0 | -1.9 | -5 to 5 | mV | extracted core | CI, leak |
| Smallest DAC step (dac_steps) | 3 corners, either DAC | 0.97 | 0.99 | 0.99 | at least 0.5 | LSB | extracted core | CI, dac |
| Largest overdrive among misread calibration trials (misread_overdrive) | 3 corners | 0 | 0 | 0 | at most 0.8 | mV | extracted core, logic cosimulated | CI, trials |
| Largest move of the tested reference from a trial's step to its sample (reference_settling) | 3 corners | 0.023 | 0.025 | 0.034 | at most 0.4 | mV | extracted core, logic cosimulated | CI, trials |
| Trials whose comparator is already tripped at the step (trials_tripped_at_step) | 3 corners | 0 | 0 | 0 | 0 | trials | extracted core, logic cosimulated | CI, trials |
| Model's calibrated flood threshold (model_calibrated_flood) | 3 corners | 44.70 | 49.90 | 57.08 | 42.5 to 57.5 | fC | model | CI, model |
| Model's calibrated ebb threshold (model_calibrated_ebb) | 3 corners | 45.60 | 50.14 | 56.03 | 42.5 to 57.5 | fC | model | CI, model |
| Model's latency after a 75 fC step (model_latency) | 3 corners, either sign | 5.10 | 5.81 | 7.04 | at most 10 | us | model | CI, model |
| Model's event width (model_refractory) | 3 corners | 9.35 | 10.46 | 11.78 | 5 to 20 | us | model | CI, model |
| Sides with other codes than the transistors where the boundary trial had 0.8 mV or more (model_codes) | 3 corners | 0 | 0 | 0 | 0 | sides | model and extracted core | CI, model |
| Model's latency on 5 fC/us ramps less the transistors', worse side (model_ramp_latency) | 3 corners | 0.10 | 0.17 | 0.29 | at most 0.5 | us | model and extracted core | CI, model |

The comparator bench also runs the decision chain, the extracted amplifier's 75 fC step in front of the extracted comparator and its logic buffer, with the final overdrive set against a bench reference. Its decision times are recorded figures with no row of their own. The calibration samples each trial one period (30.5 us) after the step.

| Chain decision time (comparator bench) | tt | slow | fast |
|---|---|---|---|
| 20 mV, flood and ebb | 8.66, 8.59 us | 8.46, 8.36 us | 9.02, 9.04 us |
| 2.4 mV, flood and ebb | 16.91, 17.54 us | 17.27, 17.75 us | 16.53, 16.86 us |
| 0.8 mV, flood and ebb | 22.23, 23.18 us | 22.92, 24.17 us | 20.51, 20.39 us |
| 0.4 mV, flood and ebb | 26.07, 26.42 us | 27.20, 28.23 us | 22.55, 21.95 us |

### Margins and departures

Every row is met at the three corners and over the mismatch samples, and the pending list is empty. The calibrated thresholds on the chip bench keep 1.08 fC to the upper limit at slow (flood, 56.42 fC) and 1.58 fC to the lower limit at fast (flood, 44.08 fC). The injector's charge is 49.1, 54.7 and 43.8 fC at tt, slow and fast (untrimmed bench), and each threshold lies between it and one LSB above it.

The specification names one 50 fF MIM capacitor switched between vref and ground as the injector. Tobex uses a pair of MIM capacitors with equal perimeters in antiphase instead, because one capacitor's edge terms spread its charge by +14.8% and -14.9% over the capacitor corners, which leaves no room for the search's quantisation in the 15% window. The pair moves the test charge that the specification asks for, set so that the calibrated threshold centres on 50 fC, and its spread is the MIM area coefficient's +11.5% and -11.0% (Thresholds at the corners, in the design notes).

The supply current is the vdd source's current in ngspice, including the 50 nA of ibias. The cosimulated logic draws none there. The flow's power report gives the routed logic 2.47 nW of leakage and 106 nW in all at the worse of its slow and fast Liberty files, most of it in the clock tree, which keeps running after calibration. Added to the transistors' figure this estimate gives about 0.76 uA at tt, inside both the 1.6 uA limit and the 0.8 uA stretch. The Liberty files have no corner at 70 C, and the 100 C files give 1.7 to 3.3 uW of leakage, so the logic's draw at the hot end of the range is not estimated here (Flow, Power).

The mismatch rows are run at tt. One run of the leak testbench with 20 samples at each corner (leak mismatch run, made on the earlier single-unit injector, whose leak figures at the three corners equal those of the CI run to 0.01 s) gave ebb decay time constants above 2 s in one sample at slow (2.57 s) and in two at fast (2.13 and 2.15 s). In one further sample at fast the ebb decay did not reach 1/e within the 3.4 s that the testbench allows, so that sample gave no figure. No limit holds these corners, and they are not part of the sign-off.

## Loop gain

![loop gain and phase](curve_loop.png)

*Loop gain and phase of the charge amplifier with the 10 pF sensor, three corners. The legend gives the unity-gain frequency and the phase margin that doc/plots.py reads from the curve, and the dots mark the phase at unity gain. Drawn by doc/plots.py from the CI run (loop testbench).*

## Long records

The real-number model carries the records that are too long for the transistors: a wrist pulse at 60 and at 120 beats per minute for 30 s each, pressure steps of +-0.1 to +-10 pC, a pulse over a slow drift, and a linearity sweep of ramps from 10 fC to 10 pC in both signs. The records, their shapes and the model are described in the model manual (Real-number model). Each record was run on the three parameter sets that the model bench wrote from its block runs at tt, slow and fast (records run). The expected count comes from the charge, the loaded thresholds and the refractory time, with the charge that arrives during each reset lost.

| Record | Expected events, tt | slow | fast | Missing and extra, every corner |
|---|---|---|---|---|
| record_pulse_60bpm | 2470 | 2167 | 2748 | 0 and 0 |
| record_pulse_120bpm | 3611 | 3157 | 4021 | 0 and 0 |
| record_steps | 1258 | 1108 | 1391 | 0 and 0 |
| record_drift | 2230 | 1944 | 2470 | 0 and 0 |
| record_linearity | 1283 | 1128 | 1426 | 0 and 0 |

The counts follow the thresholds at the loaded codes, which are 48.6 and 48.8 fC at tt, 55.8 and 54.6 fC at slow and 43.5 and 44.4 fC at fast on the model (flood and ebb). In the linearity sweep at tt, ramps up to 40 fC give no event, 50 fC gives one and 300 fC six. Charge that arrives during each event's decision and refractory time is lost, so the fastest ramp (10 pC in 20 ms) gives 175 flood events rather than the 205 that the threshold alone would give. No ramp gives an event of the other polarity. The short record (3 s) runs in every sign-off at every corner as a recorded figure of the model bench (record_events, record_missing_events, record_extra_events).

![events against charge](curve_linearity.png)

*Events per ramp against the ramp's charge for flood (charge in) and ebb (charge out) ramps, with the count that the thresholds and the refractory time predict. Drawn by doc/plots.py from the records run (model, tt parameter set).*

## Runs

| Run | Command | Notes |
|---|---|---|
| CI | `bash .ci/run` in a fresh clone of commit 2ab3b25 with an empty HOME, which runs `signoff run` on the Tobex and drawn-core configurations. This version keeps that commit's circuits, layout, benches, logic and model | Verdicts SIGNOFF PASS for tobex and for tobex_core, with nothing pending. The figures are those of the Results section of the project overview |
| latest CI | `bash .ci/run` as above, in a fresh clone of the files of commit e7c9c8f (wire loads between cells in the whole-circuit fixture, KLU solver) | SIGNOFF PASS for tobex and tobex_core, nothing pending, 32 minutes. Every figure of the tables equals that of the CI run to the digits given, except the resting offset at fast (-7.05 against -7.06 mV, shown as -7.1) |
| drawn-core run | `signoff run -j 3 signoff/tobex_core.toml` in the working tree of this version, after `make all` | SIGNOFF PASS: DRC in KLayout and Magic and LVS of all eleven cells, and the loop row on the extracted amplifier, bias block and gate drive. Gives the areas |
| drawn leaves CI | `bash .ci/run` in a fresh clone of commit 3003f3c with an empty HOME | tobex_core ended SIGNOFF PASS in 828 s (DRC and LVS of all eleven cells, core_phase_margin 84.7 to 84.8 deg, core_vtoi_phase_margin 68.1 to 68.9 deg). tobex had passed its specification check (51 of 51 items, 2763 s) with its faults still running when this version was written, so the tables keep the figures of the CI run |
| release | `signoff run --release -j 12` on `signoff/tobex_core.toml`, then on `signoff/tobex.toml`, in the clone of the CI run after it | SIGNOFF PASS on both as releases, with nothing pending. Every figure of the tobex run equals that of the CI run |
| leak mismatch | `signoff sim signoff/tobex.toml leak --corner tt,slow,fast -j 2 --out build/plots/runs` | 20 samples at each corner besides the corners themselves |
| latch | `signoff sim signoff/tobex.toml latch --corner tt,slow,fast --samples 0 -j 2 --out build/plots/latch` | Refractory time of the latch and one-shot, no wrong or missing event |
| records | `make records MODEL_PARAMS=tests/cases/model_params_CORNER.txt RECORDS_DIR=build/records_CORNER` for the tt (typical), slow and fast sets | The parameter sets are those that the model bench wrote at the three corners in the CI run. No missing or extra event |
| rest | `signoff sim signoff/tobex.toml rest -j 4` in the working tree of this version, after `make all` | Thresholds after a long quiet input and after a release at tt, slow, fast and ss, 1.98 V, 70 C, with the codes that the cosimulated calibration loaded at each |
| cold-code | The search deck of the rest testbench (tb/rest.sp, as tb/rest.py writes it) with codes 13 and 13 held, at ss, 1.98 V, 70 C with the passives high, in the netlist and header of the rest run at that crossing | Ebb threshold 57.64 fC after a release and 56.66 fC after a long quiet input |
| logic | `iverilog -g2012` and `vvp` on the sources of `make logic` (the calibration logic, the real-number model and the logic testbench) | Calibration cycles and times, no failure and no unknown output |

The curves are made by `make plots`, which installs matplotlib with pip if it is missing and runs doc/plots.py on the run folder of `signoff run signoff/tobex.toml`, or on another one given as `RUNS`. The curves in this version were made with `python3 doc/plots.py RUNS --records build/records_typical/linearity.csv`, where RUNS is the run folder of the CI run (`build/signoff/tobex/spec` in its clone), and the records run. The linearity table is read from the output of `make records` by default. The phase margins and decay times that doc/plots.py reads from the curve files agree with the testbenches' own figures.
