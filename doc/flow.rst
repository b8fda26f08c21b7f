Logic flow
==========

The calibration logic (tobex_cal) is synthesised, placed and routed by the PDK's stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform sky130hd). One short script, ``flow/run.sh``, runs that flow with the design's own ``flow/config.mk`` and ``flow/tobex_cal.sdc``. Every output goes to ``build/flow``, and nothing is written in the flow's own tree. The flow runs with an empty HOME.

.. image:: flow_tobex_cal.png
   :width: 400

The routed block (``make flow``, drawn by ``make flow-png``) holds 505 instances, of which 133 are tap cells and 45 are flip-flops. Its cells take 3,441 um2 of a die 104.7 um square.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``make flow``
     - Runs the flow from an empty ``build/flow`` whenever the RTL or a flow file is newer than the last complete run.
   * - ``make -s flow-figures``
     - Runs ``make flow`` when needed, then prints the five figures from the flow's reports.
   * - ``make flow-libraries``
     - Times the routed block with five Liberty files of the PDK and prints their worst paths and power totals.
   * - ``make flow-png``
     - Draws the routed GDS into ``doc/flow_tobex_cal.png``.
   * - ``flow/run.sh TARGET``
     - Runs any target of the stock flow (``drc``, ``lvs``) in ``build/flow``.

