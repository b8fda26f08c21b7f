Thresholds at the slow corner
=============================

Calibration sets each threshold to the charge that the injector delivers, which is the injector capacitance times vref, plus the quantisation of the search. The search loads the largest tripping code plus one, so the threshold lies between the injected charge and one LSB (about 1.6 fC) above it. The comparator offset, the DAC scale and Cf drop out.

The injector is one 4.85 um square cap_mim_m3_1 unit, as specified. The PDK gives its capacitance as Ca (w + dw)^2, which is 50.0 fF at typical, 57.9 fF at cap high (+15.8%) and 42.8 fF at cap low (-14.3%). The slow corner uses cap high, so its thresholds start at 57.9 fC, above the 57.5 fC limit, whatever the circuit does.

The limits (42.5 to 57.5 fC) allow +-15% around 50 fC. The MIM spread alone spans 30.1%. A unit of another size moves the nominal value but not the span: the two limits can both be met only with a nominal charge between 49.59 and 49.65 fC and no quantisation error at all.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was built
     - flood_fc at slow
     - ebb_fc at slow
     - Run
   * - 1
     - Specified injector (4.85 um unit, vref to vss), search loading the largest tripping code plus one
     - 59.4 fC
     - 58.1 fC
     - signoff sim, chip, slow, schematic, 0.1 us maximum step

The flood_threshold and ebb_threshold rows stay pending at slow. The same run gave 43.9 fC and 43.1 fC at fast (cap low), inside the limits by 1.4 and 0.6 fC.
