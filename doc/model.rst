Real-number model
=================

The real-number model (module ``tobex_model`` in ``model/tobex_model.sv``) stands for the whole analog front end of Tobex in chip-level simulation: the charge amplifier with its leak and reset switch, both comparators with their trim DACs, the event latch with the one-shot, and the injector. The calibration logic ``rtl/tobex_cal.sv`` drives it unchanged, and a testbench supplies the sensor's charge. Its parameters come from block runs on the transistors at the same corner, which the model bench makes and writes to a parameter file. The model is event-driven, so a record of tens of seconds runs in Icarus in under a minute.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - charge_c
     - input real
     - Charge delivered into the electrode since time zero, in coulombs, positive when charge arrives (flood direction)
   * - plate
     - input
     - Injector plate from tobex_cal, high at vref
   * - amp_reset
     - input
     - Amplifier reset from tobex_cal
   * - blank
     - input
     - Event blanking from tobex_cal
   * - trim_flood, trim_ebb
     - input [4:0]
     - Trim codes from tobex_cal
   * - trip_flood, trip_ebb
     - output
     - Comparator outputs, to tobex_cal
   * - flood, ebb
     - output
     - Event pins

The four outputs are nets, so that a testbench can force and release a comparator output.

Equations
---------

The amplifier holds the charge q that has arrived since its last release. Out of reset it follows the sensor current i and leaks towards zero with the time constant of its own sign:

.. math::

   \frac{dq}{dt} = i(t) - \frac{q}{\tau}, \qquad
   \tau = \begin{cases} \tau_{flood} & q > 0 \\ \tau_{ebb} & q < 0 \end{cases}

In reset q is zero, and charge arriving meanwhile is lost. The amplifier is in reset while amp_reset is high and during the refractory time after an event. A falling plate subtracts the ebb injector charge from q and a rising plate adds the flood injector charge, both only out of reset. The output moves from vref by v = G q, with G in mV per fC.

The threshold charge of each comparator is straight between its values at codes 0, 16 and 31:

.. math::

   Q(c) = \begin{cases}
   Q_0 + (Q_{16} - Q_0)\, c / 16 & c \le 16 \\
   Q_{16} + (Q_{31} - Q_{16})(c - 16) / 15 & c > 16
   \end{cases}

The flood comparison is v >= G Q_flood(trim_flood) and the ebb comparison is -v >= G Q_ebb(trim_ebb). A comparator output rises once its comparison has held for the latency of its side, so a comparison shorter than the latency leaves no trip. It falls as soon as the comparison does, which after an event is the moment the amplifier is reset. On the transistors the reset amplifier brings both comparators back to idle within about 2 us, and the measured event width that sets the refractory time already holds that interval.

With blank low and no event running, the first trip raises its event pin and puts the amplifier in reset. The pin falls and the amplifier is released once the refractory time has passed and both comparator outputs are low again. Charge that arrived between the threshold crossing and the event is lost with the reset, and so is the charge of the refractory time. While blank is high both pins stay low and no refractory time starts, because the logic drives amp_reset itself during calibration.

The latency parameter is the whole delay from a step's midpoint to the event, as measured on the transistors, and the model counts it from the moment of the comparison. On a 75 fC step with a 1 us edge the comparison flips (Q / 75 - 0.5) us after the midpoint, so the model's latency figure lies about 0.18 us above its parameter at 51 fC. The event lasts the refractory time whatever the latency, so a slip in the one-shot shows in the model's event width.

Parameters
----------

