Design review
=============

Review of the plan
------------------

The plan was reviewed once before design work, by reviewers who had no part in it and who worked from the requirements and the plan alone. A second reading of the plan against the specification added three cases (13 to 15). Each case below was worked out from the plan's figures and the kit's model files, and the plan was changed where a fix exists. No limit was eased. The first circuit and the plans for the drawn core were then reviewed in the same way, which gave cases 16 to 27 in the second table. Case 28 was found in the first sign-off run of the drawn core. The third table holds the review of the built specification.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The search kept a bit on a trip, so it ended on the largest tripping code, one LSB below the reference. At fast (ff, 70 C, cap low) a needed code of 24.96 ended at 24, which is 41.8 fC.
     - blocks the threshold rows at fast
     - The logic loads the largest tripping code plus one, held at 31.
     - Logic bench cases for the 15/16 boundary, a trip point of 24.96 and saturation at 0 and 31. The chip bench prints the codes at each corner.
   * - 2
     - The threshold after calibration is the injector capacitance times vref. A 4.85 um cap_mim_m3_1 unit is 57.9 fF at cap high and 42.8 fF at cap low, so slow lands at 57.9 to 60.2 fC and fast at 42.8 to 43.9 fC.
     - blocks the threshold rows at slow, by the PDK's tolerance
     - Two series strings were tried and recorded, and neither works. The injector is now an equal-perimeter pair in antiphase (case 30).
     - Chip bench at slow and fast (flood_fc, ebb_fc, codes).
   * - 3
     - ngspice puts gmin across every junction. A transmission-gate reset switch on elec leaks 0.2 to 0.4 pA, which 2 TOhm turns into 0.4 to 0.8 V of output offset.
     - blocks the loop bench and corrupts every bench with the amplifier
     - No biased junction on elec. The reset switch, its dummy and the pseudo-resistor sit in an n-well tied to vref, and no NMOS diffusion touches elec.
     - Loop bench (resting_offset_mv at .op). Leak bench (resting_drift_mv after a reset).
   * - 4
     - A plain back-to-back PMOS pseudo-resistor moves about 120 times over the corners (17 GOhm to 100 TOhm), so the resting output walks by up to 100 times the offset after each reset.
     - risks the step, threshold and function rows in use
     - The pseudo-resistor gates are biased from a replica, the input pair is sized for under 1 mV offset, and thresholds are measured on ramps slow enough that lag and leak move them under 0.5%.
     - Leak bench (leak time constants at each corner). Loop bench (resting offset).
   * - 5
     - The DAC voltage is I R with res_xhigh_po at +-15% and its temperature coefficient, so the needed code would run from 9.8 at slow to 25.2 at fast.
     - risks the threshold rows on real parts
     - The DAC unit current is vref across a replica res_xhigh_po (a V-to-I loop), so the needed code stays near the middle of the range.
     - Untrimmed bench at every corner (spare codes). DAC bench. V-to-I loop bench (project row, 55 deg).
   * - 6
     - The steps bench took fixed trims at code 16, so at slow the threshold was 3 mV below a 75 fC step, and at fast 7.5 mV above a 30 fC step.
     - risks the step and latency rows
     - The steps bench lets the cosimulated logic calibrate with the injector first, and then applies the steps. An earlier version ran the search itself by alterparam and reset (Steps search at typical, in the design notes).
     - Steps bench at every corner prints its codes.
   * - 7
     - The first synchroniser flop sampled 15 us after the plate moved, which needs 1 to 2 mV more overdrive from a slow comparator.
     - risks the threshold rows
     - Superseded by case 15. The comparator is sized to decide within 10 us for 2 mV of overdrive.
     - Comparator bench (project row, comparator_delay_2mv_us). Chip bench codes.
   * - 8
     - A saturating step outlasts a fixed refractory time. At fast a +3 pC step left elec 4 mV off vref at release, and a +5 pC step fired an ebb after the flood.
     - risks the function rows
     - The one-shot starts timing once both comparators are idle again.
     - Steps bench, project row large_steps (+-3 pC and +-6 pC).
   * - 9
     - A 30 fC disturbance during a calibration trial clears a bit that should stay, which leaves an ebb threshold near 37.6 fC.
     - risks the threshold rows in use
     - Two check trials per side follow the search, and a side that fails a check is searched once more.
     - Logic bench case with a disturbed trial.
   * - 10
     - The supply figure is the current of the vdd source in ngspice, and the cosimulated logic draws none.
     - minor
     - The flow bench prints the logic's leakage and its whole power from the flow's power report (logic_leakage_nw, logic_power_nw), and the datasheet adds them to the transistors' figure as an estimate. The clock tree and flip-flops draw most of it, because the clock keeps running after calibration.
     - Flow bench.
   * - 11
     - Whole-circuit runs fit the CI time only at about 20,000 time points each.
     - risks the CI time limit
     - Benches set their maximum step from the clock and step edges.
     - CI prints the time of each bench.
   * - 12
     - pfet_01v8 has vth0 near -1.06 V, so a standard PMOS with 1.0 V of source-gate voltage sits near threshold at slow and cold.
     - risks phase margin and the reset at slow
     - pfet_01v8_lvt for the reset switch and the amplifier's load.
     - Loop bench (headroom_mv at every corner).
   * - 13
     - A pseudo-resistor with fixed gate and well bias conducts as (Ut/R)(exp(dV/Ut) - 1). Removing 100 fC evenly over 0.7 s stops the output at +65 mV, so ebb never fires, while the same charge added fires flood.
     - risks the function rows on slow pulse waves
     - The pseudo-resistor's gate follows amp_out by about 0.62 of its excursion through two PMOS followers, so the leak current is an odd function of amp_out minus vref.
     - Leak bench, project rows leak_flood and leak_ebb (0.5 to 2 s after +45 and -45 fC).
   * - 14
     - Each trial moved the plate once, which works only while ebb and flood alternate. A repeated ebb side then applied flood steps, and both checks could pass with an ebb threshold near 35 fC.
     - risks the threshold rows after any repeat
     - Each trial sets the plate to its own start level while the amplifier is in reset, so every trial stands alone.
     - Logic bench cases with a failed check forced on each side alone, final codes checked.
   * - 15
     - One repeated side took 69 cycles (2.11 ms), two took 90 (2.75 ms), and kTC noise alone on 10.6 pF (0.21 fC rms against a 1.6 fC LSB) repeats a side in about 15% of quiet power-ups. ngspice transients carry no device noise, so the chip bench never shows it.
     - blocks the calibration-time row in use
     - A trial takes two cycles while both sides are searched, so quiet calibration takes 34 cycles and a repeat of both sides 62 (1.89 ms). The sample itself moved to one period after the plate step (case 29).
     - Logic bench case with both sides repeated (cal time under 2 ms). Chip bench cal_time_us.

