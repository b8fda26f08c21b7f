Thresholds at the corners
=========================

Calibration sets each threshold to the charge that the injector delivers, which is the injector capacitance times vref, plus the quantisation of the search. The search loads the largest tripping code plus one, so the threshold lies between the injected charge and one LSB above it. The comparator offset, the DAC scale and Cf drop out. The LSB is 3.2 mV on the amplifier output, so in charge it follows Cf. On the extracted core it is 2.02 to 2.06 fC at slow and 1.55 to 1.61 fC at fast (untrimmed bench, flood_lsb_fc and ebb_lsb_fc).

The injector
------------

The injector is a pair of cap_mim_m3_1 capacitors in the amplifier's MIM array, both with their top plates on elec. A 7.02 um square has its bottom plate on plate, and an 11.84 x 2.2 um plate has its bottom plate on plate_b. One control (plate_ctrl) drives both through identical switches in antiphase. While it is high, plate is at vref and plate_b at vss, and while it is low the other way round. A flood trial raises the control and an ebb trial lowers it, so each trial moves vref times the difference of the two capacitances.

Both plates have the same w + l (14.04 um). In the model that the benches load the difference is then Ca (w_square - l_narrow)^2 whatever dw is, and in the PDK's other model files the perimeter terms cancel as well. The test charge therefore moves only with the area coefficient over the capacitor corners.

The specification names one 50 fF MIM capacitor switched between vref and ground as the injector. The pair departs from that circuit. It moves the test charge that the specification asks for, set so that the calibrated threshold centres on 50 fC, because one capacitor spreads too far over the capacitor corners for the threshold window (Budget, below).

The MIM model
-------------

The benches load the PDK's continuous model files, where a cap_mim_m3_1 unit is Ca (w + dw)(l + dw). Both Ca and dw move with the capacitor corner (Ca 2.00, 2.23 and 1.78 fF/um2, dw 0.15, 0.245 and 0.055 um at typical, cap high and cap low), so the edge share of a small unit spreads much more than its area. The PDK's other ngspice model files write the same behaviour as separate area and perimeter terms. Measured in ngspice through the sign-off headers (scratch deck of MIM units, signoff sim at tt, slow and fast, and for the pair plain ngspice with the headers of the untrimmed bench's runs):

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
   * - the pair, 7.02 um square less 11.84 x 2.2 um
     - 46.46 fF
     - 51.81 fF (+11.5%)
     - 41.35 fF (-11.0%)

The slow corner therefore starts at 57.89 fC with the specified injector, above the 57.5 fC limit, before any quantisation.

In the same model files the mismatch of a MIM capacitor is small, 0.47% um over the square root of its area, which gives the pair about 0.08 fF sigma. The PDK's other model files give 2.8% um, about 0.5 fF sigma for the pair against 0.29 fF for one 4.85 um unit. The mismatch runs use the first.

Budget
------

Both corners hold only if the injector's charge at cap high plus one LSB stays under 57.5 fC and its charge at cap low, less the search's allowed misread, stays over 42.5 fC. The misread is 0.8 mV on the amplifier output, 0.39 to 0.40 fC at fast. For one 4.85 um unit (+15.8%, -14.3%) no nominal charge meets both. Four units in series leave a nominal between 48.67 and 48.98 fF, about 0.15 fC of room on each side, so a nominal of 48.8 fF (four 9.73 um units) centres it. Nine units of about 14.7 um would leave 0.3 fC and take 2,000 um2.

On the extracted core the pair moves 49.08 fC at tt, 54.42 fC at slow and 43.98 fC at fast on the flood side, and 49.10, 54.44 and 44.01 fC on the ebb side (untrimmed bench, flood_injector_fc and ebb_injector_fc). This is +10.9% and -10.4%, a little less than the area coefficient's spread, because 2.3 fF of the difference is fixed wiring in the extracted cells (The drawn core, below). With the extracted LSBs the budget leaves:

.. list-table::
   :header-rows: 1

   * - Side
     - slow: charge plus one LSB
     - room under 57.5 fC
     - fast: charge less the misread
     - room over 42.5 fC
   * - flood
     - 54.42 + 2.06 = 56.48 fC
     - 1.02 fC
     - 43.98 - 0.39 = 43.59 fC
     - 1.09 fC
   * - ebb
     - 54.44 + 2.02 = 56.46 fC
     - 1.04 fC
     - 44.01 - 0.40 = 43.61 fC
     - 1.11 fC

The room on each side is equal within 0.1 fC, so the nominal is centred. Each 0.01 um on the square's side (with the narrow plate's length following) moves the charge by about 0.2 fC at tt.

