Design notes
============

Each note records a design failure met while building Tobex, with its cause and the fix. Figures of earlier versions name the run that gave them. A scratch deck is a block deck that was run once while designing and is not kept in the project.

One-shot idle gate built with parallel pull-ups
-----------------------------------------------

The first one-shot never cleared the event latch. The gate that detects both comparators idle had its two PMOS devices in parallel, as in a NAND, while its NMOS devices were also in parallel, so the output fought itself, and the inverter after it was named the wrong way round. A scratch deck with a latch, the one-shot and pulsed trip inputs (tt) showed the flood output staying high. The gate is now a NOR with series pull-ups, and its output drives the start gate directly. The refractory time in that scratch deck was then 9.8 us at tt (cap 8.6 um square, 10 nA).

Sensor current read as zero
---------------------------

The event measurement integrates the sensor current, and ngspice returned zero for the current of a PWL current source (@isens[current]). The benches now pass the charge source through a 0 V ammeter (vmeter) and record i(vmeter).

String test in the steps search
-------------------------------

The first trim search in the steps testbench compared a control variable with a word (`if $side eq ebb`), which ngspice evaluates as a vector expression, so every trial took the flood branch and the ebb code was never loaded. The search now loops over numbers (0 for ebb, 1 for flood) and names the trip node through a variable.

Latch state lost at large time steps
------------------------------------

In the steps testbench the event latch sometimes dropped its state in a single 1 ns step, at the moment the idle gate of the one-shot switched, and the other latch then set (an ebb after a -6 pC flood at tt and slow, four floods for one +75 fC step at fast; signoff sim, steps). The first cure was a 50 ns maximum step in every testbench with events, which doubled their time and did not remove it (an extra ebb 22 us after a -6 pC step at fast, 50 ns, steps testbench on a scratch copy).

The latch testbench drives the latch and the one-shot alone with trip waveforms shaped from those runs. With the default options it gave 1, 2 and 7 wrong events at tt, slow and fast with a 1 us step, 0, 0 and 6 at 0.2 us and 0, 0 and 5 at 20 ns. Around every flip the set inputs were idle and clear_b was still high, so no input drove it, and inner nodes sat 0.17 to 0.4 V beyond the rails and swung with alternating sign from step to step. Added capacitance of 1 fF and 10 fF on every node did not remove it, and at a 0.2 ns step the same case gave one clean event. It is a numerical artefact. The inner nodes hold 1 to 5 fC, far under ngspice's default charge floor of 10 fC (chgtol), so the step control never sees a flip as an error, and trapezoidal ringing after a short step provokes one.

Every configuration now runs with method=gear trtol=1 chgtol=1e-16. Each option alone and most pairs still failed at 1 us. With all three the latch testbench gives no wrong event at every corner with a 1 us step and with its cases moved in time, its refractory times agree with a 0.2 ns reference within 0.1%, and the steps testbench at fast with a 1 us step gives exactly the events of the 50 ns run, each within 0.01 us. The chip, sequence and steps testbenches run with a 1 us maximum step.

The untrimmed testbench, which blanks events and runs with a 2 us maximum step, showed the same jump in one mismatch sample: both latches set together while a comparator output crossed mid-rail, the amplifier was reset in the middle of a ramp, and the ebb threshold at code 0 read 50.8 fC. Blank only gated the latch sets at that time. It now also holds both latches cleared, so neither has a second stable state while events are blanked. This is also what power-up needs, because the latches come up in any state.

Clear pulse of the one-shot
---------------------------

The one-shot cleared the event latch and discharged its ramp in one loop (latch cleared, start released, ramp discharged, clear released), so the clear pulse lasted only the few gate delays of that loop, about 1 ns. In the steps testbench at fast (signoff run from .ci/run), after a -3 pC step, the latch was set again at the end of that pulse and a second ebb followed the first. A current-starved stage (one nbias unit) now delays the ramp discharge, which stretches the clear pulse to 77 ns at tt (the same scratch deck), many gate delays. The one-shot gained an nbias pin for it. The second event was most likely the step-size artefact of the previous note, which still gave one at 50 ns with the stretched pulse. The stretch is harmless and stays.

Steps search at typical
-----------------------

The steps testbench ran the logic's search itself, ten trials by alterparam and reset, each from its own 300 us power-up. At tt each run took 900 s against 261 s at slow, and the four mismatch samples at tt each took over 800 s, so these runs set the length of the whole sign-off (the first CI run with the model bench, 42 min). The testbench now lets the cosimulated logic calibrate once from power-up, which is the same search with its check trials, and then applies the same steps.

Trim search from a cold supply
------------------------------

The first steps testbench ramped the supply from zero at the start of every search trial, with only 46 us before the sample. The V-to-I reference needs 100 to 190 us after power-up, so no trial tripped and the search loaded code 1. Trials now sample 345 us after the supply starts (see the next note for why they still ramp from zero).

Trim search from an ambiguous operating point
---------------------------------------------

The steps testbench first started every search trial from an operating point at full supply. In one flood trial at fast the operating point converged without gmin stepping to a state in which the comparator did not trip at code 8, so the search loaded code 8 in place of 16 (signoff sim, steps, fast). Every search trial now starts with the supply ramped from zero and runs the logic's trial timing 300 us later, when the references have settled, and the step record follows the same power-up.

Unit currents 20% high
----------------------

nbias was first regenerated through the pbias branch, and drain-induced barrier lowering at its 1.4 V drain lifted the unit currents by 20% (scratch deck of the bias block, tt). nbias is now the node of the input diode itself, and the pbias sink has an lvt cascode gated by vref.

Amplifier loads in triode
-------------------------

The first cascode bias left the mirror loads in triode, with 51 dB of gain and 6 mV of systematic offset at fast (loop testbench). The PMOS cascode gate now comes from three long lvt devices in series, the loads are W=8 L=16 and the cascodes L=2, which gives about 70 dB (loop testbench, dc_gain_db).

Lopsided leak
-------------

With a gate-biased pseudo-resistor the leak current grows exponentially with the output on one side and saturates on the other. The gate now follows amp_out through PMOS followers whose n-wells are held by a replica in the bias block. One follower gave a follow ratio of 0.8 and an ebb to flood decay ratio of 1.8, so a second follower was added for a ratio of 0.62. The leak testbench then gives 1.08 s and 0.95 s at tt (signoff sim, leak, tt).

The specification names a back-to-back pair. A pair has a middle node whose junctions to the well carry gmin (2 pS in ngspice) and, at 70 C, the PDK's leakage, which shunt the pair towards vref and move the resistance by two to three times. The pseudo-resistor is therefore one standard PMOS (W=0.42, L=12) in the n-well on vref.

Follower sources short of current
---------------------------------

The follower current sources were first lvt W=2 L=8, whose threshold differs from the W=1 L=4 unit, and gave 6 nA in place of 10 nA (scratch deck of the bias block, tt). They are now repeated unit devices.

Leak spread under mismatch
--------------------------

The leak time constant first had a 45% sigma over mismatch (leak testbench, 30 samples at tt), set by the pbias diode (lvt mismatch coefficient 10.9 mV um). The diode is now three strings of three units and its sink two strings of two, which brings the sigma to about 22% in the same run.

Reset switch leakage at fast
----------------------------

With a 0.35 um reset switch the ebb decay at ff, 70 C and 1.62 V was 0.10 s (leak testbench in plain ngspice at that crossing), because the switch leaked 1.1 pA across the pseudo-resistor. The switch and its dummy are now 2 um long.

Comparator output stuck at fast
-------------------------------

The comparator's output inverter used an lvt PMOS at L=0.5, which leaked more than the 10 nA pull-down at ff and 70 C, so the trip output sat near 1.39 V (comparator testbench, fast). The PMOS is now W=0.42 L=1, which also cut the 2 mV decision time from 6.8 us to 5.1 us.

V-to-I loop loaded by the DAC gates
-----------------------------------

About 9 pF of DAC gates on the V-to-I loop node made the loop unstable (V-to-I loop testbench). The DACs are now driven from diode copies outside the loop. A plain Miller capacitor then gave 62 deg at slow because of its right-half-plane zero, and a series res_xhigh_po brings the margin to 75 to 76 deg (vtoi_loop testbench).

DAC centre code
---------------

