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

The amplifier holds the charge q that has arrived since its last release. Out of reset it follows the sensor current i and leaks towards zero with the time constant of its own sign, and its output u follows G q through a first-order lag with the time constant tau_a:

.. math::

   \frac{dq}{dt} = i(t) - \frac{q}{\tau}, \qquad
   \tau = \begin{cases} \tau_{flood} & q > 0 \\ \tau_{ebb} & q < 0 \end{cases}, \qquad
   \frac{du}{dt} = \frac{G q - u}{\tau_a}

G is in mV per fC, and u is the output's move from its rest level, positive in the flood direction. The amplifier is in reset while amp_reset is high and during the refractory time after an event. Entering reset empties q and u. In reset u stays at zero and q relaxes with the reset time constant tau_r, which is the input's own settling in the reset loop:

.. math::

   \frac{dq}{dt} = i(t) - \frac{q}{\tau_r}

Charge arriving in reset is therefore lost, except that a steady current leaves i tau_r on the amplifier at the release. A falling plate subtracts the ebb injector charge from q and a rising plate adds the flood injector charge, both only out of reset, and u then follows through the lag.

The threshold charge at trim code c lies between the thresholds measured at codes 0, 16 and 31 in proportion to the DAC's own voltage D(c) at that code:

.. math::

   Q(c) = Q_a + (Q_b - Q_a)\,\frac{D(c) - D(a)}{D(b) - D(a)}, \qquad
   (a, b) = \begin{cases} (0, 16) & c \le 16 \\ (16, 31) & c > 16 \end{cases}

Each comparator sees its overdrive, x = u - G Q_flood(trim_flood) on the flood side and x = -u - G Q_ebb(trim_ebb) on the ebb side. From the moment that x last became positive the comparator integrates it, and its output rises a latency t_d after the integral reaches the side's constant K:

.. math::

   \int_{t_0}^{t_K} x\,dt = K, \qquad t_{trip} = t_K + t_d

A trip is only made while x stays positive. If x falls to zero or below before the trip, the integral starts again from zero at the next positive crossing. The output falls as soon as x does, which after an event is the moment the amplifier is reset. On the transistors the reset amplifier brings both comparators back to idle within about 2 us, and the measured event width that sets the refractory time already holds that interval.

After a step of output swing S that ends V beyond the threshold, the lagged output crosses the threshold about tau_a ln(S / V) after the step, which grows with ln(1/V), and the integral then adds about K / V + tau_a before the latency. Near the boundary the lag's share sets the decision time, which an integrator alone cannot follow.

With blank low and no event running, the first trip raises its event pin and puts the amplifier in reset. The pin falls and the amplifier is released once the refractory time has passed and both comparator outputs are low again. Charge that arrived between the threshold crossing and the event is lost with the reset. While blank is high both pins stay low and no refractory time starts, because the logic drives amp_reset itself during calibration. The event lasts the refractory time whatever the decision time, so a slip in the one-shot shows in the model's event width.

Parameters
----------

