Thresholds at the corners
=========================

Calibration sets each threshold to the charge that the injector delivers, which is the injector capacitance times vref, plus the quantisation of the search. The search loads the largest tripping code plus one, so the threshold lies between the injected charge and one LSB above it. The comparator offset, the DAC scale and Cf drop out. The LSB is 3.2 mV on the amplifier output, so in charge it follows Cf: 1.85 fC at cap high and 1.37 fC at cap low.

The MIM model
-------------

The benches load the PDK's continuous model files, where a cap_mim_m3_1 unit is Ca (w + dw)(l + dw). Both Ca and dw move with the capacitor corner (Ca 2.00, 2.23 and 1.78 fF/um2, dw 0.15, 0.245 and 0.055 um at typical, cap high and cap low), so the edge share of a small unit spreads much more than its area. The PDK's other ngspice model files write the same behaviour as separate area and perimeter terms. Measured in ngspice through the sign-off headers (scratch deck of MIM units, signoff sim at tt, slow and fast):

.. list-table::
   :header-rows: 1

   * - Injector
     - tt
     - slow (cap high)
     - fast (cap low)
   * - one 4.85 um unit
     - 50.00 fF
     - 57.89 fF (+15.8%)
     - 42.83 fF (-14.3%)
   * - four 9.85 um units in series
     - 50.00 fF
     - 56.81 fF (+13.6%)
     - 43.66 fF (-12.7%)
   * - one 20 um unit
     - 812 fF
     - 914 fF (+12.6%)
     - 716 fF (-11.8%)

The slow corner therefore starts at 57.89 fC with the specified injector, above the 57.5 fC limit, before any quantisation.

Budget
------

Both corners hold only if the injector's charge at cap high plus one LSB (1.85 fC) stays under 57.5 fC and its charge at cap low stays over 42.5 fC. For a nominal injector X this needs X (1 + high) <= 55.65 fC and X (1 + low) >= 42.5 fC. One 4.85 um unit cannot meet both at any X. Four units in series leave X between 48.67 and 48.98 fF, about 0.15 fC of room on each side, so a nominal of 48.8 fF (four 9.73 um units) centres it. Nine units of about 14.7 um would leave 0.3 fC and take 2,000 um2.

A series string leaves middle nodes that hold only MIM plates. The MIM model is linear, so their starting charge does not change the charge that a plate step moves, but the simulator needs them held.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was built
     - slow (flood, ebb)
     - fast (flood, ebb)
     - Run
   * - 1
     - The specified injector (one 4.85 um unit, vref to vss), search loading the largest tripping code plus one
     - 59.4 fC, 58.1 fC
     - 43.9 fC, 43.1 fC
     - signoff sim, chip, schematic, 0.1 us maximum step
   * - 2
     - Four 9.85 um units in series, middle nodes floating
     - no flood event on the ramp
     - 72.9 fC, 32.3 fC
     - signoff sim, chip, schematic (scratch copy of the amplifier)
   * - 3
     - Four 9.73 um units in series (48.8 fF), each middle node held at vref by a pfet_01v8_lvt in the vref n-well while the amplifier is reset
     - 47.1 fC (code 10), 54.6 fC
     - 25.6 fC (code 4), 42.1 fC
     - signoff sim, chip, schematic (scratch copy of the amplifier)

In attempt 2 the floating middle nodes drifted in the transient. The leak testbench on the same amplifier walked the output by 292 mV in 1 s of quiet at tt, against 2 mV with one unit. In attempt 3 the ebb trials worked, but a flood trial lifts the first middle node by 0.75 V above vref, which forward-biases its hold switch's drain junction into the vref n-well and loses part of the step. The flood search then ends low (codes 4 and 10). Holding the middle nodes with NMOS switches in the substrate would keep every junction reverse-biased. It has not been simulated.

After three attempts the injector stays the single specified unit.

The drawn core
--------------

In the extracted amplifier the injector's wiring adds 3.0 fF from plate to elec, which no corner moves, and the feedback capacitance gains 33 fF. The injector unit is therefore drawn 4.69 um square, so that its whole charge is 50.1 fC at typical. The fixed wiring also narrows the spread: 57.6 fC at cap high and 43.4 fC at cap low (untrimmed bench, flood_injector_fc, from the CI run of the drawn core).

The calibrated thresholds from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Injector charge (untrimmed bench)
     - 50.1 fC
     - 57.6 fC
     - 43.4 fC
   * - Search on the untrimmed bench's threshold curve, flood and ebb
     - 50.1, 50.4 fC (codes 13, 13)
     - 59.4, 58.3 fC (codes 14, 14)
     - 43.4, 44.3 fC (codes 13, 13)
   * - Chip bench with the logic cosimulated, flood and ebb
     - 49.4, 49.4 fC (codes 13, 13)
     - 56.6, 55.4 fC (codes 13, 13)
     - 42.7, 41.5 fC (codes 13, 12)

On the chip bench the search ended one code below the code that the threshold curve gives, at slow on both sides and at fast on the ebb side, so those thresholds lie below the injector's charge rather than above it. Two causes are open. The comparator on its extracted layout needs 8.1 us for 2 mV of overdrive at slow (comparator bench), against 15 us from the plate step to the sample, so a last trial with under about 1 mV of overdrive reads as a miss. The untrimmed bench also draws its curve straight through codes 0, 16 and 31, which ignores the DAC's own steps. Neither has been separated by a run yet.

The flood_threshold row is met at every corner in that run. The ebb_threshold row misses at fast by 1.0 fC and stays pending.