Review of the first circuit and of the drawn core
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 16
     - Mismatch on the steps bench and a model bench with its own search would add about 8,000 CPU-seconds to the sign-off run, past the CI time.
     - breaks the CI time
     - The calibrated threshold under mismatch comes from the untrimmed bench, with each sample's own injector step and the search applied to its threshold curve. The event rows under mismatch take 8 samples. Both configurations run at the same time.
     - CI prints each bench's time. Project rows calibrated_flood_mismatch, calibrated_ebb_mismatch (20 samples) and the four step rows under mismatch (8 samples).
   * - 17
     - The loop bench read vds and vdsat of nine amplifier devices by name. Devices are renumbered in an extracted netlist, so the core's only row would be voided.
     - blocks the core's row
     - Headroom is taken from the labelled inner nets of the amplifier (least Vds less 4 Ut). The injector unit moved into the amplifier cell and the bench's own copy was removed.
     - Loop bench on the extracted amplifier at three corners (tobex_core configuration).
   * - 18
     - Magic extracts the DAC resistor as sky130_fd_pr__res_xhigh_po_0p35, which netgen does not match against the generic device.
     - blocks LVS of both DACs
     - The DAC schematics name the fixed-width device, folded as drawn into eight segments of 33.9 um (271.2 um in all).
     - LVS of trim_dac_flood and trim_dac_ebb. The DAC bench moved by under 0.1% (least_step_lsb 0.990 before and after, tt).
   * - 19
     - A patch to a drawn cell's schematic never reaches the extracted netlist, and calibration cancels gain, offset and DAC scale, so a slip can move nothing that a row holds.
     - no planted fault could be caught
     - Every leaf is now drawn, so each circuit fault is one patch that types the same wrong size into the leaf's schematic and its layout script, with a layout build, and the extracted netlist that the benches simulate carries it: the V-to-I loop's Miller capacitor, and the one-shot's ramp capacitor, whose refractory time the model takes as a parameter. The layout fault is a patch to the comparator's layout script with a layout build. The model bench prints the model's own calibrated thresholds, latency and refractory time as project rows.
     - Faults vtoi_miller_small and oneshot_ramp_small (tobex, build make layout), comparator_tail_via (tobex_core). Project rows model_calibrated_flood, model_calibrated_ebb, model_latency and model_refractory.
   * - 20
     - The trim step in charge follows Cf, so the window holds only if the injector's spread between cap high and cap low plus one step stays under 15 fC.
     - blocks the threshold rows at slow
     - Budget worked first, then two more attempts (series strings of four units), neither of which works. The fourth attempt, an equal-perimeter pair, holds the window (case 30).
     - Thresholds at the corners, in the design notes. Chip bench at slow and fast.
   * - 21
     - The event latch lost its state in one 1 ns step at the moment the one-shot's idle gate switched, with no input driving it. A 50 ns maximum step hid it and doubled the time of the event benches.
     - risks every event row, and the CI time
     - A numerical artefact, not a race: around every flip no input drove the latch, and inner nodes holding 1 to 5 fC were under ngspice's 10 fC charge floor. Every configuration runs with method=gear trtol=1 chgtol=1e-16, and the event benches run with a 1 us maximum step (Latch state lost at large time steps, in the design notes).
     - Latch bench, project row latch_events, at every corner at the coarse step.
   * - 22
     - The specification names a back-to-back PMOS pseudo-resistor, and the first circuit used one device because gmin across the pair's middle node shunted it.
     - departure from the specification
     - The pair was built and run. With the default gmin its decay was 1.36 and 2.04 s at tt, 1.82 and 2.68 s at slow, and at fast 2.99 s with the ebb decay never reaching 1/e in 3.4 s. With gmin at 1e-15 it gave 0.91 and 0.84 s at tt and 1.15 and 1.06 s at slow, but at fast the PDK's junction leakage on the middle node gave 2.09 s and again no ebb decay to 1/e. The single device meets the leak rows at every corner with both settings (1.18 and 0.97 s at fast with gmin at 1e-15), so it stays.
     - Leak bench, rows leak_flood and leak_ebb at every corner, and the 20-sample rows leak_flood_mismatch and leak_ebb_mismatch.
   * - 23
     - Supply was 0.906 uA at typical against the 0.8 uA stretch, with a 64-unit amplifier tail.
     - misses the stretch row
     - The tail was cut to 40 units (0.43 uA for the amplifier). On the schematic, latency at slow rose from 4.8 to 6.0 us and noise from 0.18 to 0.20 fC rms, and the phase margin rose to 85 deg. The drawn core gives 0.665 uA at typical and 7.4 us at slow.
     - Chip bench supply_ua. Steps bench latencies, noise bench, loop bench.
   * - 24
     - The injector's MIM unit sat in tobex_core, which is not drawn, so the drawn core did not hold every MIM capacitor.
     - leaves a MIM outside the drawn core
     - The injector is in the amplifier cell's MIM array, at its centre. It is now the pair of case 30.
     - LVS of chargeamp. Untrimmed bench prints the injector's charge (flood_injector_fc).
   * - 25
     - The Makefile and the logic bench named the Icarus binaries by an absolute path.
     - breaks a machine with the tools elsewhere
     - Tools are taken from the PATH.
     - make cosim and make logic in CI.
   * - 26
     - The threshold notes described the MIM capacitance as area alone.
     - wrong analysis
     - The notes give the model that the benches load, with figures measured in ngspice.
     - Thresholds at the corners, in the design notes.
   * - 27
     - The DAC offsets and the V-to-I reference copies were m copies, which share one mismatch draw, so the mismatch run overstated their spread.
     - misleads the mismatch rows
     - Each unit is its own instance (14 offset units a DAC, 8, 16 and 16 reference units), typed by a committed script.
     - Untrimmed bench, 20 samples (spare codes and calibrated thresholds).
   * - 28
     - On the extracted core the chip bench's search ended one code below the code that the untrimmed bench's threshold curve gives (slow on both sides, fast on the ebb side), so the ebb threshold at fast is 41.5 fC. The comparator needs 8.1 us for 2 mV of overdrive at slow on its layout, against 15 us from the plate step to the sample.
     - blocks the ebb threshold row at fast
     - The decision time was the cause (case 29).
     - Chip bench codes and thresholds at each corner. Untrimmed bench flood_cal_code and ebb_cal_code. Comparator bench.

