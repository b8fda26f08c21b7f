Design review
=============

Review of the plan
------------------

The plan was reviewed once before design work, by reviewers who had no part in it and who worked from the requirements and the plan alone. A second reading of the plan against the specification added three cases (13 to 15). Each case below was worked out from the plan's figures and the kit's model files, and the plan was changed where a fix exists. No limit was eased. The first circuit and the plans for the drawn core were then reviewed in the same way, which gave cases 16 to 27 in the second table. Case 28 was found in the first sign-off run of the drawn core.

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
     - None within the specified injector. Two series strings were tried and recorded, and the injector stays one unit (Thresholds at the corners, in the design notes).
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
     - The comparator is sampled on the falling edge 15 us after the plate step and the decision is taken on the next rising edge, so a trial takes two cycles. Quiet calibration takes 34 cycles and a repeat of both sides 62 (1.89 ms).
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
     - The circuit faults sit in blocks that stay schematic: the V-to-I loop, and the one-shot, whose refractory time the model takes as a parameter. The layout fault is a patch to the comparator's layout script with a layout build. The model bench prints the model's own calibrated thresholds, latency and refractory time as project rows.
     - Faults vtoi_miller_small and oneshot_ramp_small (tobex), comparator_tail_via (tobex_core). Project rows model_calibrated_flood, model_calibrated_ebb, model_latency and model_refractory.
   * - 20
     - The trim step in charge follows Cf, so the window holds only if the injector's spread between cap high and cap low plus one step stays under 15 fC.
     - blocks the threshold rows at slow
     - Budget worked first, then two more attempts (series strings of four units). Neither works, and the injector stays one unit, drawn 4.69 um square so that with its extracted wiring it delivers 50 fC at typical. The ebb row stays pending at fast.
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
     - The injector unit is in the amplifier cell's MIM array, at its centre. It is drawn 4.69 um square, because its extracted wiring adds 3 fF to elec, so that it delivers 50 fC at typical.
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
     - Open. A faster decision (more tail current in the comparators, or less load on their output) and a code-by-code threshold curve would separate the two causes.
     - Chip bench codes and thresholds at each corner. Untrimmed bench flood_cal_code and ebb_cal_code. Comparator bench.
