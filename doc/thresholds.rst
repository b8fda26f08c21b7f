Thresholds at the corners
=========================

Calibration sets each threshold to the charge that the injector delivers, which is the injector capacitance times vref, plus the quantisation of the search. The search loads the largest tripping code plus one, so the threshold lies between the injected charge and one LSB above it. The comparator offset, the DAC scale and Cf drop out. The LSB is 3.2 mV on the amplifier output, so in charge it follows Cf. On the extracted core it is 2.02 to 2.06 fC at slow and 1.55 to 1.61 fC at fast (untrimmed bench, flood_lsb_fc and ebb_lsb_fc).

The injector
------------

The injector is a pair of cap_mim_m3_1 capacitors in the amplifier's MIM array, both with their top plates on elec. A 7.14 um square has its bottom plate on plate, and a 12.08 x 2.2 um plate has its bottom plate on plate_b. One control (plate_ctrl) drives both through identical switches in antiphase. While it is high, plate is at vref and plate_b at vss, and while it is low the other way round. A flood trial raises the control and an ebb trial lowers it, so each trial moves vref times the difference of the two capacitances.

Both plates have the same w + l (14.28 um). In the model that the benches load the difference is then Ca (w_square - l_narrow)^2 whatever dw is, and in the PDK's other model files the perimeter terms cancel as well. The test charge therefore moves only with the area coefficient over the capacitor corners.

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
   * - the pair, 7.14 um square less 12.08 x 2.2 um
     - 48.81 fF
     - 54.42 fF (+11.5%)
     - 43.44 fF (-11.0%)

The slow corner therefore starts at 57.89 fC with the specified injector, above the 57.5 fC limit, before any quantisation.

In the same model files the mismatch of a MIM capacitor is small, 0.47% um over the square root of its area, which gives the pair about 0.08 fF sigma. The PDK's other model files give 2.8% um, about 0.5 fF sigma for the pair against 0.29 fF for one 4.85 um unit. The mismatch runs use the first.

Budget
------

Both corners hold only if the injector's charge at cap high plus one LSB stays under 57.5 fC and its charge at cap low, less the search's allowed misread, stays over 42.5 fC. The misread is 0.8 mV on the amplifier output, 0.39 to 0.40 fC at fast. For one 4.85 um unit (+15.8%, -14.3%) no nominal charge meets both. Four units in series leave a nominal between 48.67 and 48.98 fF, about 0.15 fC of room on each side, so a nominal of 48.8 fF (four 9.73 um units) centres it. Nine units of about 14.7 um would leave 0.3 fC and take 2,000 um2.

On the extracted core the pair moves 49.11 fC at tt, 54.72 fC at slow and 43.76 fC at fast on the flood side, and 49.14, 54.75 and 43.79 fC on the ebb side (untrimmed bench, flood_injector_fc and ebb_injector_fc). This is +11.4% and -10.9%, the area coefficient's spread on the two capacitors with about 0.3 fC that the bench reads above them at every corner (The drawn core, below). With the extracted LSBs the budget leaves:

.. list-table::
   :header-rows: 1

   * - Side
     - slow: charge plus one LSB
     - room under 57.5 fC
     - fast: charge less the misread
     - room over 42.5 fC
   * - flood
     - 54.72 + 2.06 = 56.78 fC
     - 0.72 fC
     - 43.76 - 0.39 = 43.37 fC
     - 0.87 fC
   * - ebb
     - 54.75 + 2.02 = 56.77 fC
     - 0.73 fC
     - 43.79 - 0.40 = 43.39 fC
     - 0.89 fC

Each 0.01 um on the square's side (with the narrow plate's length following) moves the charge by about 0.2 fC at tt. One step smaller, a 7.13 um square left 0.94 fC at slow and 0.70 fC at fast (same bench on that drawing). The 7.14 um square therefore has the larger least room, and the larger share is at fast, the side on which the chip bench read one code low with the single unit (The drawn core, below).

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
     - A 7.14 um square and a 12.08 x 2.2 um plate driven in antiphase, equal perimeters, drawn in the amplifier's array with the same extracted wiring to elec on both plates. Search on the untrimmed bench's threshold curve with the pair's own charge
     - 49.9 fC (code 13), 50.1 fC (code 13); chip bench 49.3 fC, 49.2 fC (codes 13, 13)
     - 54.9 fC (code 12), 56.0 fC (code 13); chip bench 56.4 fC, 55.2 fC (codes 13, 13)
     - 44.7 fC (code 14), 44.0 fC (code 13); chip bench 44.1 fC, 44.5 fC (codes 14, 14)
     - CI run of commit 2ab3b25, untrimmed (flood_cal_fc, ebb_cal_fc) and chip benches, extracted core