Every parameter is measured on the transistors by the model bench at the corner where the model then runs (the drawn core extracted, the other blocks schematic). The values below are those that the model bench wrote at each corner in the CI run of commit 2ab3b25 (``bash .ci/run`` in a fresh clone, ``signoff run signoff/tobex.toml``), with the calibration logic sampling each trial one clock period after the plate step. ``tests/cases/model_params_typical.txt``, ``model_params_slow.txt`` and ``model_params_fast.txt`` keep them for ``make records``.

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
     - 1.868
     - 1.628
     - 2.156
     - Untrimmed deck, output swing between 10 and 40 fC delivered, mean over its six ramps
   * - flood_fc_code0, flood_fc_code16, flood_fc_code31
     - fC
     - 25.2, 54.0, 80.7
     - 28.9, 61.9, 92.7
     - 21.7, 46.6, 69.7
     - Untrimmed deck, charge delivered at the flood comparator's trip on the ramps at codes 0, 16 and 31, less the fitted comparator's excess on that ramp
   * - ebb_fc_code0, ebb_fc_code16, ebb_fc_code31
     - fC
     - 25.2, 54.2, 81.5
     - 28.3, 60.7, 91.0
     - 21.9, 47.7, 71.8
     - The same for the ebb comparator
   * - flood_dac_mv_code0 to flood_dac_mv_code31 (codes 0, 16, 31 shown)
     - mV
     - 47.61, 101.42, 151.32
     - 47.77, 101.50, 151.54
     - 47.40, 101.03, 150.84
     - DAC deck, vref less the flood reference at every code
   * - ebb_dac_mv_code0 to ebb_dac_mv_code31 (codes 0, 16, 31 shown)
     - mV
     - 47.60, 101.91, 152.78
     - 46.25, 99.00, 148.39
     - 48.70, 104.28, 156.34
     - DAC deck, the ebb reference less vref at every code
   * - injector_flood_fc, injector_ebb_fc
     - fC
     - 48.8, 48.9
     - 54.5, 54.5
     - 43.5, 43.5
     - Untrimmed deck, charge along a ramp that moves the output as far as the injector's step on each side, less the lag's share
   * - amp_lag_us
     - us
     - 2.64
     - 2.58
     - 2.91
     - Comparator deck's chain, settling from 2.4 to 0.4 mV of error, mean of both sides
   * - reset_us
     - us
     - 2.19
     - 2.23
     - 2.27
     - Comparator deck's chain, charge kept through a release from 5 nA in reset, per fC/us, mean of both sides
   * - flood_integral_mv_us, ebb_integral_mv_us
     - mV us
     - 5.66, 6.98
     - 5.24, 6.67
     - 5.27, 5.02
     - Fit on the chain's decision times at 20 and 0.8 mV
   * - flood_latency_us, ebb_latency_us
     - us
     - 2.24, 2.01
     - 2.55, 2.27
     - 1.75, 1.80
     - The same fit
   * - refractory_us
     - us
     - 10.46
     - 11.78
     - 9.35
     - Events deck, event width after the 75 fC steps, mean of both sides
   * - leak_flood_s, leak_ebb_s
     - s
     - 1.18, 1.01
     - 1.37, 1.17
     - 1.32, 1.02
     - Leak deck, decay time constant after +45 fC and -45 fC

The model's own defaults, used where no parameter file is given, are round design values (2.0 mV per fC, 31, 55.6 and 80 fC at codes 0, 16 and 31 with a straight DAC of 3.3 mV a code, 50.1 fC injected, 6 us latency, 10 us refractory time, 1.18 s and 1.01 s of leak). The lag, the reset time constant and both integral constants default to zero, so that without a parameter file charge arriving in reset is lost and a comparator trips exactly its latency after its comparison. The logic testbench sets its own curves and latencies on these defaults.

A parameter file holds one ``name value`` pair a line. ``#`` starts a comment and blank lines are allowed. The model reads the file named by the plusarg ``+params=PATH`` at time zero and stops with ``$fatal`` when the file is missing, a name is unknown or given twice, a name is missing, a line is not a name and a number, the gain, a leak time constant or the refractory time is not positive, a latency, time constant or integral constant is negative, or a DAC voltage does not rise with the code. Without the plusarg the model keeps its defaults, which a testbench may set directly.

Simulation scheme
-----------------

Every input change and every wake-up runs one task, which brings q and u forward, adds any increment, compares, and updates the events. Out of reset, between two such moments, with the current i that the model carries (zero unless a testbench gives a slope) and the leak's tau of q's sign, q and u have closed forms:

.. math::

   q(s) = i\tau + (q_0 - i\tau)\, e^{-s/\tau}, \qquad
   u(s) = G i\tau + A\, e^{-s/\tau} + (u_0 - G i\tau - A)\, e^{-s/\tau_a}, \qquad
   A = \frac{G (q_0 - i\tau)\, \tau}{\tau - \tau_a}

so each overdrive is a constant plus two exponentials, and its integral has a closed form too. An overdrive has at most one extremum, so the task splits the time ahead at that extremum and at 70 lag time constants, bisects the first interval in which the overdrive changes sign to 10 fs, and takes the leak's own crossing in closed form beyond. It bisects the time at which a running integral reaches its constant in the same way. It then schedules the next wake-up at the earliest of those moments, the moment at which q crosses zero (where the leak's time constant changes), the pending trips and the end of the refractory time. Deadlines are rounded up to the 1 ps grid of the timescale. The lag and the integrals are evaluated only at these moments, and an overdrive that its bounds keep below zero costs one comparison, so a quiet hold costs nothing.