Review of the built specification
---------------------------------

The built specification was reviewed after the model, the logic flow and the datasheet landed, by reviewers who had no part in the design. They read the model bench's events deck on the extracted core with the cosimulated logic trial by trial, in a copy that also saved both comparator references, and measured MIM plates in plain ngspice with the kit's tt, hh and ll libraries. Cases 31 and 32 were found while the fixes of cases 29 and 30 were built. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 29
     - The logic sampled each trial 15.3 us after the plate step, but the amplifier, comparator and buffers needed 7.6 to 8.0 us for +20 mV of overdrive and 15.7 to 21.8 us for +0.75 to +2.9 mV. The boundary trial read as a miss at every corner (tt ebb code 13 at +0.75 mV, fast ebb code 12 at +2.4 mV, slow flood code 13 at +1.5 mV), so the search loaded one code low on both sides. This gave the 41.5 fC ebb threshold at fast, and it is also why the slow rows passed.
     - blocks ebb_threshold at fast, and the slow rows were met by an error
     - The trip is sampled on the rising edge one period after the step and decided on the next falling edge. A trial takes two cycles while both sides are searched and three for a side searched alone, and each code is applied on its own decision edge, 2.5 periods before its step. The comparator tail has three bias units, so that a 0.8 mV decision behind the amplifier's step takes under 25 us at slow (Calibration trial timing, and Comparator tail for the calibration decision, in the design notes).
     - Trials testbench, project rows misread_overdrive (at most 0.8 mV), reference_settling and trials_tripped_at_step at every corner. Comparator testbench, chain decision times at 20, 2.4, 0.8 and 0.4 mV. Chip testbench thresholds and codes.
   * - 30
     - One 4.85 um cap_mim_m3_1 unit moves 50.23, 57.66 and 42.76 fC at typical, cap high and cap low, because the kit's perimeter coefficient and width bias spread far more than its area coefficient. With a search that lands between the injected charge and one LSB above it, the window cannot hold both corners.
     - blocks the threshold rows once case 29 is mended
     - The injector is a pair of plates with equal perimeters driven in antiphase from one control, a 7.14 um square from vref to vss while a 12.08 x 2.2 um plate goes from vss to vref, so that only the area coefficient remains (+11.5% and -11.0%). It moves 49.1 fC at typical on the extracted core, which leaves about 0.7 fC at slow and 0.9 fC at fast by the budget with the extracted LSB and 0.4 fC of allowed misread. This departs from the specified single 50 fF capacitor, and the pair moves the specified test charge set so that the calibrated threshold centres on 50 fC (Thresholds at the corners, attempt 4).
     - Chip testbench thresholds at the three corners. Untrimmed testbench injector charge at each corner. Project rows calibrated_flood_mismatch and calibrated_ebb_mismatch (20 samples).
   * - 31
     - Magic keeps the MIM plate on a plane outside the metal3 to metal4 order, so it counts the metal4 over each top plate as capacitance to the bottom plate below it, which the top plate shields in silicon. The square carried twice the narrow plate's metal4, 2.3 fF more to elec, and the first pair was sized with it. Without it every calibrated threshold would lie about 2 fC lower, under the limit at fast.
     - would move the calibrated thresholds in silicon away from the extracted figures
     - The square's contact is narrowed in x until plate and plate_b have the same extracted wiring to elec (3.04 fF each), so the count cancels in the pair, and the pair is sized on its capacitors alone.
     - LVS and extraction of chargeamp (elec to plate and elec to plate_b). Untrimmed testbench injector charge.
   * - 32
     - With codes applied at the release, a flood code change moved the ebb reference by up to 9 mV through the shared V-to-I reference, decaying with about 10 us, and the tested reference still moved by 2.9 to 4.3 mV between the step and the sample.
     - risks misread trials once case 29 is mended
     - The ebb DAC's copy rows take their gates from a diode of their own (copyn), fed by a second copy from the loop's drive, and each code is applied on its own decision edge. The tested reference now moves by under 0.1 mV in a trial, for 13 nA more in the V-to-I block.
     - Trials testbench, project row reference_settling at every corner. V-to-I loop testbench, row vtoi_phase_margin.
   * - 33
     - A row asking the loaded code to equal the settled one is decided by chance. The boundary overdrive falls evenly over 0 to 3.2 mV, six boundaries put at least one under 0.8 mV 82% of the time, and kTC noise on elec (0.21 fC rms, about 0.4 mV at the output) makes codes decided below that meaningless.
     - a row that would fail at random
     - The row is the largest overdrive among misread trials, at most 0.8 mV, and the trials testbench prints every trial. The injector budget allows a misread of 0.8 mV (0.4 fC at fast).
     - Trials testbench, project row misread_overdrive at every corner.
   * - 34
     - Longer trials break the 2 ms limit when both sides are searched again (2.5 cycles a trial gives 2.32 ms), and a repeat that only steps one code cannot recover a wrong high bit (a disturbed bit-3 trial leaves a side 8 codes off).
     - blocks calibration_time, or the logic testbench
     - The full re-search and two cycles a trial stay. Quiet calibration takes 34 cycles, a repeated ebb side 54, a repeated flood side 55 and both sides 62 (1,910 us).
     - Logic testbench cases for each repeat, with their cycle counts and the schedule checks. Chip testbench calibration_time.
   * - 35
     - The model drew its threshold straight through codes 0, 16 and 31 and tripped a fixed latency after it, with an instantaneous amplifier. Its calibrated thresholds landed above the injector where the transistors' landed below, and on fast charge its dead time per event ran about 10% long (5.64 against 4.16 us of latency on a 5 fC/us ramp at tt). An integrating comparator alone does not fit the chain near the boundary, where the amplifier's settling tail sets the delay.
     - the model misleads chip-level users near the boundary and on fast charge
     - Thresholds at every code from the DAC testbench, a first-order amplifier lag and a reset time constant from the chain, and a comparator that trips once the integral of its lagged overdrive reaches a constant, fitted on the chain at 20 and 0.8 mV and checked at 2.4 and 0.4 mV (Comparator with a fixed latency, in the design notes).
     - Project rows model_codes and model_ramp_latency at every corner. Model tests. The long records on the model.
   * - 36
     - The assembled macro will put switching nets beside elec. 0.1 fF from a net swinging 1.8 V injects 0.18 fC per edge, and the event outputs fall as the amplifier is released.
     - risks the threshold and function rows once assembled
     - Open until the macro is assembled. The floorplan is to keep elec short and shielded, with the coupling from elec to each switching net other than the calibrated ones printed from extraction and their sum held under 0.1 fF.
     - None yet. A project row on the macro's extraction is planned with the assembly.
   * - 37
     - Once vtoi and oneshot are drawn, the benches of the whole circuit simulate their extracted layouts and that configuration runs no LVS, so the two circuit faults, which patch only the schematics, would change nothing.
     - would turn CI red at the first drawn leaf and lose the fault that moves the model
     - Each fault is one patch of the schematic and the leaf's layout script, in which the capacitor's side is one variable that sizes the MIM and the wiring to its plates, with ``build = "make layout"``. Both patched leaves build clean and match in LVS.
     - Faults vtoi_miller_small (row vtoi_phase_margin) and oneshot_ramp_small (row model_refractory) in tobex, run on the extracted leaves.
   * - 38
     - The upper-level netlists hold estimated wire loads (cwire_*), which an LVS of the assembled macro refuses as ideal elements, and deleting them would move every row.
     - the macro's LVS could never match
     - The loads moved into the whole-circuit fixture (tb/fixture.inc) on the hierarchical nodes that they loaded, so that spice/tobex.spice and spice/tobex_core.spice hold devices and instances only.
     - CI runs before and after the move: all 249 figures of the 53 rows equal (Wire loads in the upper netlists, in the design notes).