The code for 100 mV first sat at 13.5 in place of 15.5 (DAC testbench, tt), because the drain bias of the DAC units lifted their current about 7% above the V-to-I reference. The offset was cut from 16 to 14 units.

Ebb reference slow after power-up
---------------------------------

At slow the ebb reference was only 19 mV of its 99 mV 200 us after power-up (DAC testbench, slow), because dacp is pulled towards vdd during the supply ramp and then slews down at 12.5 nA. The source-reference branch now carries 25 nA, and the reference settles at 188 us in the same testbench, well before the first trial at about 320 us. Since the copy rows took a diode of their own (DAC tail at the release) it settles at 165 us.

Measures with param in a mixed deck
-----------------------------------

`.meas ... param=` failed ("insertnumber fails") in a deck with both dc and tran analyses. The DAC testbench computes those figures in its control section.

Icarus limits in the calibration logic
--------------------------------------

Icarus 13 returns 1 for $isunknown of a concatenation, so the logic testbench tests a named 14-bit vector. Icarus does not accept constant selects in always_comb, so the sequencer uses always @*. A variable initialised to 1 at its declaration gives no posedge, so the testbench asserts reset at 1 ns.

Logic outputs at the operating point
------------------------------------

Through d_cosim (ivlng) every logic output reads 0 at the operating point and takes its reset value about 1 ns later, with one warning of an impossible delay. This is harmless because reset is asserted from the start, but no testbench relies on the logic's levels at the operating point.

Supply against the stretch row
------------------------------

With a 64-unit tail the chip drew 0.906 uA at typical, over the 0.8 uA stretch. The tail is now 40 units, which cuts the amplifier from 0.66 to 0.43 uA (loop testbench, amp_supply_ua, tt). The trade, all on the schematic before drawing (signoff sim of each testbench):

.. list-table::
   :header-rows: 1

   * - Figure
     - 64 units
     - 40 units
   * - Phase margin, tt / slow / fast
     - 83.7 / 83.9 / 83.6 deg
     - 85.0 / 85.1 / 84.9 deg
   * - Latency at slow, flood / ebb
     - 4.77 / 4.54 us
     - 6.04 / 6.09 us
   * - Noise, tt / slow / fast
     - 0.180 / 0.174 / 0.193 fC rms
     - 0.195 / 0.187 / 0.211 fC rms
   * - Resting output offset, tt / slow / fast
     - -2.1 / -2.8 / -2.0 mV
     - -3.8 / -3.9 / -6.7 mV
   * - Drift over 1 s after a reset, tt / slow / fast
     - -1.2 / -1.3 / -1.3 mV
     - -2.0 / -1.8 / -3.6 mV

The offset and drift grow because the input pair's systematic offset rises at the lower current, and the sensor's 1 TOhm draws it through the pseudo-resistor. Both stay inside their rows.

Pseudo-resistor gate drive as a cell of its own
-----------------------------------------------

The gate chain of the pseudo-resistor (three steps down, two followers) was part of the amplifier. It is now the schematic cell leak_drive beside the drawn amplifier, with its replica in the bias block, so that the drawn cell holds only the amplifier, its capacitors, the reset switch and the pseudo-resistor. The leak, loop and noise testbenches gave the same figures before and after the split (tt).

Series injector strings in the simulator
----------------------------------------

A string of MIM units in series leaves middle nodes with only capacitor plates on them. In ngspice those nodes drifted in the transient and walked the amplifier output by 292 mV over 1 s of quiet (leak testbench with a scratch amplifier, tt). Holding them at vref through PMOS switches in the vref n-well stopped the drift but forward-biased a switch junction on every flood trial. Both are recorded as attempts under Thresholds at the corners.

Wiring of the injector pair
---------------------------

In the first drawing of the injector pair one elec bus ran between the square plate and the feedback row below it, and another between the narrow plate and the row above it. plate had 5.59 fF to elec and plate_b 3.31 fF (signoff extract, chargeamp). The two cells alone gave 5.05 and 2.63 fF (scratch extraction), so 0.54 and 0.68 fF lay outside them, because the upper bus ran along the narrow plate's 14 um edge and the lower bus along the square's 9 um edge. The buses now run under the first and over the last active row, and each plate joins them through a link of the same length along its outer edge. The wiring outside the cells was then 0.41 fF on both plates (same extraction, 7.02 um square).

Inside the cells plate still had 2.3 fF more than plate_b, and the pair had been sized with it. Magic keeps the capacitor layer on a plane outside metal3 to metal4, so it counts the metal4 over each top plate as overlap and fringe to the bottom plate beneath it, which the top plate shields in silicon. The square carried twice the narrow plate's metal4, so the count did not cancel in the pair, and without it the fast corner would have moved about 42 fC. The square's contact is now narrowed in x (ccov) until the count is the same on both plates, and plate and plate_b both have 3.04 fF to elec (signoff extract, chargeamp, 7.14 um square). Equal metal4 areas left 0.39 fF, because the narrowed metal draws the full fringe along its long edges. The pair is now sized on its capacitors alone (The drawn core, under Thresholds at the corners).

Layout
------

The following failures were met while drawing the core, each with the run that showed it.

- Port labels placed on the generators' metal were not seen as top-cell labels by the match. Each label now sits on a small metal patch of its own in the top cell (signoff extract, DACs).
- The flood DAC's vdd patch was placed from the rail's height and landed on the top dummy row, shorting vdd to vss. It is now placed from the array's top (signoff extract, trim_dac_flood).
- A 3.2 um tall metal1 block over each PMOS dummy of the ebb DAC counted as wide metal (met1.3a and 3b, 1,255 marks in Magic). The dummies are tied with narrow straps (DRC, trim_dac_ebb).
- The painted n-well of the ebb DAC stopped 0.065 um below the generator's unit wells (nwell.2a, hvi.5). It now extends 0.1 um above the top row (DRC, trim_dac_ebb).
- The tap bars of the DACs had local interconnect only over their contacts, which left less than 0.08 um at the ends (li.5). It now runs along the whole tap (DRC, DACs).
- The comparator's first floorplan put the out fingers at the ends of the pair and the inverter at the side. The out net carried 16 fF of wiring and the 2 mV decision took 15.2 us at tt. The out fingers now share a drain in the middle and both inverter gates sit on the same line, for 4.0 fF and 7.6 us (comparator testbench on the extracted cell).
- In the amplifier the pair's via pad and the cascode's via pad landed 0.025 um apart on drain_m (met1.2). The NMOS cascode row moved 0.4 um (DRC, chargeamp).
- The amplifier's input pair was more than 15 um from a substrate tap (LU.2). A tap strip runs through the pair's gate channel, drawn from ring centre to ring centre because the kit's tap routine grows beyond its box (difftap.3, li.3 on the first try) (DRC, chargeamp).
- At a 7.2 um pitch Magic's capm.11 rule (1.34 um from a capm to another unit's metal3 plate) gave 400 marks at every column boundary between different nets. The MIM columns are now at a 7.85 um pitch (Magic DRC, chargeamp).

The remaining seven leaves were drawn next. These failures were met on them, each with the run that showed it (signoff extract, DRC and LVS of tobex_core, and single benches at tt on the extracted leaves).