A testbench that plays a piecewise linear charge can set ``charge_rate`` (fC/ns) to the slope of the piece ahead each time it writes charge_c, as the record runner does. The model then carries that current exactly, and a write adds only the charge that the slope did not bring. Otherwise an increment of charge_c counts as having arrived evenly since the previous write, over at most 20 us. For the leak (and the reset time constant) it keeps tau / Delta (1 - e^(-Delta / tau)) of itself, and u takes the share 1 - tau_a / Delta (1 - e^(-Delta / tau_a)) of its move at once, which is where a lag that had followed a smooth ramp over Delta would stand. A lone step keeps all but about 1e-5 of itself.

Chip testbench
--------------

``model/tobex_chip_tb.sv`` connects tobex_cal and the model with a 32.768 kHz clock and releases reset at 200 us. After cal_done and 300 us of quiet it applies a flood ramp of 100 fC over 1 ms (100 pA) and takes the charge delivered since the amplifier's last release when the flood event fires. The ramp stops at the event, so the ebb ramp that follows starts from a fresh release with nothing held. Then +75 fC and -75 fC steps with 1 us edges give the latency from the step's midpoint to the event's rising edge and the event width, and 375 fC ramps over 75 us (5 fC/us, three events each) each way give the latency on fast charge. Every figure is printed as ``name = value``, and a missing event or calibration stops the run with ``$fatal``. On the typical set (``model/run.sh chip tests/cases/model_params_typical.txt build/model``):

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
     - 49.897, 50.138
   * - model_flood_latency_us, model_ebb_latency_us
     - 75 fC step midpoint to the event
     - 5.812, 5.703
   * - model_flood_refractory_us, model_ebb_refractory_us
     - Event width
     - 10.464, 10.464
   * - model_flood_ramp_latency_us, model_ebb_ramp_latency_us
     - Latency on 5 fC/us ramps, as defined below
     - 4.262, 5.168
   * - model_wrong_events
     - Events other than one of the right side for each of the slow ramps and the steps, and events of the other side on the fast ramps
     - 0

The calibrated thresholds lie about 1.3 fC above the threshold at the loaded code (49.90 against 48.62 fC on the flood side, 50.14 against 48.80 fC on the ebb side), which is the ramp's charge during the lag, the integral and the latency. The codes and thresholds above are those with the logic sampling each trial one clock period after the plate step.

The ramp latency is the mean over the events on the fast ramp of the time from the amplifier's release (the ramp's start for the first event) to the event, less the time that the ramp takes to bring the threshold measured on the 100 fC ramp. It holds the lag, the integral, the latency and the charge kept through each reset, which together set the dead time of each event on fast charge.

Model bench
-----------

The sign-off's model bench (``tb/model_bench.py``, a command bench run once a corner) makes the parameters and compares the model with the transistors in one run. It simulates five decks in ngspice through the corner's header and netlist, so the drawn core is its extracted layout and the other blocks their schematics. Each runs on one thread, the events deck beside the other four, two at a time:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives
   * - ``tb/untrimmed.sp``
     - Threshold charge at codes 0, 16 and 31 on 100 fC ramps, the gain, and the injector's charge on each side
   * - ``tb/dac.sp``
     - Both DACs' threshold voltage at every code
   * - ``tb/comparator.sp``
     - The chain (described below): decision times at four overdrives on each side, the amplifier's settling time constant, the charge kept through a reset, and the comparators' static trip points
   * - ``tb/leak.sp``
     - Decay time constant after +45 fC and -45 fC
   * - ``tb/model_events.sp``
     - The whole circuit from power-up with the logic cosimulated, so its own search loads the codes. Then 100 pA ramps (75 fC flood, 100 fC ebb) give the transistors' calibrated thresholds as the charge since the amplifier's last release when the event fires, a 3 pC step clears what the ramps leave, +75 fC and -75 fC steps give the latency and the event width, and 5 fC/us ramps give the latency on fast charge as the chip testbench reads it

The chain in the comparator deck is the charge amplifier with its bias block and leak drive, the sensor (10 pF and 1 TOhm to vref), both comparators on the amplifier's output with their references from bench sources through 1.5 MOhm (the DAC's output resistance), and each trip loaded by the event latch's and the one-shot's input gates and the logic buffer, whose output sees the logic's 5 fF. It powers up from zero, then runs ten 130 us windows. Each holds the amplifier in reset for 15 us and releases it, as a calibration trial does. In windows 0 to 7 a 75 fC step with 1 us edges follows 15 us later, flood in the even windows and ebb in the odd ones. A first transient finds the settled output of every window 95 us after its step, with both references out of reach. The second places each reference at the settled output plus or minus the window's overdrive (20, 2.4, 0.8 and 0.4 mV) and reads the time from the step's midpoint to the trip at the logic buffer's output. Windows 8 and 9 drive 5 nA into and out of the amplifier while it is in reset, and the output 15 us after the release, against a window without that current, gives the charge kept. The amplifier's settling time constant is read from the first transient as the time between the output coming within 2.4 mV and within 0.4 mV of its settled value, divided by ln 6. Last, a dc sweep of each reference against the amplifier at rest gives each comparator's static trip point.