Review of the drawn leaves
--------------------------

The cases below were found while the remaining seven leaves were drawn and their extracted netlists were run at tt, not by a separate review. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 39
     - The V-to-I loop's phase margin was measured by breaking the loop at the sense input of a subcircuit inside vtoi. The drawn cell is extracted flat, so no testbench could break it there.
     - would lose the V-to-I stability row on the drawn cell
     - sense is a port of vtoi, joined to replica one level up in tobex_core, and the loop testbench breaks the loop at the cell's pins.
     - V-to-I loop testbench of tobex_core, row core_vtoi_phase_margin at every corner on the extracted cell. LVS of vtoi.
   * - 40
     - The injector's schematic carried the estimated loads of its plate routes, which LVS refuses as ideal elements, and which the extracted switch cell would partly count again.
     - the injector's LVS could never match
     - The two loads moved into the whole-circuit fixture on xtop.plate and xtop.plate_b, as the loads between cells did (case 38).
     - LVS of injector. Chip, trials and untrimmed testbenches.
   * - 41
     - The replica resistor was the generic res_xhigh_po, while the DACs use the fixed-width res_xhigh_po_0p35 that Magic extracts, and ngspice drops the generic model's temperature coefficient. Drawn, the replica would not have matched its schematic, and the two would not have tracked over temperature.
     - risks the threshold rows over temperature
     - The replica's 20 units and the zero resistor are drawn as the DAC resistor is, eight series segments of 33.9 um of res_xhigh_po_0p35 each, in the same direction. The schematic writes each unit as one res_xhigh_po_0p35 of 271.2 um, which LVS merges the segments into (case 44).
     - DAC testbench (LSB and code-16 voltage at every corner). Untrimmed testbench.
   * - 42
     - leak_drive's first step-down sits in an n-well on amp_out, and its gate couples prlow1 to amp_out, so the drawn gate drive loads the amplifier. The first layout slowed the amplifier's settling from 2.64 to 3.8 us at tt and moved the 0.8 mV decision toward the trial's sample time.
     - risks misread calibration trials
     - Compact wells and a short prlow1 (Layout, in the design notes) bring the time constant to 3.34 us, and the 0.8 mV decision takes 24.6 and 25.3 us at tt against a sample 30.5 us after the step.
     - Comparator testbench, chain decision times. Trials testbench, row misread_overdrive at every corner.
   * - 43
     - The leak rows over mismatch pass at the configuration's fixed seed, but the decay time constant's spread is wide for its window. With other seeds (signoff sim with --seed, leak testbench, tt), sets of 20 samples on the schematic bias and gate drive had a sample above 2 s at each of seeds 5 to 9, and on the drawn cells at seeds 2, 3 and 5, while the set at the configuration's own seed holds.
     - the leak mismatch rows hold at the fixed seed with little margin
     - None yet. The spread is the pseudo-resistor's own, and the drawn cells widen it little (the gate voltage's spread over 40 operating-point samples is 8.6 mV extracted against 8.0 mV on the schematic). It is recorded here, not mended in this layout work.
     - Leak testbench, project rows leak_flood_mismatch and leak_ebb_mismatch (20 samples, fixed seed). Runs with --seed 2 to 10 while drawing, outside CI.
   * - 44
     - Extracted, the bias block and the pseudo-resistor's gate drive made the whole-circuit simulations two to three times slower (the chip deck's first 1.3 ms at tt took 1761 s and 1530 s against 908 s), and the V-to-I reference's 168 resistor segments, each a nonlinear model, slowed them more than four times (a 0.45 ms deck in 50 s with 21 units, not done after 228 s with 168 segments). Together they would take CI far past its time limit.
     - blocks the whole-circuit rows on those three extracted leaves within CI's time
     - The V-to-I schematic writes its 21 resistor units whole, which LVS merges the drawn segments into. The whole-circuit configuration takes the three leaves from their schematics, and the item is open in the pending list. All three are drawn, clean and matched, and the drawn-core configuration runs the loop benches on them extracted (Whole-circuit simulation time on extracted leaves, in the design notes).
     - Loop bench of tobex_core (row core_phase_margin) on the extracted amplifier, bias block and gate drive, and its V-to-I loop bench (row core_vtoi_phase_margin) on the extracted V-to-I cell. Pending row bias_leak_drive_vtoi_extracted.
   * - 45
     - After a long quiet input amp_out rested 18.6 mV below its level after a release, putting the ebb threshold at 67.0 fC (ss, 1.98 V, 70 C).
     - blocks the threshold rows
     - A balance sink cancels the gate drive's load.
     - Rest testbench.