Every parameter is measured on the transistors by the model bench at the corner where the model then runs (the drawn core extracted, the other blocks schematic). The values below are those of ``signoff sim signoff/tobex.toml model --corner tt,slow,fast --samples 0``, which ``tests/cases/model_params_typical.txt``, ``model_params_slow.txt`` and ``model_params_fast.txt`` keep for ``make records``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - slow
     - fast
     - Block run in the model bench
   * - gain_mv_per_fc
     - mV/fC
     - 1.867
     - 1.628
     - 2.155
     - Untrimmed deck, output swing between 10 and 40 fC delivered, mean over its six ramps
   * - flood_fc_code0, flood_fc_code16, flood_fc_code31
     - fC
     - 26.7, 55.6, 82.3
     - 30.5, 63.5, 94.3
     - 23.2, 48.1, 71.2
     - Untrimmed deck, charge delivered at the flood comparator's trip on the ramps at codes 0, 16 and 31
   * - ebb_fc_code0, ebb_fc_code16, ebb_fc_code31
     - fC
     - 26.8, 55.8, 83.1
     - 30.0, 62.4, 92.7
     - 23.3, 49.1, 73.3
     - The same for the ebb comparator
   * - injector_flood_fc, injector_ebb_fc
     - fC
     - 50.1, 50.2
     - 57.6, 57.6
     - 43.4, 43.4
     - Untrimmed deck, charge along a ramp that moves the output as far as the injector's step on each side
   * - flood_latency_us, ebb_latency_us
     - us
     - 5.77, 5.94
     - 7.14, 7.08
     - 4.88, 5.04
     - Events deck after the cosimulated logic's own calibration, 75 fC step midpoint to the event's rising edge
   * - refractory_us
     - us
     - 10.83
     - 12.09
     - 9.78
     - The same deck, event width after the 75 fC steps, mean of both sides
   * - leak_flood_s, leak_ebb_s
     - s
     - 1.18, 1.01
     - 1.37, 1.17
     - 1.32, 1.02
     - Leak deck, decay time constant after +45 fC and -45 fC

The model's own defaults, used where no parameter file is given, are round design values (2.0 mV per fC, 31, 55.6 and 80 fC at codes 0, 16 and 31, 50.1 fC injected, 6 us latency, 10 us refractory time, 1.18 s and 1.01 s of leak). The logic testbench sets its own curves.

A parameter file holds one ``name value`` pair a line. ``#`` starts a comment and blank lines are allowed. The model reads the file named by the plusarg ``+params=PATH`` at time zero and stops with ``$fatal`` when the file is missing, a name is unknown or given twice, a name is missing, a line is not a name and a number, or the gain, a leak time constant or the refractory time is not positive. Without the plusarg the model keeps its defaults, which a testbench may set directly.

Simulation scheme
-----------------

Every input change and every wake-up runs one task, which brings q forward by its exponential decay, adds any increment, compares, and updates the events. It then schedules the next wake-up at the earliest of the pending comparator latencies, the end of the refractory time and the moment at which the leak carries q across a threshold, which it solves as t = tau ln(q / Q). Deadlines are rounded up to the 1 ps grid of the timescale. Nothing runs between those moments, so a quiet hold costs nothing.

An increment of charge_c is added when it is written. For the leak it counts as having arrived evenly since the previous write, over at most 20 us, so a source written at least every 20 us leaks exactly as a smooth one, and a lone step keeps all but about 1e-5 of itself.

Chip testbench
--------------

``model/tobex_chip_tb.sv`` connects tobex_cal and the model with a 32.768 kHz clock and releases reset at 200 us. After cal_done and 300 us of quiet it applies a flood ramp of 100 fC over 1 ms (100 pA) and takes the charge delivered since the amplifier's last release when the flood event fires. The ramp stops at the event, so the ebb ramp that follows starts from a fresh release with nothing held. Then +75 fC and -75 fC steps with 1 us edges give the latency from the step's midpoint to the event's rising edge and the event width. Every figure is printed as ``name = value``, and a missing event or calibration stops the run with ``$fatal``. On the typical set (``model/run.sh chip tests/cases/model_params_typical.txt build/model``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Typical set
   * - model_cal_time_us
     - Reset release to cal_done
     - 1097.00
   * - model_flood_code, model_ebb_code
     - Trim codes loaded
     - 13, 13
   * - model_flood_fc, model_ebb_fc
     - Charge delivered since the last release at the event, 100 fC ramps over 1 ms
     - 50.737, 51.004
   * - model_flood_latency_us, model_ebb_latency_us
     - 75 fC step midpoint to the event
     - 5.936, 6.122
   * - model_flood_refractory_us, model_ebb_refractory_us
     - Event width
     - 10.831, 10.831
   * - model_wrong_events
     - Events other than one of the right side for each of the four stimuli
     - 0