A clean ``make -s flow-figures`` took 94 to 106 s of wall time on two cores over three runs (112 to 126 s of CPU time). OpenROAD runs with two threads (``FLOW_CORES``, default 2) and the stages run one at a time. The flow's log is ``build/flow/run.log``, and its last 30 lines are printed when a stage fails.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - ``SYNTH_HDL_FRONTEND``
     - slang (read_slang, built into Yosys)
   * - Synthesis library
     - sky130_fd_sc_hd__tt_025C_1v80 (the platform's ``LIB_FILES``)
   * - ``CORNERS``
     - slow fast
   * - ``CORE_UTILIZATION``
     - 30%
   * - ``CORE_ASPECT_RATIO``, ``CORE_MARGIN``
     - 1, 2 um
   * - ``PLACE_DENSITY``
     - 0.55
   * - ``CTS_BUF_LIST``
     - sky130_fd_sc_hd__clkbuf_1, sky130_fd_sc_hd__clkbuf_2
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/corners.tcl``, which writes the worst paths of each corner to ``6_corners.rpt``

The clock tree is limited to small buffers. With the flow's default choice (``make flow`` without ``CTS_BUF_LIST``, five sky130_fd_sc_hd__clkbuf_16) the clock group of the power report was 47.0 nW at slow and 69.6 nW at fast, against 24.9 nW and 36.9 nW with the small buffers, with the same slack within 0.01 ns. Both figures are from the logic before its trial timing changed (Calibration trial timing, in the design notes), and the present logic gives 20.7 nW and 30.9 nW with the small buffers.

Corners
-------

The specification's supply is 1.62 to 1.98 V and its temperature 0 to 70 C. The PDK's Liberty files (``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``) are characterised at fixed points outside that range, so each corner takes the nearest file beyond its end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty file
     - Reason
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - 1.60 V is the nearest supply below 1.62 V. Of the two files at 1.60 V the cold one is the slower, because at low supply the threshold voltage's rise with cold outweighs the mobility gain.
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 1.95 V is the highest supply of the files and the nearest to 1.98 V. Of the two files at 1.95 V the cold one gives the least hold slack.

The choice between the two temperatures was made on the routed block itself (``make flow-libraries``, same SDC and parasitics):

.. list-table::
   :header-rows: 1

   * - Liberty file
     - Worst setup slack
     - Worst hold slack
     - Leakage
   * - ss_n40C_1v60
     - 5255.97 ns
     - 0.13 ns
     - 0.250 nW
   * - ss_100C_1v60
     - 5256.23 ns
     - 0.25 ns
     - 1850 nW
   * - ff_n40C_1v95
     - 5257.92 ns
     - 0.11 ns
     - 2.47 nW
   * - ff_100C_1v95
     - 5257.87 ns
     - 0.13 ns
     - 3530 nW
   * - tt_025C_1v80
     - 5257.45 ns
     - 0.15 ns
     - 1.34 nW

Note that the fast corner stops 30 mV short of the top of the supply range, because the PDK has no faster file. The flow extracts one set of parasitics (OpenRCX, the platform's rules), so both corners see the same wires.

Constraints
-----------

The clock is 32.768 kHz (period 30,517.58 ns). The trip synchroniser's first stage, the plate and the amplifier reset request run on the rising edge, and the sequencer with its decision, both codes and the amplifier reset release on the falling edge. A 5% derate is applied to every cell and net delay (``set_timing_derate -early 0.95`` and ``-late 1.05``), and every slack on this page includes it.

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
     - Reason
   * - trip_flood, trip_ebb
     - input delay 10 us (max) and 0 (min) from the rising edge
     - The plate steps on a rising edge and the trips are sampled one period later, on the next rising edge. The 10 us input delay leaves the logic the rest of that period.
   * - reset
     - input delay of half a period, no removal check
     - Reset is released at any time and synchronised by two flip-flops inside.
   * - all outputs
     - output delay 10 us (max) and 0 (min) to the rising edge
     - The analog blocks act on an output at the next rising edge at the earliest and keep 10 us to settle. amp_reset, trim_flood and trim_ebb, launched on the falling edge, then have 5.26 us.
   * - all inputs
     - driven by sky130_fd_sc_hd__inv_1
     - Comparable to the two-inverter logic buffer that drives the trips.
   * - all outputs
     - 10 fF load
     - The gate of a logic buffer and its route.

Results
-------

From ``make -s flow-figures`` on the settings above:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Printed
   * - Violations after detailed routing
     -
     -
     - drc_violations = 0
   * - Worst setup slack
     - 5255.97 ns
     - 5257.92 ns
     - setup_slack_ns = 5255.97
   * - Worst hold slack
     - 0.13 ns
     - 0.11 ns
     - hold_slack_ns = 0.11
   * - Leakage
     - 0.250 nW
     - 2.47 nW
     - logic_leakage_nw = 2.47
   * - Total power
     - 68.7 nW
     - 106 nW
     - logic_power_nw = 106

The worst setup path ends at trim_flood[4], launched on the falling edge (amp_reset at fast). The worst hold path is the removal check of the cal_done flip-flop, which takes its reset from the synchroniser's rising-edge flip-flop on the same edge. The worst hold path of the clock group ends at the ebb trip sample flip-flop, from its input (0.15 ns at fast). ``check_setup`` reports no unconstrained path.

``flow/figures.py`` reads the flow's reports in ``build/flow/reports/sky130hd/tobex_cal/base``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - drc_violations
     - Entries of ``5_route_drc.rpt``, which must equal the router's own count (``detailedroute__route__drc_errors`` in ``5_2_route.json``)
   * - setup_slack_ns
     - Least max-delay slack of ``6_corners.rpt`` over slow and fast
   * - hold_slack_ns
     - Least min-delay slack of ``6_corners.rpt`` over slow and fast
   * - logic_leakage_nw
     - Larger of the two corners' total leakage in the power section of ``6_finish.rpt``
   * - logic_power_nw
     - Larger of the two corners' total power in the same section

It exits non-zero when a report is missing, a corner or a section is absent, a line is not understood, a slack differs from its required and arrival times, or ``check_setup`` prints a warning.

Power
-----

logic_leakage_nw is the estimate that the datasheet adds to the analog supply current at typical. Both corners are at -40 C, and the fast one leaks more than the typical library (1.34 nW), so the figure bounds the typical leakage from above. Leakage rises steeply with temperature, and the 100 C files give 1.85 uW and 3.53 uW. The figure therefore does not cover the hot end of the range.

The same power report gives 68.7 nW (slow) and 106 nW (fast) in total (logic_power_nw), and 90.3 nW with the typical library (``make flow-libraries``), about 50 nA at 1.8 V. Data nets carry the tool's default activity, but the flip-flops and the clock tree make up over 90% of it, and they draw whenever the clock runs, after calibration too.

Not covered
-----------

The stock flow's ``make lvs`` fails as installed (KLayout stops on a pin count mismatch while reading the flow's CDL), so the logic's LVS is not claimed. The platform's KLayout DRC deck (``flow/run.sh drc``) reported no marker on the final GDS, and it is not part of ``make flow`` or its figures.
