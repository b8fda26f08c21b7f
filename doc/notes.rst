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

In the steps testbench the event latch sometimes dropped its state in a single 1 ns step, at the moment the idle gate of the one-shot switched, and the other latch then set (an ebb after a -6 pC flood at tt and slow, four floods for one +75 fC step at fast; signoff sim, steps). Nothing in the circuit drives that change, and the result depended on the maximum time step: it was seen at 1 us, 0.2 us and 0.1 us, and the same cases ran correctly at 50 ns. Gear integration, trtol=1 and reltol=1e-5 did not remove it. The testbenches with events (chip, sequence, steps) therefore run with a 50 ns maximum step. Whole-circuit runs take about twice as long because of it.

The untrimmed testbench, which blanks events and runs with a 2 us maximum step, showed the same jump in one mismatch sample: both latches set together while a comparator output crossed mid-rail, the amplifier was reset in the middle of a ramp, and the ebb threshold at code 0 read 50.8 fC. Blank only gated the latch sets at that time. It now also holds both latches cleared, so neither has a second stable state while events are blanked. This is also what power-up needs, because the latches come up in any state. The 20 samples then gave 12.6 to 15.4 spare codes (flood) and 13.1 to 15.4 (ebb) (signoff sim, untrimmed, tt, 20 samples).

Clear pulse of the one-shot
---------------------------

The one-shot cleared the event latch and discharged its ramp in one loop (latch cleared, start released, ramp discharged, clear released), so the clear pulse lasted only the few gate delays of that loop, about 1 ns. In the steps testbench at fast (signoff run from .ci/run), after a -3 pC step, the latch was set again at the end of that pulse and a second ebb followed the first. A current-starved stage (one nbias unit) now delays the ramp discharge, which stretches the clear pulse to 77 ns at tt (the same scratch deck), many gate delays. The one-shot gained an nbias pin for it.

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

At slow the ebb reference was only 19 mV of its 99 mV 200 us after power-up (DAC testbench, slow), because dacp is pulled towards vdd during the supply ramp and then slews down at 12.5 nA. The source-reference branch now carries 25 nA, and the reference settles at 188 us in the same testbench, well before the first trial at about 320 us.

Measures with param in a mixed deck
-----------------------------------

`.meas ... param=` failed ("insertnumber fails") in a deck with both dc and tran analyses. The DAC testbench computes those figures in its control section.

Icarus limits in the calibration logic
--------------------------------------

Icarus 13 returns 1 for $isunknown of a concatenation, so the logic testbench tests a named 14-bit vector. Icarus does not accept constant selects in always_comb, so the sequencer uses always @*. A variable initialised to 1 at its declaration gives no posedge, so the testbench asserts reset at 1 ns.

Logic outputs at the operating point
------------------------------------

Through d_cosim (ivlng) every logic output reads 0 at the operating point and takes its reset value about 1 ns later, with one warning of an impossible delay. This is harmless because reset is asserted from the start, but no testbench relies on the logic's levels at the operating point.