The calibrated thresholds lie about 0.6 fC above the threshold at the loaded code, which is the ramp's charge during the latency.

Model bench
-----------

The sign-off's model bench (``tb/model_bench.py``, a command bench run once a corner) makes the parameters and compares the model with the transistors in one run. It simulates three decks in ngspice through the corner's header and netlist, so the drawn core is its extracted layout and the other blocks their schematics:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives
   * - ``tb/untrimmed.sp``
     - Threshold charge at codes 0, 16 and 31 on 100 fC ramps, the gain, and the injector's charge on each side
   * - ``tb/leak.sp``
     - Decay time constant after +45 fC and -45 fC
   * - ``tb/model_events.sp``
     - The whole circuit from power-up with the logic cosimulated, so its own search loads the codes. Then 100 pA ramps (75 fC flood, 100 fC ebb) give the transistors' calibrated thresholds as the charge since the amplifier's last release when the event fires, a 3 pC step clears what the ramps leave, and +75 fC and -75 fC steps give the latency and the event width

It writes ``model_params.txt`` in its run folder, runs the chip testbench and the short record on it, and prints the model's figures beside the transistors'. flood_error_pct and ebb_error_pct are the model's calibrated threshold against the transistors', in percent of the latter. It exits non-zero when a deck, the model or a measurement fails.