A series string leaves middle nodes that hold only MIM plates. The MIM model is linear, so their starting charge does not change the charge that a plate step moves, but the simulator needs them held.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was built
     - tt (flood, ebb)
     - slow (flood, ebb)
     - fast (flood, ebb)
     - Run
   * - 1
     - The specified injector (one 4.85 um unit, vref to vss), search loading the largest tripping code plus one
     -
     - 59.4 fC, 58.1 fC
     - 43.9 fC, 43.1 fC
     - signoff sim, chip, schematic, 0.1 us maximum step
   * - 2
     - Four 9.85 um units in series, middle nodes floating
     -
     - no flood event on the ramp
     - 72.9 fC, 32.3 fC
     - signoff sim, chip, schematic (scratch copy of the amplifier)
   * - 3
     - Four 9.73 um units in series (48.8 fF), each middle node held at vref by a pfet_01v8_lvt in the vref n-well while the amplifier is reset
     -
     - 47.1 fC (code 10), 54.6 fC
     - 25.6 fC (code 4), 42.1 fC
     - signoff sim, chip, schematic (scratch copy of the amplifier)
   * - 4
     - A 7.02 um square and an 11.84 x 2.2 um plate driven in antiphase, equal perimeters, drawn in the amplifier's array. Search on the untrimmed bench's threshold curve with the pair's own charge
     - 50.1 fC (code 13), 50.4 fC (code 13)
     - 55.2 fC (code 12), 56.3 fC (code 13)
     - 45.0 fC (code 14), 44.3 fC (code 13)
     - signoff sim, untrimmed, extracted core, one run at each corner (flood_cal_fc, ebb_cal_fc)

In attempt 2 the floating middle nodes drifted in the transient. The leak testbench on the same amplifier walked the output by 292 mV in 1 s of quiet at tt, against 2 mV with one unit. In attempt 3 the ebb trials worked, but a flood trial lifts the first middle node by 0.75 V above vref, which forward-biases its hold switch's drain junction into the vref n-well and loses part of the step. The flood search then ends low (codes 4 and 10). Holding the middle nodes with NMOS switches in the substrate would keep every junction reverse-biased. It has not been simulated.

Attempt 4 is the injector now. Its charge and thresholds on the extracted core are given under The drawn core.

The drawn core
--------------

The pair sits in the four middle cells of a six by six array, the square below and the narrow plate lying above it, with both capacitors centred on the point about which the ten feedback units are symmetric. The dummies fill the outer ring and two cells inside it. The amplifier cell is 50.8 x 115.7 um (5,875 um2, against 5,973 um2 with the single unit). The pair's top plates reach elec through one metal4 bar across both of them, which crosses each bottom plate's edge twice, and each end of that bar joins a feedback unit's bar through a link of the same length along its plate's outer edge. Each bottom plate has its own metal2 route, plate down under the array and plate_b up and out at the top, and each crosses one elec bus.

In the extracted amplifier plate has 5.30 fF to elec and plate_b 2.99 fF. Magic puts 4.89 fF and 2.57 fF of that inside the two generator cells (scratch extraction of the two cells alone), most of it as metal4 over metal3 under the top plates (0.084 fF/um2) and the rest along the bottom plate's contact column. The wiring outside the cells is 0.41 fF on both plates, within 0.01 fF. The 2.3 fF difference inside the cells does not cancel, because it follows the same area difference as the capacitor, and no corner moves it. The sizes are therefore set on the extracted netlist. If the capacitor's top plate shields that metal4 in silicon, the pair would move about 2 fC less at every corner than the figures below.

The feedback capacitance on the extracted amplifier is ten units and 32.7 fF of wiring. The untrimmed bench reads the pair's charge about 0.3 fC above vref times its extracted capacitance (49.08 against 48.77 fC at tt), as it read the single unit (50.1 against 49.8 fC).

.. list-table::
   :header-rows: 1

   * - Figure (untrimmed bench, extracted core)
     - tt
     - slow
     - fast
   * - Injector charge, flood and ebb
     - 49.08, 49.10 fC
     - 54.42, 54.44 fC
     - 43.98, 44.01 fC
   * - LSB, flood and ebb
     - 1.79, 1.82 fC
     - 2.06, 2.02 fC
     - 1.55, 1.61 fC
   * - Search on the threshold curve, flood and ebb
     - 50.14, 50.39 fC (codes 13, 13)
     - 55.24, 56.30 fC (codes 12, 13)
     - 44.95, 44.25 fC (codes 14, 13)

Each figure is from one run of signoff sim on the untrimmed bench at that corner (nominal, no mismatch). The chip bench has not been run with the pair. With the single unit it ended one code below the code that the threshold curve gives, at slow on both sides and at fast on the ebb side, so that those thresholds lay below the injector's charge rather than above it (49.4, 56.6 and 42.7 fC flood, 49.4, 55.4 and 41.5 fC ebb at tt, slow and fast, chip bench in the CI run of the drawn core). The comparator's 8.1 us for 2 mV of overdrive at slow, against 15 us from the plate step to the sample, and the untrimmed bench's straight curve through codes 0, 16 and 31 were the two open causes. The pair is therefore judged here on its charge and on the untrimmed bench's search.

Over 20 mismatch samples at tt (signoff sim, untrimmed, extracted core, fixed seeds) the figures ran as follows. The spread of the pair's charge is that of the continuous model files (The MIM model, above).

.. list-table::
   :header-rows: 1

   * - Figure
     - flood
     - ebb
   * - Injector charge
     - 48.97 to 49.17 fC
     - 48.99 to 49.21 fC
   * - Search on the threshold curve (rows calibrated_flood_mismatch, calibrated_ebb_mismatch)
     - 49.04 to 50.60 fC
     - 49.12 to 50.74 fC
   * - Codes to spare (rows flood_trim_spare, ebb_trim_spare)
     - 10.8 to 15.3
     - 10.5 to 15.4