The bench turns these runs into the parameters. The lag is the chain's settling time constant (mean of both sides) and the reset time constant the kept charge divided by the 5 fC/us that brought it. Each side's integral constant and latency are those for which the model, given the chain's step and swing, decides at the chain's times at 20 mV and 0.8 mV of overdrive. The overdrive is counted from the comparator's own static trip point, so the chain's offset is taken off the overdrive given. The 2.4 mV and 0.4 mV points check the fit (figures fit_flood_error_2p4mv_us and so on, model less chain). The untrimmed deck reads its thresholds and the injector's charge on 100 pA ramps, so the fitted comparator's own excess on such a ramp is taken off each threshold, and the lag's share off the injector's charge. The DAC voltages come from the DAC deck as they are.

It writes ``model_params.txt`` in its run folder, runs the chip testbench and the short record on it, and prints the model's figures beside the transistors'. flood_error_pct and ebb_error_pct are the model's calibrated threshold against the transistors', in percent of the latter. ramp_latency_error_us is the larger difference of the two sides' latencies on the 5 fC/us ramps. It exits non-zero when a deck, the model or a measurement fails.

The code comparison (code_disagreements) takes the transistors' calibration trials, each with its side, code, overdrive at the sample (reference less output on the flood side, output less reference on the ebb side) and outcome. On each side the boundary trial is the last trial at the transistors' loaded code when the model loaded a higher code, the last at the code below it when the model loaded a lower one, and the closer of the two when they agree. The bench prints its number, code and overdrive (flood_boundary_trial, flood_boundary_code, flood_boundary_overdrive_mv and the same for ebb). A side whose codes differ counts as a disagreement unless that trial had under 0.8 mV of overdrive, because such a trial turns on fractions of a millivolt of offset and settling.