- The bias block's metal1 resistor lost its vias, because the metal1 painted after them erased them, and LVS found ibias and nbias each missing one end of rlink. Metal1 and the resistor marker are painted first (signoff extract, bias).
- The pseudo-resistor chain's follower sources were first drawn as two fingers of 4 um, which falls in another model width bin than the schematic's single 8 um device. prwell1 moved 16 mV and the resting offset read -9.66 mV against -3.80 mV. They are single 8 um devices, and the lvt cascode is one 2 um device (loop testbench, operating point).
- The first n-well under leak_drive's step-down on amp_out was 85 x 10 um, 111 fF to the substrate. The loop's unity gain fell from 61.8 to 49.7 kHz and the amplifier's settling time constant rose from 2.64 to 3.77 us. The diode-connected step-downs now sit in compact 6.3 um wells with their drains bridged to the gate bars, for 70 fF (loop and comparator testbenches).
- With that, the time constant was still 3.8 us, because xdown1's gate capacitance couples prlow1 to amp_out, so every femtofarad on prlow1 loads the amplifier. The followers' gate bars gave 20 fF, parallel verticals 8.5 fF and wiring to vss 8 fF (found by removing those capacitors from a copy of the extracted netlist). The sinks now sit beside the amp_out well, prlow1 rises straight up and the followers take small gate pads, for 11.7 fF and 3.34 us (comparator testbench, chain).
- Gate straps 0.23 um wide left 0.085 um notches at their via pads (met1.2, 120 marks in KLayout and 960 in Magic, leak_drive). The straps and pads are 0.36 um wide. The logic buffer's gate columns met the same rule at their via pads (48 marks in Magic) and are 0.36 um wide too.
- In the V-to-I reference two vdd vias of neighbouring rows landed 0.3 um apart on one track (via.2), and after the loads moved two vdd via pads were 0.485 um apart (met1.2). A gap entry in the row list keeps such vias at least 0.5 um apart (DRC, vtoi).
- The V-to-I loop's first floorplan put the error amplifier's loads about 55 um from its input pair, and the phase margin on the extracted cell was 66.9 degrees against 72.8 on the schematic. With every extracted wiring capacitor removed from a copy of the netlist the margin returned to 72.8, and the mirror node was the largest single share. The loads now sit over the pair, for 68.2 degrees (vtoi_loop testbench, tt).
- The kit's MIM generator silently raises a side under 2 um to 2 um, which a Miller capacitor typed at 1.4 um would turn into an LVS mismatch. The V-to-I script lowers the generator's minimum to the 1 um rule (capm.1) (found in the generator's code, then signoff extract on the fault's patched copy).
- The generator's two-finger device puts one gate contact below the diffusion and one above and shifts the diffusion up 0.31 um, which gave poly.2, difftap.3, nsdm.2 and met1 marks and LVS shorts between flood, ebb and vss. Each pin driver of the event latch is two single-finger devices in parallel, which LVS merges (DRC and LVS, event_latch).
- Label patches placed past the end of a metal2 track came within 0.14 um of the next net on the same track (met2.2). The latch's outputs are labelled on the metal3 that joins their tracks (DRC, event_latch).
- A label placed on a via2 was moved by Magic onto the via layer. Label points sit off vias (signoff extract, logic_buffer).

Whole-circuit simulation time on extracted leaves
-------------------------------------------------

With every leaf extracted, the first CI run of the drawn leaves was stopped after 49 minutes (``bash .ci/run`` in a fresh clone of commit 6af6816, which shared the machine with a faults run for its first 20 minutes). The chip testbench's three runs had been going for 48 minutes, against about 10 minutes each in the CI run of commit e7c9c8f, and the untrimmed testbench's mismatch samples for 12 minutes, against 3 to 11. To find the leaf, the chip deck was cut to its first 1.3 ms (power-up and calibration) and run at tt with the drawn core extracted and one more leaf extracted at a time, nine runs at once on the eight cores (scratch configurations, ``signoff sim ... -j 1``). In all of these the V-to-I schematic already carried its replica as the 168 drawn segments:

.. list-table::
   :header-rows: 1

   * - Extracted besides the core
     - Wall time
   * - none
     - 908 s
   * - vtoi
     - 940 s
   * - event_latch
     - 874 s
   * - oneshot
     - 856 s
   * - injector
     - 859 s
   * - logic_buffer
     - 884 s
   * - bias
     - 1761 s
   * - leak_drive
     - 1530 s

On the first 0.45 ms alone, with up to eight runs at once, the core gave 198 s, the extracted gate drive 567 s, the same netlist with its wiring capacitors removed 493 s, and the extracted bias block with its wiring capacitors removed 241 s. The bias block's slowing therefore comes with its wiring capacitance, and the gate drive's mostly does not. Both extracted cells split each 20-finger and 4-finger PMOS of the pseudo-resistor chain into single 0.42 um devices (68 in each), where the schematics carry one device with nf, and the bias block's extracted metal1 resistor leaves a body node of its own of 0.08 fF. Which of these sets the time step was not found.

A second CI run (commit f3bfde9), with the bias block and the gate drive taken from their schematics, was stopped after about 33 minutes, with its chip runs at 32 minutes and its first untrimmed samples having taken 17 to 22 minutes each, so something else was slow too. Each segment of res_xhigh_po_0p35 is the kit's nonlinear resistor subcircuit, with two internal nodes and a resistance that depends on its own voltage and the substrate's, and the V-to-I schematic had grown from 21 units to the 168 drawn segments. On the 0.45 ms deck, two runs at once, the schematic with 21 units took 50 s, while the one with 168 segments had not finished after 228 s and was stopped. On the 21-unit schematic, extracting the bias block and the gate drive as well took the deck past 160 s, against 50 s, before it was stopped.

The V-to-I schematic therefore writes each replica unit and the zero resistor as one res_xhigh_po_0p35 of 271.2 um, into which LVS merges the drawn segments, and the DAC testbench at tt gives the same LSBs as the old schematic (3.3456 and 3.3928 mV). The whole-circuit configuration takes the bias block, the gate drive and the V-to-I reference from their schematics, because the extracted V-to-I cell holds the 168 segments and the other two slow the run as above. The item stands open in the pending list. The drawn-core configuration runs the loop testbench on the extracted amplifier, bias block and gate drive, and the V-to-I loop testbench on the extracted V-to-I cell (row core_vtoi_phase_margin).

Model, model bench and flow
---------------------------

The following failures were met while building the real-number model, its bench and the logic's flow, each with the run that showed it.

- The model held its amplifier in reset until both trips had fallen, and it delayed a falling trip by the latency as well as a rising one. Its event width was then the larger of the refractory time and the latency, so a one-shot ramp capacitor typed at a tenth of its size left the model at 5.95 us at tt while the transistors gave 2.8 us, and the refractory row did not catch the slip (fault run of oneshot_ramp_small, model bench). A trip now rises after the latency and falls at once, as the reset amplifier returns the comparators to idle within about 2 us, and the model's event width is the refractory time.
- The first events deck searched the trims in ten separate trials, each from its own 300 us power-up, and took 9 min at tt. It now lets the cosimulated logic calibrate once, which is the same search with its check trials, and takes 5 min (signoff sim of the model bench at three corners).
- With the logic in the events deck, the bench's copy of the deck named the logic's image as $ROOT, which only signoff fills in. Icarus found no file, d_cosim warned of mismatched port counts, and calibration never ended. The bench now writes the deck's fragments in with $ROOT filled, and fails on those warnings (signoff sim of the model bench, slow).
- The transistors' ebb threshold counted the charge from the start of the ebb ramp, not from the amplifier's last release, and so left out the 25 fC that the flood ramp had delivered after its event. It read 74 fC and the ebb error 31% at tt. It now counts from the release, as the chip testbench does (same run, measured again from its waveforms).
- The clock tree of the routed logic draws most of its 96 nW at typical (about 53 nA at 1.8 V), because the clock keeps running after calibration. The supply figure of ngspice holds none of it. The datasheet adds it as an estimate, and the logic is left as it is (make flow, make flow-libraries).

Model thresholds straight between three codes
---------------------------------------------

The model drew each threshold straight through its values at codes 0, 16 and 31, while the search lands where the DAC's own steps put the boundary. The model now places the threshold at every code by the DAC's own voltage at that code (DAC deck, every code printed) between the untrimmed deck's thresholds at codes 0, 16 and 31. On the extracted DACs at the three corners the difference at the landing codes is at most 0.12 mV (flood, slow) and 0.06 mV elsewhere (signoff sim, model, each corner), so no code of these runs changes, but a DAC with a larger step would move the code. The untrimmed thresholds are read on 100 pA ramps, on which the comparator trips about 1.5 fC late, so that excess, as the fitted comparator gives it on the same ramp, is now taken off each of them. At tt the threshold at code 16 so found (54.05 fC) lies within 0.07 fC of the one that the DAC deck's voltage, the chain's resting output and the comparator's static trip point give (54.12 fC).

Comparator with a fixed latency
-------------------------------