Calibration cancels gain, offset and DAC scale on both sides, so the error rows cannot see a slip that moves the model and the transistors together. The bench therefore also prints figures of the model that hold on their own: its calibrated thresholds (model_flood_fc, model_ebb_fc, 42.5 to 57.5 fC), its latency (model_latency_us, the larger side, at most 10 us) and its event width (model_refractory_us, the shorter side, against the one-shot's design range of 5 to 20 us). A one-shot ramp capacitor typed too small (fault oneshot_ramp_small) shortens the event width of both and fails the last of these.

Records
-------

``model/records.py`` writes the synthetic records into ``tests/cases/`` from fixed seeds. Each is text with one breakpoint a line, ``time_s charge_c``, with cumulative charge in coulombs, piecewise linear between breakpoints and starting at time zero. The first line names the generator. Shapes are sampled every 1 ms and reduced to the breakpoints that keep every sample within 1 fC.

The charge follows the force on the film, and a PVDF film patch develops about 20 to 30 pC per newton. A beat height of 2 pC stands for about 0.1 N of pulse force over the artery and a 10 pC step for a press of about 0.4 N. Each beat is the sum of three Gaussian waves after its onset: the systolic peak at 0.14 s (width 45 ms), a reflected wave of 0.45 of its height at 0.28 s (70 ms) and a dicrotic wave of 0.2 at 0.50 s (60 ms). These times are for a 1 s beat and scale with the square root of the beat period. Beat heights carry a 4% random spread and a 5% breathing modulation at 0.25 Hz, and intervals a 2% spread.

.. list-table::
   :header-rows: 1

   * - Record
     - Content
     - Length
     - Breakpoints
   * - record_pulse_60bpm
     - Wrist pulse at 60 beats per minute, beat height 2.0 pC (seed 60)
     - 30 s
     - 3733
   * - record_pulse_120bpm
     - Wrist pulse at 120 beats per minute, beat height 1.5 pC (seed 120)
     - 30 s
     - 6575
   * - record_steps
     - For each size of 0.1, 0.2, 0.5, 1, 2, 5 and 10 pC a press and its release, then a lift and its return, with edges of 2 to 20 ms and holds of 0.6 to 1.0 s drawn from seed 7
     - 22 s
     - 58
   * - record_drift
     - Wrist pulse at 72 beats per minute, 1.5 pC, over a drift of three sines (2.0, 0.8 and 0.3 pC, periods 47, 19 and 8.3 s, phases from seed 72)
     - 30 s
     - 3977
   * - record_linearity
     - Ramps of 10 to 300 fC in 10 fC steps, then 0.4, 0.6, 1, 1.5, 2, 3, 5, 7 and 10 pC, each up and back down over 20 ms with a 5 s hold after each ramp
     - 392 s
     - 158
   * - record_short
     - Wrist pulse at 75 beats per minute, 1.5 pC, a 0.5 pC press from 1.2 s to 2.4 s with 10 ms edges, and a 0.3 pC sine of 7 s period (seed 75)
     - 3 s
     - 397

The 5 s holds of the linearity record are about five leak time constants, so each ramp starts with under 1 fC held from the one before.

Record runner
-------------

``model/tobex_record_tb.sv`` calibrates like the chip testbench, stops the clock four cycles after cal_done, and plays the record (``+record=PATH``) from 5 ms of simulated time, which is time zero of the record. The logic holds every register after cal_done, which the logic testbench checks, so the stopped clock changes nothing and saves most of the run time. The player writes charge_c at the moments at which the charge reaches a threshold or zero (0.1 aC past the level, with the leak), just before each release, every 0.5 us while a trip is pending and at least every 20 us in between. It writes the events to ``+events=PATH``:

.. code-block:: text

   codes 13 13
   event 0.214803660 flood
   ...
   end 3.050000000

Times are in seconds of record time. The run goes on for 50 ms after the last breakpoint, and the end line marks a run that finished.

Expected events
---------------

``model/expect.py RECORD PARAMS EVENTS`` counts the events that the record and the parameters predict and matches them with the model's. It reproduces the logic's search on the threshold curves to find the codes, and a loaded code that differs from the events file's is an error. It then solves the amplifier's equation exactly on each linear piece of the record: q holds the charge since the last release with the leak of its sign, a comparison that holds for its latency fires an event at its threshold, and the event empties the amplifier and keeps it in reset for the refractory time, so that charge arriving meanwhile is lost. An event of the model matches an expected event of the same side within 50 us.

It prints ``record_events`` (expected events), ``record_missing_events`` (expected events without a match) and ``record_extra_events`` (model events without a match). A missing or garbled record, parameter file or events file, an events file without its end line, or codes that differ make it exit with status 1 and print no figures. With ``--ramps CSV`` it also writes one row for every run of the record in one direction, counting the events from the run's start to the next run's start, with these columns:

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - start_s
     - Start of the ramp, record time
   * - charge_fc
     - Charge of the ramp, positive for flood
   * - threshold_fc
     - Threshold of the ramp's side at the loaded code
   * - expected_events
     - Expected events of the ramp's side
   * - model_events
     - Model events of the ramp's side
   * - model_other_events
     - Model events of the other side

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - Run
   * - ``model/run.sh chip PARAMS DIR``
     - Chip testbench on a parameter file, build in DIR
   * - ``model/run.sh record RECORD PARAMS DIR [CSV]``
     - Record runner and expected events, figures on stdout and in DIR
   * - ``model/run.sh record tests/cases/record_short.txt PARAMS DIR``
     - Short record for the sign-off corners, about 4 s
   * - ``make records [MODEL_PARAMS=PATH] [RECORDS_DIR=DIR]``
     - Long records on the tt set or on PATH, into ``build/records/`` or DIR
   * - ``python3 model/records.py [NAME ...]``
     - Regenerates the records
   * - ``make -s logic``
     - Logic testbench around the model

``model/run.sh`` exits with a non-zero status when a compile, a run or the counter fails or a figure is missing. Missing and extra events are figures and do not change the status. ``make records`` writes each record's events, log and figures to ``build/records/``, and the linearity sweep's table to ``build/records/linearity.csv``.

Results
-------

``make records`` was run once on each of the three parameter sets of the model bench run above (``make records MODEL_PARAMS=tests/cases/model_params_CORNER.txt RECORDS_DIR=build/records_CORNER``, about 1 min 40 s each on one core). No record gave a missing or an extra event.

.. list-table::
   :header-rows: 1

   * - Record
     - Expected events, tt
     - slow
     - fast
     - Missing and extra, every set
   * - record_pulse_60bpm
     - 2398
     - 2045
     - 2770
     - 0 and 0
   * - record_pulse_120bpm
     - 3495
     - 2954
     - 4050
     - 0 and 0
   * - record_steps
     - 1212
     - 1037
     - 1386
     - 0 and 0
   * - record_drift
     - 2143
     - 1810
     - 2487
     - 0 and 0
   * - record_linearity
     - 1244
     - 1061
     - 1435
     - 0 and 0

The loaded thresholds are 50.1 fC at tt, 59.4 fC at slow and 43.4 fC at fast (flood, code 14 at slow and 13 elsewhere), so the counts scale inversely with them. In the linearity sweep on the tt set, ramps up to 50 fC give no event, 60 to 100 fC one, and 300 fC five, on both sides. Above that the latency and the refractory time take a growing share of each event's charge: 1 pC gives 19 events, 3 pC 57 and 10 pC 171 against 199 at 50.1 fC an event, because at 0.5 fC per us each event loses about 8 fC. Model and expected counts agree in every row at every set, and no event of the other side occurs.

``model/run.sh record tests/cases/record_short.txt tests/cases/model_params_typical.txt build/model`` gives 215 expected events, none missing and none extra.

Logic testbench
---------------

``tb/logic/tobex_cal_tb.sv`` drives ``rtl/tobex_cal.sv`` with the model as its front end and prints ``failures`` and ``unknown_outputs``. Each case sets straight threshold curves through 50 fC at the code where the case puts its point, 50/31 fC a code, with 50 fC injected. The codes found must be the case's codes, and the model's own curves must give the same codes (largest code whose threshold is at most the injected charge, plus one, held at 31, and 0 when even code 0 does not trip). Every case also checks the cycle and trial counts, cal_done within 2 ms, blank against cal_done at every edge, no event before cal_done, quiet registers after cal_done while +75 fC and -150 fC steps fire the events that the loaded thresholds give, and unknown outputs from the first reset on.

.. list-table::
   :header-rows: 1

   * - Case
     - Flood, ebb point
     - Stimulus
     - Codes
   * - boundary 15 16
     - 15.5, 15.5
     - None
     - 16, 16
   * - sides apart
     - 7.3, 21.7
     - None
     - 8, 22
   * - flood at 24.96, ebb at 24.96
     - 24.96, 12.4 and the reverse
     - None
     - 25, 13 and the reverse
   * - flood below code 0, ebb below code 0
     - -2.0, 0.4 and the reverse
     - None
     - 0, 1 and the reverse
   * - flood above code 31, ebb above code 31
     - 40.0, 30.5 and the reverse
     - None
     - 31, 31
   * - slow comparator
     - 9.4, 21.6
     - 12 us latency on both sides
     - 10, 22
   * - charge in trials (three cases)
     - 15.5 or 9.4, 21.6
     - 30 fC in ebb msb, flood bit 3 and ebb bit 3 trials, one side searched again
     - 16, 16 or 10, 22
   * - steps inside trials
     - 9.4, 21.6
     - +75 fC in trial 2 and -75 fC in trial 3, both comparators trip while blanked, both sides searched again
     - 10, 22
   * - checks forced (four cases)
     - 9.4, 21.6
     - Comparator outputs forced in check trials, once, on both sides, and in the repeat
     - 10, 22
   * - stuck comparators (two cases)
     - 9.4, 21.6
     - One output forced high and the other low from reset release to the final reset
     - 31, 0 and 0, 31
   * - reset midway
     - 9.4, 21.6
     - Reset 17 cycles into a search
     - 10, 22

``make -s logic`` prints ``failures = 0`` and ``unknown_outputs = 0``. The planted fault ``tests/faults/cal_trial_code.patch`` makes the search test the candidate code in place of the code below it, so it loads the largest tripping code without the plus one. Applied to a copy of the project, it gives ``failures = 64`` and ``unknown_outputs = 0``.

Tests
-----

``tests/test_model.py`` compiles both testbenches and checks the chip figures against known answers on ``tests/cases/model_params_plain.txt``, the event width when the latency outlasts the refractory time, the event times of ``tests/cases/record_ramps.txt``, and that broken parameter files and a garbled record stop the run. ``tests/test_expect.py`` checks the counter's codes, event times, leak of each sign, reset losses, matching and failures on broken inputs. ``tests/test_records.py`` regenerates every record and compares it with the committed file.