In attempt 2 the floating middle nodes drifted in the transient. The leak testbench on the same amplifier walked the output by 292 mV in 1 s of quiet at tt, against 2 mV with one unit. In attempt 3 the ebb trials worked, but a flood trial lifts the first middle node by 0.75 V above vref, which forward-biases its hold switch's drain junction into the vref n-well and loses part of the step. The flood search then ends low (codes 4 and 10). Holding the middle nodes with NMOS switches in the substrate would keep every junction reverse-biased. It has not been simulated.

Attempt 4 is the injector now. Its charge and thresholds on the extracted core are given under The drawn core.

The drawn core
--------------

The pair sits in the four middle cells of a six by six array, the square below and the narrow plate lying above it, with both capacitors centred on the point about which the ten feedback units are symmetric. The dummies fill the outer ring and two cells inside it. The amplifier cell is 50.8 x 115.7 um (5,875 um2, against 5,973 um2 with the single unit). The pair's top plates reach elec through one metal4 bar across both of them, which crosses each bottom plate's edge twice, and each end of that bar joins a feedback unit's bar through a link of the same length along its plate's outer edge. Each bottom plate has its own metal2 route, plate down under the array and plate_b up and out at the top, and each crosses one elec bus. The square's top plate contact is narrowed in x to 2.46 um (ccov 36.5), centred under the elec bar, for the reason below.

Magic's sky130A technology keeps the capacitor layer (mimcap) on a plane of its own, cap1, which is not between metal3 and metal4 in the extraction's plane order. Magic therefore counts the metal4 over a top plate as coupling to the metal3 bottom plate beneath it, 84.03 aF/um2 of overlap and up to 70.52 aF/um of fringe along the metal4's edges. In silicon the top plate lies between the two and shields that field, and the MIM model already holds the plate's own fringe, so the count is a double count. The pair moves the difference of its two plates, so only the difference of the two counts reaches the test charge. With the generator's full contact the square carried 44.59 um2 of metal4 over its bottom plate and the narrow plate 21.36 um2, and plate had 5.30 fF to elec against 2.99 fF for plate_b (signoff extract, chargeamp, 7.02 um square and 11.84 x 2.2 um). The sizes of that drawing relied on the difference. Without it the pair would have moved about 2 fC less at every corner, about 42 fC at fast, under the 42.5 fC limit.

The contact width is set where the count is the same on both plates. Equal metal4 areas are not enough. At a 3.12 um contact both plates carried 21.1 um2 of top metal, and plate still had 0.39 fF more than plate_b (3.43 against 3.04 fF, same extraction, 7.13 um square). The narrowed metal on the square has more than 2 um of bottom plate beyond each long edge and draws the full fringe there, while the narrow plate's metal stops 0.4 um from the edge of its bottom plate. The wiring around the square also gains 0.1 fF as its metal narrows (0.42 fF at the full contact, 0.52 fF at 2.46 um, extracted amplifier less a scratch extraction of the two cells alone), most likely fringe from the elec links beside it onto the plate area that the narrowed metal leaves open. With the 2.46 um contact the metal4 over the bottom plates is 17.30 um2 on the square and 21.79 um2 on the narrow plate, each including 0.63 um2 of the elec bar where it crosses its plate's edges, and plate and plate_b both have 3.04 fF to elec (3.0377 fF each, signoff extract, chargeamp). The double count then cancels in the pair whether or not silicon has it, and the sizes follow from the capacitors alone.

The feedback units carry the same count, 2.3 fF each (scratch extraction of one 4.85 um unit without its contact column), in the 32.9 fF of wiring that the extracted amplifier adds to the ten units. Calibration cancels Cf, so the units are left as they are. In silicon the LSB would be about 4% smaller in charge than the figures here.