The model's amplifier output followed the charge at once and each comparator tripped a fixed latency after its threshold, that latency being the transistors' delay after a 75 fC step. The transistors decide later than that near the boundary and sooner on fast charge. The comparator deck now runs the whole decision chain (the charge amplifier with its bias and leak drive, the sensor, a 75 fC step with 1 us edges, both comparators, the trips loaded as in the circuit), and the model takes a first-order lag of the amplifier and an integrating comparator from it. The amplifier's tail is a single pole from 20 mV down to 0.4 mV of error (2.64 us at tt), so near the boundary the decision time grows with ln(1/V), which an integrator alone (t = t0 + K / V) cannot follow. Each side's integral constant and latency are fitted on the chain at 20 mV and 0.8 mV and checked at 2.4 mV and 0.4 mV (model bench in the CI run of commit 2ab3b25, extracted core, comparator deck in the model bench, with the comparators' third tail unit):

.. list-table::
   :header-rows: 1

   * - Check, model less chain
     - tt
     - slow
     - fast
   * - flood at 2.4 mV, 0.4 mV
     - -0.15, -0.11 us
     - -0.64, +1.01 us
     - +0.21, -0.23 us
   * - ebb at 2.4 mV, 0.4 mV
     - -0.42, +1.06 us
     - -0.72, +2.23 us
     - -0.17, +0.22 us
   * - chain at 2.4 mV, 0.4 mV (flood, ebb)
     - 16.91, 26.07; 17.54, 26.42 us
     - 17.27, 27.20; 17.75, 28.23 us
     - 16.53, 22.55; 16.86, 21.95 us

The model is within 0.73 us at 2.4 mV. At 0.4 mV it decides up to 2.2 us late (ebb, slow), at 30.46 us where the chain needs 28.23 us, so both still trip before the 30.52 us sample. With two tail units the same check gave up to 1.23 us at 2.4 mV and 4.81 us at 0.4 mV (ebb, slow), where the chain needed 34.97 us (signoff sim, model, slow, extracted core). Before the trial timing and the tail were repaired, in the calibration trials of the events deck at tt the transistors decided in 7.7 us at 21.7 mV and in 20.0 and 21.8 us at 1.6 and 1.3 mV (scratch reading of the deck's waveform), and the model gives 7.6, 18.6 and 19.9 us for the same trials.

Integrating comparator fitted without its offset
------------------------------------------------

The first fit took the chain's overdrive from the reference and gave the model 3.4 us too much at 0.4 mV (flood, tt, fit on the chain's first run in signoff sim comparator). The chain's comparators trip 0.23 mV before their reference at tt, 0.05 mV at slow and 0.67 mV at fast (dc sweep of each reference against the amplifier at rest in the same deck), which is a large share of 0.4 mV. The model's thresholds already hold that offset, because they come from the comparators' trips, so the fit now counts the overdrive from each comparator's own static trip point.

Charge kept through the amplifier's reset
-----------------------------------------

On the events deck's 5 fC/us ramps the transistors' first event came 16.3 us after the ramp started, but every later one only 14.1 us after its release (flood, tt, signoff sim model). The model lost all charge in reset and so read a latency of 6.0 us on those ramps against the transistors' 4.2 us, even with the lag and the integral. In reset the sensor's current reaches the amplifier through the reset loop, whose input settles with a time constant of about 2 us, so a steady current holds about that much of its charge on the sensor at the release. The chain now drives 5 nA while the amplifier is in reset and reads the charge kept (10.9 fC at tt, 2.17 us), and the model lets q relax with that reset time constant while in reset. The ramp latencies are now 4.33 and 4.27 us against the transistors' 4.16 and 4.05 us at tt (model bench, row model_ramp_latency). The model of the previous parameter set, with its fixed latency, gave 5.64 and 5.82 us (its chip testbench on that set).

Chain slowing the static sweep
------------------------------

With the chain at full supply in the comparator deck, the static trip sweep of 801 points took 115 s, because every point solves the high-impedance amplifier again (signoff sim comparator, tt, timed in ngspice). The chain now powers up from zero in its transients, so it sits idle in the sweep, and the sweep finds the trip on a 1 mV grid and then on the original 0.1 mV grid across the 3 mV around it, which gives the same trip point. The deck takes about 110 s.

Figure line split by an ngspice note
------------------------------------

At fast the DAC deck's figure for flood code 17 came out as "flood_dac_mv_code17 = Note: Starting dynamic gmin stepping", because ngspice's notes on stderr landed inside a buffered line of stdout, and the model bench stopped on the missing figure (signoff sim, model, fast). The model bench now runs ngspice with its stdout line-buffered.

Record player writing a staircase
---------------------------------

With the lag and the integral, the record player's staircase of writes (every 20 us, and every 0.5 us while a comparator decided) left the model's decisions on slowly moving charge up to 72 us from the exact ones, and the pulse and drift records gave 4 to 193 missing events and about as many extra (make records on the three parameter sets, about 5 min each). The player now writes each breakpoint with the slope of the piece ahead, which the model carries exactly, and the records give none, in about 10 s a set.

Overdrive integral lost in rounding
-----------------------------------

On a ramp the model's overdrive is the small difference of two terms of about 15 V each as the model writes them (the current's asymptote over the leak's second, and its decay), and 1 - exp(-s / tau) over a picosecond on that second keeps only a few digits. The integral over such steps came out at or below zero, the model woke every picosecond for minutes of run time, and record_pulse_120bpm and record_drift took 62 s and 74 s on the fast set against 2 s for the others (model/run.sh record on each). The model and the counter now carry each term as its start less the share that has decayed, with the series of 1 - exp(-y) and of y - (1 - exp(-y)) for small y, and those records take 3 s and 2 s with the same events.

Trials sampled half a period after the step
-------------------------------------------

With the trials sampled on the falling edge 15.3 us after the plate step, the chain's decisions of 15.7 to 21.8 us at 0.75 to 2.9 mV come too late, so the search loads a code one lower than the boundary. On the three parameter sets the model so loads 13 and 13 at tt where the logic sampling one clock period (30.5 us) after the step loads 14 and 14 (model/run.sh chip on each set, with each sampling). The model's counter follows the later sample.

Crossings of the ranges
-----------------------

The three sign-off corners leave out some crossings of the specified ranges. `make crossings` runs each block's shortest testbench once at three of them, on the extracted core with the rest schematic, outside CI (tb/crossings.toml). The figures below are from one such run, made on the design with the injector pair, the trial timing of one period and the three-unit comparator tail, before the final CI run:

.. list-table::
   :header-rows: 1

   * - Figure (project or locked row)
     - ss, 1.62 V, 0 C, res and cap low
     - ff, 1.62 V, 70 C
     - ff, 1.98 V, 70 C, res and cap high
   * - phase_margin_deg (at least 55)
     - 85.7
     - 84.7
     - 84.6
   * - resting_offset_mv (-10 to 10)
     - -4.2
     - -8.1
     - -7.1
   * - headroom_mv (at least 0)
     - 58.4
     - 30.3
     - 31.7
   * - charge_fc_rms (stretch, at most 0.5)
     - 0.190
     - 0.212
     - 0.214
   * - leak_tau_flood_s, leak_tau_ebb_s (0.5 to 2)
     - 0.92, 0.81
     - 1.47, 1.07
     - 1.91, 1.41
   * - resting_drift_mv (-5 to 5)
     - -2.2
     - -4.0
     - -3.0
   * - vtoi_phase_margin_deg (at least 55)
     - 74.0
     - 72.4
     - 72.1
   * - least_step_lsb (at least 0.5)
     - 0.96
     - 0.99
     - 0.99
   * - comparator_delay_2mv_us (at most 10)
     - 5.57
     - 3.73
     - 4.20
   * - chain decision at 0.8 mV, flood and ebb (under the 30.5 us sample)
     - 24.5, 26.1 us
     - 18.8, 19.0 us
     - 18.7, 18.6 us
   * - event_errors of the latch testbench (0)
     - 0
     - 0
     - 0
   * - refractory_us (5 to 20 by design)
     - 7.6
     - 7.7
     - 10.4
   * - flood_spare_codes, ebb_spare_codes (at least 3)
     - 13.5, 12.9
     - 13.2, 13.5
     - 9.7, 9.0
   * - flood_cal_fc, ebb_cal_fc (42.5 to 57.5)
     - 44.6, 43.8
     - 49.7, 50.9
     - 54.9, 56.3

No block stopped working at a crossing, and every project row holds. The calibrated thresholds of the untrimmed testbench (the search applied to its threshold curve with the part's own injector) now stay inside the window with both capacitor extremes. With the single injector unit the same run had given 59.4 and 58.8 fC at ff, 1.98 V, 70 C with cap high. The resting offset at ff, 1.62 V, 70 C comes within 2 mV of its row, and the flood decay at ff, 1.98 V, 70 C with resistors high within 0.1 s of it. The slowest chain is at ss, 1.62 V, 0 C with the passives low, where a 0.8 mV decision still keeps 4.4 us of the period.

Resistor model overflow at a cold operating point
-------------------------------------------------

In one mismatch sample of the steps testbench (tt, sample 3, first sign-off run of the drawn core) the operating point of a search trial stopped with "out of range for ^" in the behavioural body of an extracted DAC resistor, and ngspice went on by gmin stepping. The trial starts from a supply at zero, but the testbench held the trim, reset, plate and blank inputs at their full levels, so the first Newton step started far from any solution. These inputs now rise with the supply, as the logic's outputs would, and the same sample runs without the error (signoff sim, steps, tt, 3 samples).

With the balance sink in the gate drive the mismatch draws of every later device moved, and in the first CI run of that design (``bash .ci/run`` in a fresh clone of commit 08d33cc) the steps testbench's sample 2 at tt stopped its first Newton step with "2.87859e+217, 2 out of range for ^" in the body of a V-to-I resistor (b.xtop.xcore.xvtoi.xr13), again from the powered-down start. ngspice went on by gmin stepping and finished the run, but the error voided the four mismatch rows of that testbench. The whole-circuit fixture now sets noopiter, so that every operating point starts with gmin stepping. On a copy of that run's deck cut to 2 us, the initial transient solution with noopiter equals the one without it at all 300 nodes, with no error.

Calibration trial timing
------------------------

While both sides are searched, a calibration trial takes two cycles of the 32.768 kHz clock (period T = 30.52 us). The trip is sampled on the rising edge one period after the plate step, and the decision is taken from that sample on the next falling edge, so the trip inputs pass two flops. The code of the side's next trial is applied on that decision edge. A trial's edges, timed from its plate step:

.. list-table::
   :header-rows: 1

   * - Edge
     - Time
     - Action
   * - falling (decision of the same side's trial before)
     - -2.5 T (-76.29 us)
     - code applied
   * - rising (sample of the trial before)
     - -T (-30.52 us)
     - amplifier reset asserted, plate moved to the trial's start level
   * - falling
     - -T/2 (-15.26 us)
     - decision of the other side's trial before and that side's next code applied, amplifier released
   * - rising
     - 0
     - plate step
   * - rising
     - T (30.52 us)
     - trip sampled, next reset asserted
   * - falling
     - 1.5 T (45.78 us)
     - decision, code of the side's next trial applied

Each code is therefore applied 2.5 T (76.3 us) before its step, and it changes while the other side's trial is released. The two DACs take their currents from separate diodes in the V-to-I block, so that change does not move the other side's reference (DAC tail at the release, below).

When one side is searched alone, its next code depends on the decision just taken, and the amplifier stays in reset for one more cycle, so the trial takes three cycles and the code is applied 1.5 T before the step. Without that cycle the code would change T/2 before the step, while the flood reference is still recovering from it. The extra cycle also moves the plate to the flood start level before a repeated flood side starts. A repeated ebb side needs none at its start, because its first code is applied on its last check's decision edge.

The logic testbench gives these counts and times from the reset release to cal_done (make logic):

.. list-table::
   :header-rows: 1

   * - Calibration
     - Cycles
     - Time
   * - Quiet
     - 34
     - 1055.9 us
   * - Ebb side repeated
     - 54
     - 1666.3 us
   * - Flood side repeated
     - 55
     - 1696.8 us
   * - Both sides repeated
     - 62
     - 1910.4 us

A trial with 0.8 mV of overdrive at the comparator must trip within T of the step. The decision times below are from the settled chain, in a scratch deck with fixed codes on the extracted core, the amplifier reset and the plate driven as the logic drives them, and a small sensor charge added at each step to set the overdrive (signoff sim of the scratch deck at each corner, with the V-to-I block of DAC tail at the release, below). The times at 0.8 mV are interpolated between the overdrives tried. At slow two more decks tried overdrives from 0.1 to 0.75 mV in steps of about 0.04 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Decision at 0.8 mV, ebb
     - 26.8 us
     - 28.3 us
     - 21.3 us
   * - Decision at 0.8 mV, flood
     - 24.4 us
     - 26.0 us
     - 21.3 us
   * - Least overdrive read as a trip at T, ebb
     - 0.56 mV (0.36 mV read as a miss)
     - 0.68 mV (0.61 mV read as a miss)
     - 0.27 mV (least tried)
   * - Least overdrive read as a trip at T, flood
     - 0.40 mV (0.22 mV read as a miss)
     - 0.48 mV (0.45 mV read as a miss)
     - 0.20 mV (least tried)

At slow the ebb side keeps 2.2 us of the period at 0.8 mV, and the overdrive below which a trial reads as a miss lies between 0.61 and 0.68 mV there, under the 0.8 mV of the misread_overdrive row. The V-to-I change moved none of these decision times by more than 0.2 us, and the first form of this table gave 0.80 mV for the ebb side at slow only because its steps were coarser. A later sample needs more than two cycles a trial, and 2.5 cycles would take both repeated sides to 2.32 ms. The trials testbench holds the bound (rows misread_overdrive, reference_settling and trials_tripped_at_step).

The table above was made with two tail units in the comparators. With the third (Comparator tail for the calibration decision, below), the comparator bench's chain in the CI run of commit 2ab3b25 (``bash .ci/run`` in a fresh clone, extracted core, amplifier's 75 fC step in front) decides as follows, flood and ebb, from the step's midpoint:

.. list-table::
   :header-rows: 1

   * - Final overdrive
     - tt
     - slow
     - fast
   * - 20 mV
     - 8.66, 8.59 us
     - 8.46, 8.36 us
     - 9.02, 9.04 us
   * - 2.4 mV
     - 16.91, 17.54 us
     - 17.27, 17.75 us
     - 16.53, 16.86 us
   * - 0.8 mV
     - 22.23, 23.18 us
     - 22.92, 24.17 us
     - 20.51, 20.39 us
   * - 0.4 mV
     - 26.07, 26.42 us
     - 27.20, 28.23 us
     - 22.55, 21.95 us

A 0.8 mV trial is therefore decided about 6.3 us or more before the sample at every corner, and a 0.4 mV trial about 2.3 us or more before it. The comparator's 2 mV delay alone is 5.19, 5.57 and 4.20 us in the same run (row comparator_decision). The trials testbench of the same run misread no trial at any corner (misread_overdrive 0), moved the tested reference by at most 0.025, 0.034 and 0.023 mV between step and sample (reference_settling), and found no comparator tripped at a step (trials_tripped_at_step).

DAC tail at the release
~~~~~~~~~~~~~~~~~~~~~~~

The first form of this schedule applied each trial's code at its release, T/2 before the step. The tested reference then moved by up to 3.5, 4.3 and 2.9 mV between the step and the sample at tt, slow and fast (signoff sim, trials, each corner, first form). A flood code change also moved the ebb reference by up to 9 mV, and the move decayed with a time constant of about 10 us over 60 us, while an ebb code change moved the flood reference by up to 1.5 mV for under 1 us.

The cause was in the V-to-I block. The flood DAC's unit sinks take their gates from dacn, the node of an eight-unit diode that carries half the replica current. When a flood bit switches, the drains of its units swing and kick dacn through their gate-drain capacitance. dacn holds the gates of every flood DAC unit and recovers through a subthreshold diode with a transconductance near 0.4 uS, hence the time constant. The ebb DAC's source diode (dacp) was fed by copy rows whose gates were also on dacn, so every kick on dacn moved the ebb DAC's current as well.

A second form moved the ebb code on its own decision edge and held the flood code back to the sample edge of the ebb trial before it, T before its step, so that it never changed while an ebb trial was released. The flood reference's own tail then remained. After the eight-code change of the flood side's second search round it moved by 0.57, 0.75 and 0.42 mV at tt, slow and fast, against 0.33 mV or less in every other trial and the 0.4 mV of the reference_settling row (signoff sim, trials, each corner, second form).

The copy rows now take their gates from a diode of their own (copyn, eight units), which a second copy of one pass unit feeds from the loop's drive at half the replica current, as xcopy feeds dacn. The currents and ratios are unchanged, and the DAC testbench gives the same transfer at tt (least step 0.99 LSB, LSBs of 3.35 and 3.39 mV, 100 mV at codes 15.58 and 15.44). The flood code now moves on its own decision edge, as the ebb code does. The tested reference moves by at most 0.036, 0.089 and 0.055 mV between the step and the sample at tt, slow and fast (signoff sim, trials, each corner, extracted core). The largest flood figure is 0.055 mV, and the ebb figure at slow comes from its trials at code 14, which trip less than 0.6 us before the sample. During the ebb trial in which the flood code makes that eight-code change, the flood reference still moves by up to 4.2 mV and the ebb reference by 0.002 mV or less.

The second copy draws 12.8 nA more from the supply (V-to-I block 75.1 to 87.9 nA at tt, DAC testbench), and the chip draws 0.680 uA at tt in place of 0.667 uA (signoff sim, chip, tt, extracted core). Its gate on drive lowers the V-to-I loop's phase margin from 75.4, 76.1 and 75.1 deg to 73.0, 73.6 and 72.7 deg at tt, slow and fast (vtoi_loop testbench). dacn now carries fewer gates and copyn only 24, so both references settle sooner after power-up. Within half an LSB the ebb reference settles at 140 us at tt and 165 us at slow in place of 173 us and 206 us, and the flood reference at 96 us and 106 us in place of 113 us and 125 us (DAC testbench, tt and slow, supply ramp from 0 to 50 us).

Boundary trials read as misses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic used to sample each trial on the falling edge T/2 after the step. In the trials testbench the trials with +1.3 to +1.7 mV of overdrive tripped 19.7 to 21.9 us after the step at tt, and those with +8 mV 11.5 to 11.7 us after it (signoff sim, trials, tt, extracted core), so every boundary trial would have been read as a miss and the search would have loaded one code low on both sides. That gave the ebb threshold of 41.5 fC at fast on the chip testbench. Sampling one period after the step fixes it: the same testbench now loads codes 14 and 13 at fast and gives 44.3 fC (flood) and 43.1 fC (ebb), with no sequence error (signoff sim, chip, fast, extracted core). At tt it loads codes 14 and 14 and gives 51.2 fC on both sides (signoff sim, chip, tt, extracted core). At slow it loaded codes 14 and 14 and gave 58.6 fC and 57.4 fC (signoff sim, chip, slow, extracted core, second form of the schedule), so the flood threshold missed at slow by the injector's spread over the capacitor corners (Thresholds at the corners), and the ebb threshold met it only because its trials at code 14 had +0.63 mV and read as misses. With the V-to-I block and schedule of the previous note those trials have +0.68 and +0.69 mV and trip 29.9 and 30.2 us after the step (signoff sim, trials, slow, extracted core). In the ebb trials whose release turns a flood bit on, the amplifier output at the step now sits 0.05 to 0.13 mV higher than before (0.07 mV in the first trial at code 14), while the ebb reference stays within 0.02 mV of its former level. The ebb side therefore loads code 15, and both thresholds miss at slow for the same reason, at 58.7 fC and 59.4 fC (signoff sim, chip, slow, extracted core).

Stop at cal_done
~~~~~~~~~~~~~~~~

The trials testbench first stopped its transient 30 us after cal_done rose (stop when, then resume). At slow the cosimulated logic was then asked to run backwards in time ("XSPICE time is behind vtime", then "time reversal in Icarus Shim VPI"), while the same deck without the stop ran through that point (scratch copy, slow). The testbench now runs to a fixed 2.2 ms, long enough for both sides repeated.

Comparator tail for the calibration decision
--------------------------------------------

With two bias units of tail, the chain of the comparator testbench (the extracted amplifier's step in front of the extracted comparator and its logic buffer) took 28.5 us to decide at 0.8 mV of final overdrive and 35.0 us at 0.4 mV at slow, on the ebb side (signoff sim, comparator, slow, extracted core). Calibration samples each trial one period (30.5 us) after its step, so a 0.8 mV trial was decided with 2 us to spare. About 13 us of that time is the amplifier's settling to within the overdrive, and the rest is the comparator's five-transistor stage slewing its output with the small-signal current of its pair. A third tail unit, drawn in place of the bias row's inner dummy, raises that current by half and gives 23.9 us at 0.8 mV and 27.9 us at 0.4 mV in the same run, for 10 nA more in each comparator. The 2 mV delay of the comparator alone went from 8.09 to 5.57 us at slow (signoff sim, comparator, slow, extracted core).

Wire loads in the upper netlists
--------------------------------

spice/tobex.spice and spice/tobex_core.spice held six estimated wire loads between cells (cwire_cmp_flood, cwire_cmp_ebb, cwire_rst and cwire_rst_b of 5 fF in tobex, cwire_amp_out of 10 fF and cwire_elec of 5 fF in tobex_core). An LVS of the assembled macro against these netlists could never match, because the sign-off refuses ideal elements there. The loads now sit in the whole-circuit fixture (tb/fixture.inc), which only the six whole-circuit decks of signoff/tobex.toml include, each on the hierarchical node that it loaded before (for example ``cwire_cmp_flood xtop.cmp_flood 0 5f``), and both netlists hold devices and instances only. A scratch deck with a 1 pF cell capacitor behind 1 kOhm and 9 pF added at top level on the cell's inner node gave a 10.5 ns rise to 63%, so ngspice joins a top-level element to the hierarchical node rather than making a node of that name.

Two CI runs compare the figures: before the move, the CI run of commit 2ab3b25; after it, ``bash .ci/run`` in a fresh clone of commit 9fe1239, which holds the move and whose sources equal those of the commit that landed it. Every one of the 249 figures of the 53 rows of signoff/tobex.toml, as signoff records them in spec/values.csv, is the same in both runs (compared by a scratch script, row by row and corner by corner):

.. list-table::
   :header-rows: 1

   * - Row
     - Figures
     - Before the move, least to greatest
     - After the move, least to greatest
   * - flood_threshold
     - 3
     - 44.0808 to 56.4199 fC
     - 44.0808 to 56.4199 fC
   * - ebb_threshold
     - 3
     - 44.4844 to 55.1875 fC
     - 44.4844 to 55.1875 fC
   * - flood_trim_spare
     - 20
     - 9.63643 to 14.9965 codes
     - 9.63643 to 14.9965 codes
   * - ebb_trim_spare
     - 20
     - 10.8018 to 15.098 codes
     - 10.8018 to 15.098 codes
   * - flood_step_75
     - 3
     - 1 events
     - 1 events
   * - ebb_step_75
     - 3
     - 1 events
     - 1 events
   * - wrong_polarity_75
     - 3
     - 0 events
     - 0 events
   * - quiet_step_30
     - 3
     - 0 events
     - 0 events
   * - flood_latency
     - 3
     - 5.11471 to 6.91584 us
     - 5.11471 to 6.91584 us
   * - ebb_latency
     - 3
     - 5.12205 to 6.60139 us
     - 5.12205 to 6.60139 us
   * - calibration_time
     - 3
     - 1051.24 to 1051.28 us
     - 1051.24 to 1051.28 us
   * - phase_margin
     - 3
     - 84.908 to 85.4676 deg
     - 84.908 to 85.4676 deg
   * - supply_current
     - 1
     - 0.698019 uA
     - 0.698019 uA
   * - model_flood
     - 3
     - 0.0917202 to 0.237175 %
     - 0.0917202 to 0.237175 %
   * - model_ebb
     - 3
     - 0.0547276 to 0.450379 %
     - 0.0547276 to 0.450379 %
   * - function
     - 3
     - 0 events
     - 0 events
   * - function_typical
     - 1
     - 0 events
     - 0 events
   * - logic_bench
     - 1
     - 0
     - 0
   * - logic_reset
     - 1
     - 0
     - 0
   * - logic_routed
     - 1
     - 0
     - 0
   * - logic_setup
     - 1
     - 5255.97 ns
     - 5255.97 ns
   * - logic_hold
     - 1
     - 0.11 ns
     - 0.11 ns
   * - noise
     - 3
     - 0.193265 to 0.210347 fC
     - 0.193265 to 0.210347 fC
   * - supply_current_stretch
     - 1
     - 0.698019 uA
     - 0.698019 uA
   * - large_steps
     - 3
     - 0 events
     - 0 events
   * - latch_events
     - 3
     - 0 events
     - 0 events
   * - vtoi_phase_margin
     - 3
     - 72.746 to 73.6037 deg
     - 72.746 to 73.6037 deg
   * - leak_flood
     - 3
     - 1.18265 to 1.36508 s
     - 1.18265 to 1.36508 s
   * - leak_ebb
     - 3
     - 1.00801 to 1.17204 s
     - 1.00801 to 1.17204 s
   * - calibrated_flood_mismatch
     - 20
     - 49.3522 to 50.8635 fC
     - 49.3522 to 50.8635 fC
   * - calibrated_ebb_mismatch
     - 20
     - 49.0791 to 50.8002 fC
     - 49.0791 to 50.8002 fC
   * - flood_step_75_mismatch
     - 4
     - 1 events
     - 1 events
   * - ebb_step_75_mismatch
     - 4
     - 1 events
     - 1 events
   * - wrong_polarity_75_mismatch
     - 4
     - 0 events
     - 0 events
   * - quiet_step_30_mismatch
     - 4
     - 0 events
     - 0 events
   * - leak_flood_mismatch
     - 20
     - 0.86276 to 1.6107 s
     - 0.86276 to 1.6107 s
   * - leak_ebb_mismatch
     - 20
     - 0.623518 to 1.48069 s
     - 0.623518 to 1.48069 s
   * - comparator_decision
     - 3
     - 4.19573 to 5.5708 us
     - 4.19573 to 5.5708 us
   * - amplifier_headroom
     - 3
     - 31.6784 to 58.4374 mV
     - 31.6784 to 58.4374 mV
   * - untrimmed_flood
     - 3
     - 47.7952 to 63.2029 fC
     - 47.7952 to 63.2029 fC
   * - untrimmed_ebb
     - 3
     - 48.8206 to 62.0926 fC
     - 48.8206 to 62.0926 fC
   * - resting_offset
     - 3
     - -7.0646 to -3.79942 mV
     - -7.0646 to -3.79942 mV
   * - resting_drift
     - 3
     - -3.6701 to -1.855 mV
     - -3.6701 to -1.855 mV
   * - dac_steps
     - 3
     - 0.9667 to 0.990548 LSB
     - 0.9667 to 0.990548 LSB
   * - misread_overdrive
     - 3
     - 0 mV
     - 0 mV
   * - reference_settling
     - 3
     - 0.0232183 to 0.0340734 mV
     - 0.0232183 to 0.0340734 mV
   * - trials_tripped_at_step
     - 3
     - 0 trials
     - 0 trials
   * - model_calibrated_flood
     - 3
     - 44.696 to 57.082 fC
     - 44.696 to 57.082 fC
   * - model_calibrated_ebb
     - 3
     - 45.603 to 56.028 fC
     - 45.603 to 56.028 fC
   * - model_latency
     - 3
     - 5.099 to 7.044 us
     - 5.099 to 7.044 us
   * - model_refractory
     - 3
     - 9.348 to 11.78 us
     - 9.348 to 11.78 us
   * - model_codes
     - 3
     - 0 sides
     - 0 sides
   * - model_ramp_latency
     - 3
     - 0.0977884 to 0.292949 us
     - 0.0977884 to 0.292949 us

Sign-off time
-------------

The repair of the threshold window added the trials bench, the decision chain in the comparator deck (which the comparator bench and the model bench both run), and the model bench's calibration trials and fast ramps. The first CI run of the repaired design (commit b481e82, ``bash .ci/run`` in a fresh clone with an empty HOME, 8 cores) then took 3638 s, against 31 minutes before the repair. Two things were shortened:

- The events deck's fast ramps were cut from 120 us to 75 us each way (three events each), which shortens every model bench run. The model bench sits twice on the sign-off's longest path, once in the specification and once in the fault oneshot_ramp_small, which signoff runs after it.
- .ci/run gives signoff half again as many jobs as cores (12 on 8), because signoff splits its jobs among the planted faults. The model fault then runs its three corners together rather than in two rounds.

The final CI run (commit 2ab3b25, same conditions) took 3113 s, 52 minutes: tobex's specification 2429 s, its faults 669 s, and tobex_core's 75 s alongside. Each bench's wall time in that run, from the first and last file that each of its runs wrote, as .ci/run prints it (the runs share the cores, so each is longer than it would be alone):

.. list-table::
   :header-rows: 1

   * - Bench (tobex unless named)
     - Runs
     - Longest run
     - All runs
   * - untrimmed (3 corners, 20 samples)
     - 23
     - 629 s
     - 8317 s
   * - steps (3 corners, 4 samples)
     - 7
     - 1262 s
     - 7493 s
   * - model (block decks, events deck, model)
     - 3
     - 1386 s
     - 4015 s
   * - chip
     - 3
     - 1231 s
     - 3209 s
   * - sequence
     - 1
     - 1544 s
     - 1544 s
   * - trials
     - 3
     - 398 s
     - 1077 s
   * - comparator (with the chain)
     - 3
     - 200 s
     - 527 s
   * - flow
     - 1
     - 337 s
     - 337 s
   * - loop
     - 3
     - 98 s
     - 214 s
   * - dac
     - 3
     - 76 s
     - 180 s
   * - tobex_core, loop
     - 3
     - 69 s
     - 169 s
   * - latch
     - 3
     - 39 s
     - 95 s
   * - leak (3 corners, 20 samples)
     - 23
     - 4 s
     - 60 s
   * - vtoi_loop, noise, logic
     - 7
     - 1 s
     - 9 s

The runs add up to about 27,200 s, so during the specification's 2429 s about eleven runs were going at once on the eight cores. The fault's three model bench runs then took 669 s with the machine to themselves, and the run took 52 minutes in all. How much of that the machine's own speed set is not known: two later runs of the same files differed by about 40% (below). These cuts were considered and not made:

- A 5 us maximum step in the untrimmed bench, in place of 2 us: tried once while designing, and the bench took longer, not less.
- A looser reltol than 1e-4: calibration decisions turn on fractions of a millivolt, and the comparator's trip points and the trials' overdrives need it.
- Fewer mismatch samples in the untrimmed and steps benches, or fewer faults: each would weaken a gate.

The simulations then moved to ngspice's KLU solver. In a scratch A/B run of the trials bench at tt (both copies of the deck at once, on a loaded machine) KLU took 649 s against 1006 s with Sparse 1.3, with the same trials and codes and the tested reference's move 0.2 uV apart. The CI run of the wire loads' move with KLU (commit 230142f, whose files equal those of commit ac2302c but for comments in the three configurations; ``bash .ci/run`` in a fresh clone with an empty HOME, 8 cores) took 2684 s, 45 minutes: tobex's specification 2307 s, its faults 352 s, and tobex_core's 245 s alongside. Both ended SIGNOFF PASS. A second CI run on the files of commit e7c9c8f, the same but for comments and documents, took 1923 s, 32 minutes: tobex's specification 1542 s, its faults 357 s, and tobex_core's 310 s alongside, with every figure equal to the first KLU run's. The summed wall times of each bench's runs in the three runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Sparse 1.3 (2ab3b25)
     - KLU (230142f)
     - KLU (e7c9c8f)
   * - untrimmed
     - 8316 s
     - 8473 s
     - 6091 s
   * - steps
     - 7494 s
     - 6561 s
     - 4283 s
   * - model
     - 4015 s
     - 3284 s
     - 2277 s
   * - chip
     - 3209 s
     - 3227 s
     - 1895 s
   * - sequence
     - 1544 s
     - 1225 s
     - 843 s
   * - trials
     - 1076 s
     - 836 s
     - 414 s
   * - comparator
     - 528 s
     - 530 s
     - 511 s
   * - loop
     - 214 s
     - 703 s
     - 728 s
   * - dac
     - 181 s
     - 231 s
     - 138 s
   * - other benches
     - 500 s
     - 585 s
     - 479 s

The two KLU runs ran the same files, yet their benches' runs add up to 26,300 s and 18,400 s, so this machine's speed varied by about 40% from one run to another, and the CI times bound what a run takes here rather than measure the solver. The side-by-side run of the trials bench above is the fair comparison. The loop bench's ac analysis took about three times as long with KLU in both runs. Of the 249 figures of the rows, none moved by more than 0.02 of its unit against the Sparse run: the largest moves were 0.015 mV in the resting offset at fast (-7.065 to -7.049 mV), 0.02 us in the calibration time, 0.0035 fC in one calibrated ebb threshold over mismatch and 0.003 points in the model's ebb error (compared by a scratch script on the runs' spec/values.csv). The model bench's fitted parameters moved by at most 0.006 mV us (flood integral constant at fast). CI took 32 and 45 minutes in the two KLU runs, against the 30 minutes aimed at.

With the remaining leaves drawn, the CI run of commit 3003f3c (``bash .ci/run`` in a fresh clone with an empty HOME, 8 cores) was started, but it had not ended when these notes were written. Its drawn-core configuration ended SIGNOFF PASS in 828 s, against 310 s in the run of commit e7c9c8f, because its loop bench now runs on the extracted bias block and gate drive and the V-to-I loop bench was added. After 25 minutes the whole-circuit configuration's chip, untrimmed, steps, model and sequence runs were under way or done, and its faults had not started, so its bench table is not given here. The long benches gained a ``minutes`` key before that run, with room for a loaded machine: 60 for chip and steps, 75 for sequence and model, and 45 for trials and untrimmed.

Noise analysis empty with KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With klu in the configuration's options, the noise bench's deck ran without an error, but ngspice 45 printed ``output_uv_rms =`` and ``charge_fc_rms =`` with no value after its .noise analysis (the noise deck of the CI run of commit 2ab3b25 run again with klu added, tt, scratch copy), where Sparse 1.3 gives 371.152 uV and 0.198523 fC rms. The noise deck therefore selects Sparse 1.3 with ``.options sparse`` after the configuration's options, which restores those figures in the same scratch copy. How signoff would judge the empty figure line was not tried.

Thresholds after a long quiet input
-----------------------------------

Calibration sets each threshold against amp_out's level just after a reset release, while a step in use usually arrives after a long quiet input, when the pseudo-resistor has brought amp_out to its dc rest. The rest testbench (tb/rest.py with tb/rest.sp) lets the cosimulated logic calibrate, holds the loaded codes on the trim pins, and searches each threshold by bisection on steps with 1 us edges, each trial from the operating point with the amplifier released, and for comparison with the amplifier released 15 us before the step. Its first runs had the event latches free through the operating point, which then came up with the flood latch set at slow, and the bench now holds blank high for the first 2 us. Before the repair it gave (signoff sim of the rest bench, whole circuit as the configuration simulates it, and at four more crossings of 70 C from a scratch configuration):

.. list-table::
   :header-rows: 1

   * - Corner
     - amp_out at rest less vref
     - Flood, ebb at rest
     - Flood, ebb after a release
   * - tt (1.8 V, 27 C)
     - -3.80 mV
     - 46.70, 51.00 fC
     - 48.85, 48.85 fC
   * - slow (ss, 1.62 V, 0 C)
     - -4.18 mV
     - 53.54, 57.25 fC
     - 55.88, 54.90 fC
   * - fast (ff, 1.98 V, 70 C)
     - -7.05 mV
     - 40.06, 48.07 fC
     - 43.57, 44.55 fC
   * - ss, 1.98 V, 70 C, passives high
     - -18.63 mV
     - 44.55, 67.01 fC
     - 55.88, 55.68 fC
   * - ss, 1.62 V, 70 C, passives high
     - -20.14 mV
     - 43.57, 67.99 fC
     - 55.88, 55.88 fC
   * - tt, 1.62 V, 70 C
     - -13.13 mV
     - 41.62, 57.25 fC
     - 48.65, 50.22 fC
   * - tt, 1.98 V, 70 C
     - -11.83 mV
     - 42.40, 56.47 fC
     - 48.65, 50.02 fC
   * - ff, 1.62 V, 70 C, passives low
     - -8.08 mV
     - 39.67, 48.46 fC
     - 43.57, 44.55 fC

Each search ends within 0.2 fC. In reset the amplifier is a follower, and elec sits at vref plus the amplifier's input offset, -0.26 to -0.32 mV at every corner (block deck of the bias block, the amplifier and the gate drive, schematic, eight corners). That offset is systematic. The gate drive's first step down draws 1.5 nA from amp_out, which the amplifier supplies with that much input offset, and with the gate held by a fixed source instead the offset at 1.6 V was under 2 uV at tt and at ss and 70 C. At rest the offset lies across everything that joins elec to vref: the sensor's 1 TOhm, the junctions of the reset switch, its dummy and the pseudo-resistor, all in the vref n-well, and ngspice's gmin of 1 pS across each of those four junctions. Their current flows through the pseudo-resistor, so amp_out rests at vref plus the offset times 1 + Rp G. At 70 C the PDK's junction model gives the four junctions about 2.7 pS, and with tt and ss transistors the pseudo-resistor is two to four times its nominal value there, so the factor reaches about 55 at ss and 70 C. The same block deck split the rest less the release level at ss, 1.98 V, 70 C: -13.8 mV as simulated, -6.8 mV with gmin at 1e-15, -5.1 mV with the sensor removed as well, and -0.01 mV with the elec side of the three devices' junctions also removed. The charge that the reset switch leaves at its release moves amp_out by -0.35 to +0.29 mV (release_pedestal_mv of the leak testbench) and is the smaller share.

A copy of the first step's sink now draws the same current from the amplifier's other input branch (drain_p, a port of the amplifier joined to balance in tobex_core), so both branches carry the load. These sinks were tried in the block deck, offset at the eight corners:

- An equal sink (W=1, two L=20 units) on the mirror's diode node: +14 to +114 uV, because its drain follows vdd with that node.
- The same sink on drain_p: +4 to +94 uV. What remains is the amplifier's own offset from its finite gain. The mirror's diode node follows vdd while amp_out stays at vref, and the offset rises about 145 uV for each volt of supply.
- NMOS and PMOS cascodes of L=4 in place of L=2 with that sink lowered the offset by about a quarter, and were not kept.
- A sink 10% narrower (W=0.9) on drain_p, kept: -34 to +60 uV, and the rest less the release level within 1.7 mV at the eight corners.

The repaired circuit then gave (same runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - amp_out at rest less vref
     - Flood, ebb at rest
     - Flood, ebb after a release
   * - tt
     - +0.10 mV
     - 48.85, 48.85 fC
     - 48.85, 48.85 fC
   * - slow
     - -0.46 mV
     - 55.88, 54.90 fC
     - 56.07, 54.71 fC
   * - fast
     - +2.07 mV
     - 44.36, 43.77 fC
     - 43.77, 44.36 fC
   * - ss, 1.98 V, 70 C, passives high
     - +1.84 mV
     - 57.05, 54.51 fC
     - 56.07, 55.49 fC
   * - ss, 1.62 V, 70 C, passives high
     - -1.34 mV
     - 55.10, 56.47 fC
     - 56.07, 55.68 fC
   * - tt, 1.62 V, 70 C
     - -0.44 mV
     - 48.46, 50.41 fC
     - 48.85, 50.02 fC
   * - tt, 1.98 V, 70 C
     - +2.01 mV
     - 49.63, 49.04 fC
     - 48.85, 50.02 fC
   * - ff, 1.62 V, 70 C, passives low
     - +0.23 mV
     - 43.57, 44.55 fC
     - 43.77, 44.36 fC

The flood threshold at ss, 1.98 V, 70 C keeps 0.45 fC to the window. The sink adds 1.4 nA to the supply of the amplifier and gate drive at tt and 52 um2 to the gate drive's layout. Against the same loop testbench before the repair, the phase margin moved by at most 0.04 deg and the headroom by at most 0.12 mV at the three corners.

Two things remain. The random part of the input offset sits behind the same factor, and the repair does not touch it. In 20 mismatch samples of the block deck the rest less the release level spread with a standard deviation of 8.6 mV at tt, 15.8 mV at fast and 35 mV at ss, 1.98 V, 70 C, or 1.8, 7.8 and 18 mV with gmin at 1e-15. The input offset itself spread with 0.6 mV in 20 samples at tt. The thresholds after a long quiet input therefore hold at the corners but not over mismatch at 70 C. The pseudo-resistor's value sets the factor, and the leak testbench at 1.8 V (scratch corners, whole-circuit configuration) shows that the gate drive does not hold it over temperature: flood and ebb decays of 0.18 and 0.17 s at ff and 0 C, 0.50 and 0.46 s at tt and 0 C, 2.23 and 2.00 s at tt and 70 C, 2.67 and 2.44 s at ss and 27 C, and over 3.3 s (the testbench's window) at ss and 50 C. Those crossings lie outside the leak rows' window, and the item is open in the pending list.