Calibration cancels gain, offset and DAC scale on both sides, so the error rows cannot see a slip that moves the model and the transistors together. The bench therefore also prints figures of the model that hold on their own: its calibrated thresholds (model_flood_fc, model_ebb_fc, 42.5 to 57.5 fC), its latency (model_latency_us, the larger side, at most 10 us) and its event width (model_refractory_us, the shorter side, against the one-shot's design range of 5 to 20 us). A one-shot ramp capacitor typed too small (fault oneshot_ramp_small) shortens the event width of both and fails the last of these.

The chain's figures and the fit's check at each corner (model bench in the CI run of commit 2ab3b25 (``bash .ci/run`` in a fresh clone, ``signoff run signoff/tobex.toml``), extracted core, the comparator deck in the model bench):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - chain_flood_delay_20mv_us, flood decision at 20 mV (us)
     - 8.66
     - 8.46
     - 9.02
   * - chain_flood_delay_2p4mv_us, flood decision at 2.4 mV (us)
     - 16.91
     - 17.27
     - 16.53
   * - chain_flood_delay_0p8mv_us, flood decision at 0.8 mV (us)
     - 22.23
     - 22.92
     - 20.51
   * - chain_flood_delay_0p4mv_us, flood decision at 0.4 mV (us)
     - 26.07
     - 27.20
     - 22.55
   * - chain_ebb_delay_20mv_us, ebb decision at 20 mV (us)
     - 8.59
     - 8.36
     - 9.04
   * - chain_ebb_delay_2p4mv_us, ebb decision at 2.4 mV (us)
     - 17.54
     - 17.75
     - 16.86
   * - chain_ebb_delay_0p8mv_us, ebb decision at 0.8 mV (us)
     - 23.18
     - 24.17
     - 20.39
   * - chain_ebb_delay_0p4mv_us, ebb decision at 0.4 mV (us)
     - 26.42
     - 28.23
     - 21.95
   * - fit_flood_error_2p4mv_us, the model less the chain at 2.4 mV (us)
     - -0.15
     - -0.64
     - +0.21
   * - fit_flood_error_0p4mv_us, the model less the chain at 0.4 mV (us)
     - -0.11
     - +1.01
     - -0.23
   * - fit_ebb_error_2p4mv_us, the model less the chain at 2.4 mV (us)
     - -0.42
     - -0.72
     - -0.17
   * - fit_ebb_error_0p4mv_us, the model less the chain at 0.4 mV (us)
     - +1.06
     - +2.23
     - +0.22
   * - chain_amp_tau_us, settling time constant (us)
     - 2.64
     - 2.58
     - 2.91
   * - chain_reset_us, reset time constant (us)
     - 2.19
     - 2.23
     - 2.27
   * - chain_flood_offset_mv, chain_ebb_offset_mv, static trip point less reference (mV)
     - -0.37, -0.37
     - -0.17, -0.17
     - -0.93, -0.93
   * - chain_flood_swing_mv, chain_ebb_swing_mv, output swing of the 75 fC step (mV)
     - 140.2, 140.3
     - 122.2, 122.3
     - 161.8, 161.9

The figures of the same runs against the transistors:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - flood_error_pct, ebb_error_pct
     - 0.12, 0.05
     - 0.09, 0.22
     - 0.24, 0.45
   * - model_flood_fc, model_ebb_fc (fC)
     - 49.90, 50.14
     - 57.08, 56.03
     - 44.70, 45.60
   * - transistor_flood_fc, transistor_ebb_fc (fC)
     - 49.96, 50.17
     - 57.13, 56.15
     - 44.80, 45.40
   * - model_flood_code, model_ebb_code
     - 13, 13
     - 13, 13
     - 14, 14
   * - transistor_flood_code, transistor_ebb_code
     - 13, 13
     - 13, 13
     - 14, 14
   * - model_flood_latency_us, model_ebb_latency_us
     - 5.81, 5.70
     - 7.04, 6.72
     - 4.97, 5.10
   * - transistor_flood_latency_us, transistor_ebb_latency_us
     - 5.35, 5.60
     - 6.58, 6.60
     - 4.62, 5.12
   * - model_flood_ramp_latency_us, model_ebb_ramp_latency_us
     - 4.26, 5.17
     - 4.51, 4.38
     - 3.89, 3.92
   * - transistor_flood_ramp_latency_us, transistor_ebb_ramp_latency_us
     - 4.09, 5.26
     - 4.22, 4.13
     - 3.99, 3.92
   * - ramp_latency_error_us
     - 0.17
     - 0.29
     - 0.10
   * - model_refractory_us
     - 10.46
     - 11.78
     - 9.35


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

``model/tobex_record_tb.sv`` calibrates like the chip testbench, stops the clock four cycles after cal_done, and plays the record (``+record=PATH``) from 5 ms of simulated time, which is time zero of the record. The logic holds every register after cal_done, which the logic testbench checks, so the stopped clock changes nothing and saves most of the run time. The player writes charge_c at each breakpoint and sets the model's charge_rate to the slope of the piece ahead, so that the model carries the piecewise linear charge exactly and schedules its own crossings, decisions and releases. It writes the events to ``+events=PATH``:

.. code-block:: text

   codes 13 13
   event 0.214803660 flood
   ...
   end 3.050000000

Times are in seconds of record time. The run goes on for 50 ms after the last breakpoint, and the end line marks a run that finished.

Expected events
---------------

``model/expect.py RECORD PARAMS EVENTS`` counts the events that the record and the parameters predict and matches them with the model's. It reproduces the logic's search to find the codes: each trial starts from a fresh release with the injector's charge arriving at once, and trips when the comparator's trip has risen by the sample, one clock period (30.5 us) after the plate step, and is still up. A loaded code that differs from the events file's is an error. It then solves the model's equations exactly on each linear piece of the record, with the same closed forms: q and u with the leak of q's sign and the lag, each side's overdrive and its integral, the latency after the integral reaches its constant, and the reset that follows each event for the refractory time, in which q relaxes with the reset time constant. The same solver gives the model bench its decision times on the chain's steps and its excess on the untrimmed deck's ramps. An event of the model matches an expected event of the same side within 50 us.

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

``make records`` was run once on each of the three parameter sets of the CI run above (``make records MODEL_PARAMS=tests/cases/model_params_CORNER.txt RECORDS_DIR=build/records_CORNER``, with the calibration logic sampling each trial one clock period after the plate step). Each set takes about 10 s on one core. No record gave a missing or an extra event.

.. list-table::
   :header-rows: 1

   * - Record
     - Expected events, tt
     - slow
     - fast
     - Missing and extra, every set
   * - record_pulse_60bpm
     - 2470
     - 2167
     - 2748
     - 0 and 0
   * - record_pulse_120bpm
     - 3611
     - 3157
     - 4021
     - 0 and 0
   * - record_steps
     - 1258
     - 1108
     - 1391
     - 0 and 0
   * - record_drift
     - 2230
     - 1944
     - 2470
     - 0 and 0
   * - record_linearity
     - 1283
     - 1128
     - 1426
     - 0 and 0

The thresholds at the loaded codes are 48.6 and 48.8 fC at tt, 55.8 and 54.6 fC at slow and 43.5 and 44.4 fC at fast (flood and ebb, codes 13 and 13 at tt and slow, 14 and 14 at fast), so the counts scale inversely with them. In the linearity sweep on the tt set, ramps up to 40 fC give no event, 50 to 90 fC one, and 300 fC six, on both sides. Above that the lag, the integral, the latency and the refractory time take a growing share of each event's charge: 1 pC gives 20 events, 3 pC 58 and 10 pC 175 (flood) against 205 at 48.6 fC an event, because at 0.5 fC per us each event loses about 8.5 fC. Model and expected counts agree in every row at every set, and no event of the other side occurs.

``model/run.sh record tests/cases/record_short.txt tests/cases/model_params_typical.txt build/model`` gives 220 expected events, none missing and none extra.

Logic testbench
---------------

``tb/logic/tobex_cal_tb.sv`` drives ``rtl/tobex_cal.sv`` with the model as its front end and prints ``failures`` and ``unknown_outputs``. It runs the model on its defaults, so the comparators trip their latency after their comparison. Each case sets straight threshold curves through 50 fC at the code where the case puts its point, 50/31 fC a code, with 50 fC injected. The codes found must be the case's codes, and the model's own curves must give the same codes (largest code whose threshold is at most the injected charge, plus one, held at 31, and 0 when even code 0 does not trip). Every case also checks the cycle and trial counts, the schedule (release on a falling edge after at least half a cycle in reset, step on the next rising edge, sample one period after the step, each code applied on a falling edge at least 2.5 periods before its step while both sides are searched and 1.5 periods while one side is, and no code moving during a trial), cal_done within 2 ms, blank against cal_done at every edge, no event before cal_done, quiet registers after cal_done while +75 fC and -150 fC steps fire the events that the loaded thresholds give, and unknown outputs from the first reset on.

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
   * - flood repeated alone
     - 24.96, 7.3
     - The flood side's loaded code forced to trip on its check, so that the flood side alone is searched again
     - 25, 8
   * - trips that change 28 us after the step (two cases)
     - 9.4, 21.6
     - A flood trip that rises and an ebb trip that falls 28 us after their steps, which pins the sample between 28 and 30.5 us
     - 10, 22
   * - stuck comparators (two cases)
     - 9.4, 21.6
     - One output forced high and the other low from reset release to the final reset
     - 31, 0 and 0, 31
   * - reset midway
     - 9.4, 21.6
     - Reset 17 cycles into a search
     - 10, 22

``make -s logic`` prints ``failures = 0`` and ``unknown_outputs = 0``. The planted fault ``tests/faults/cal_trial_code.patch`` makes the search test the candidate code in place of the code below it, so it loads the largest tripping code without the plus one. Applied to a copy of the project, it gives ``failures = 76`` and ``unknown_outputs = 0`` (make logic on a scratch copy).

Tests
-----

``tests/test_model.py`` compiles both testbenches and checks the chip figures against known answers: on ``tests/cases/model_params_plain.txt`` (no lag, no integral), on ``model_params_integral.txt`` (3 and 4 mV us, no lag), on ``model_params_lag.txt`` (1 us lag, no integral) and on ``model_params_dac.txt``, whose DAC steps move both loaded codes down by one. It also checks the event width when the latency outlasts the refractory time, the event times of ``tests/cases/record_ramps.txt``, the model against the counter on ``model_params_decision.txt`` (lag and integral together), and that broken parameter files and a garbled record stop the run. ``tests/test_expect.py`` checks the counter's codes, per-code thresholds, decision times of the lag and of the integral in closed form, trials decided after the sample, ramp excess and lag, event times, leak of each sign, reset losses, matching and failures on broken inputs. ``tests/test_model_bench.py`` checks the bench's readers of the chain, the DAC and the events deck, the fit, the ramp latency and the code comparison. ``tests/test_records.py`` regenerates every record and compares it with the committed file.