The untrimmed bench reads the pair's charge about 0.3 fC above vref times its two capacitors (49.11 against 48.81 fC at tt, 54.72 against 54.42 fC at slow and 43.76 against 43.44 fC at fast, flood side), as it read the single unit (50.1 against 49.8 fC).

.. list-table::
   :header-rows: 1

   * - Figure (untrimmed bench, extracted core)
     - tt
     - slow
     - fast
   * - Injector charge, flood and ebb
     - 49.11, 49.14 fC
     - 54.72, 54.75 fC
     - 43.76, 43.79 fC
   * - LSB, flood and ebb
     - 1.79, 1.82 fC
     - 2.06, 2.02 fC
     - 1.55, 1.61 fC
   * - Search on the threshold curve, flood and ebb
     - 49.87, 50.13 fC (codes 13, 13)
     - 54.95, 56.02 fC (codes 12, 13)
     - 44.68, 43.99 fC (codes 14, 13)
   * - Chip bench, calibrated threshold, flood and ebb
     - 49.26, 49.21 fC (codes 13, 13)
     - 56.42, 55.19 fC (codes 13, 13)
     - 44.08, 44.48 fC (codes 14, 14)

Each figure is from the CI run of commit 2ab3b25 (``bash .ci/run`` in a fresh clone, ``signoff run signoff/tobex.toml``), untrimmed and chip benches at each corner (nominal, no mismatch), extracted core. The search on the threshold curve now places each code's threshold by the DAC's own step and takes the comparator's excess on the bench's 100 pA ramps off it (Model thresholds straight between three codes, in the design notes), so it reads 0.27 to 0.30 fC below the figures of the first runs with the pair (50.14, 55.24 and 44.95 fC flood at tt, slow and fast, signoff sim, untrimmed). The chip bench calibrates with the cosimulated logic, which samples each trial one clock period after its plate step, and then reads the threshold as the charge since the amplifier's last release when the event fires on a 100 pA ramp. It loads the curve's code at tt on both sides, one code higher at slow on the flood side (13 against 12) and at fast on the ebb side (14 against 13): there the transistors' trial at the curve's code less one tripped with little overdrive (+0.72 mV on the flood side at slow at code 12, +0.36 mV on the ebb side at fast at code 13, in the events deck of the model bench in the same run, which calibrates the same circuit with the same logic and loaded the same codes), so the curve, read on ramps, and the trial, read on a settled step, differ by under half an LSB. Both codes keep the threshold in the window, and the row misread_overdrive asks nothing of trials under 0.8 mV. Its thresholds keep 1.08 fC to the upper limit at slow (flood, 56.42 fC) and 1.58 fC to the lower limit at fast (flood, 44.08 fC), and each lies within one LSB of the injector's charge at its corner. With the single unit the same bench had ended one code below the curve's code at slow on both sides and at fast on the ebb side, because every boundary trial was sampled half a period after its step and read as a miss (49.4, 56.6 and 42.7 fC flood, 49.4, 55.4 and 41.5 fC ebb at tt, slow and fast, chip bench in the CI run of the drawn core before the repair). The trial timing of one period (Calibration trial timing, in the design notes), the comparator's third tail unit and the pair together close the window.

Over 20 mismatch samples at tt (untrimmed bench in the CI run of commit 2ab3b25 (``bash .ci/run`` in a fresh clone, ``signoff run signoff/tobex.toml``), extracted core, fixed seeds) the figures ran as follows. The spread of the pair's charge is that of the continuous model files (The MIM model, above).

.. list-table::
   :header-rows: 1

   * - Figure
     - flood
     - ebb
   * - Injector charge
     - 48.99 to 49.33 fC
     - 49.02 to 49.35 fC
   * - Search on the threshold curve (rows calibrated_flood_mismatch, calibrated_ebb_mismatch)
     - 49.35 to 50.86 fC
     - 49.08 to 50.80 fC
   * - Codes to spare (rows flood_trim_spare, ebb_trim_spare)
     - 9.64 to 15.00
     - 10.80 to 15.10
