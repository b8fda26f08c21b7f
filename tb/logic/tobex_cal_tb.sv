`timescale 1ns / 1ps

module tobex_cal_tb;

  localparam real HalfPeriodNs = 1.0e9 / 32768.0 / 2.0;
  localparam real LimitUs = 2000.0;
  localparam int QuietCycles = 34;
  localparam int BothCycles = 28;
  localparam int EbbCycles = 20;
  localparam int FloodCycles = 21;
  localparam int QuietTrials = 14;
  localparam int SideTrials = 7;
  localparam int AfterDoneCycles = 64;
  localparam logic [2:0] FinalPhase = 3'd3;
  localparam real TimedTripUs = 28.0;

  // straight threshold curves through the injected charge at each case's point
  localparam real InjectedFc = 50.0;
  localparam real LsbFc = 50.0 / 31.0;

  logic clk = 1'b0;
  logic reset;
  wire trip_flood, trip_ebb;
  logic [4:0] trim_flood, trim_ebb;
  logic plate, amp_reset, blank, cal_done;
  wire flood, ebb;
  real charge_c = 0.0;
  logic [15:0] outputs;

  int failures = 0;
  int unknown_outputs = 0;
  logic reset_seen = 1'b0;

  int trial = 0;
  int edges = 0;
  int blanked_trips = 0;
  int flood_events = 0;
  int ebb_events = 0;

  // disturbances and forced levels, by trial number from 1
  int disturb_trial[2];
  real disturb_fc[2];
  int force_ebb_trial[2];
  logic force_ebb_level;
  int force_flood_trial[2];
  logic force_flood_level;

  // comparators stuck from reset release to the final reset
  logic stuck_flood, stuck_ebb;
  logic stuck_flood_level, stuck_ebb_level;

  // one trip forced from its trial's release, changing level TimedTripUs after the step
  int timed_trial;
  logic timed_flood;
  logic timed_before, timed_after;

  // schedule, from the outputs
  int rises = 0;
  realtime rise_at = 0.0;
  realtime fall_at = 0.0;
  logic scheduled = 1'b0;
  logic stepped = 1'b0;
  int step_rise = 0;
  realtime release_at = 0.0;
  realtime request_at = 0.0;
  realtime flood_code_at = 0.0;
  realtime ebb_code_at = 0.0;

  tobex_cal dut (.*);

  tobex_model model (.*);

  always #(HalfPeriodNs) clk = !clk;

  always @(posedge clk) edges++;

  always @(posedge clk) begin
    rises++;
    rise_at = $realtime;
  end

  always @(negedge clk) fall_at = $realtime;

  // unknown outputs
  // outputs is a vector of its own because Icarus gives 1 for $isunknown of
  // any concatenation
  assign outputs = {trim_flood, trim_ebb, plate, amp_reset, blank, cal_done, flood, ebb};

  always @(clk) begin
    if (reset === 1'b1) reset_seen = 1'b1;
    if (reset_seen && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown output %b at %0t ns", outputs, $time);
    end
  end

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  // blank and cal_done are complements at every edge
  always @(posedge clk) begin
    if (reset_seen) check(blank === !cal_done, "blank against cal_done");
  end

  // blanking
  always @(posedge flood or posedge ebb) check(cal_done === 1'b1, "no event before cal_done");
  always @(posedge flood) flood_events++;
  always @(posedge ebb) ebb_events++;
  always @(posedge trip_flood or posedge trip_ebb) if (blank === 1'b1) blanked_trips++;

  // trials counted by amplifier release
  always @(negedge amp_reset) begin
    trial++;
    if (trial == force_ebb_trial[0] || trial == force_ebb_trial[1])
      force model.trip_ebb = force_ebb_level;
    if (trial == force_flood_trial[0] || trial == force_flood_trial[1])
      force model.trip_flood = force_flood_level;
    if (trial == timed_trial) begin
      if (timed_flood) force model.trip_flood = timed_before;
      else force model.trip_ebb = timed_before;
    end
  end

  always @(plate) begin
    #1;
    if (amp_reset === 1'b0 && !cal_done && trial == timed_trial) begin
      #(TimedTripUs * 1.0e3 - 1.0);
      if (amp_reset === 1'b0) begin
        if (timed_flood) force model.trip_flood = timed_after;
        else force model.trip_ebb = timed_after;
      end
    end
  end

  always @(posedge amp_reset) begin
    if (!stuck_ebb) release model.trip_ebb;
    if (!stuck_flood) release model.trip_flood;
  end

  // The amplifier is released on a falling edge after at least half a cycle in reset,
  // and the plate steps on the next rising edge. The trips are sampled one period after
  // the step, on the rising edge that asserts the next reset. Both codes move only on
  // falling edges and never during a trial. The code under test is applied two and a
  // half cycles before the step while both sides are searched, and one and a half
  // cycles before it when one side is searched alone.
  always @(negedge amp_reset) begin
    if (scheduled) begin
      check($realtime == fall_at, "schedule: release on a falling edge");
      check($realtime - request_at >= HalfPeriodNs - 0.01, "schedule: half a cycle in reset");
    end
    release_at = $realtime;
    stepped = 1'b0;
  end

  always @(posedge amp_reset) begin
    if (scheduled) begin
      check($realtime == rise_at, "schedule: reset on a rising edge");
      check(stepped && rises == step_rise + 1, "schedule: reset one period after the step");
    end
    request_at = $realtime;
  end

  always @(plate) begin
    realtime moved;
    realtime lead;
    moved = $realtime;
    #1;
    if (scheduled) begin
      check(moved == rise_at, "schedule: plate on a rising edge");
      if (amp_reset === 1'b0) begin
        lead = (dut.active_ebb && dut.active_flood) ? 5.0 * HalfPeriodNs : 3.0 * HalfPeriodNs;
        check(!stepped, "schedule: one step a trial");
        check(moved - release_at > 0.0 && moved - release_at < HalfPeriodNs + 0.01,
              "schedule: step on the rising edge after the release");
        check(moved - (plate ? flood_code_at : ebb_code_at) >= lead - 0.01,
              "schedule: code applied ahead of the step");
        stepped = 1'b1;
        step_rise = rises;
      end
    end
  end

  always @(trim_flood) begin
    realtime changed;
    changed = $realtime;
    flood_code_at = changed;
    #1;
    if (scheduled) begin
      check(changed == fall_at, "schedule: flood code on a falling edge");
      check(!(amp_reset === 1'b0 && stepped), "schedule: flood code steady during a trial");
    end
  end

  always @(trim_ebb) begin
    realtime changed;
    changed = $realtime;
    ebb_code_at = changed;
    #1;
    if (scheduled) begin
      check(changed == fall_at, "schedule: ebb code on a falling edge");
      check(!(amp_reset === 1'b0 && stepped), "schedule: ebb code steady during a trial");
    end
  end

  // disturbance 5 us after the step of its trial
  always @(plate) begin
    #1;
    if (amp_reset === 1'b0 && !cal_done) begin
      for (int i = 0; i < 2; i++) begin
        if (trial == disturb_trial[i]) begin
          #5000;
          charge_c = charge_c + disturb_fc[i] * 1.0e-15;
          break;
        end
      end
    end
  end

  function automatic logic [63:0] state_bits();
    return {
      trim_flood,
      trim_ebb,
      plate,
      amp_reset,
      blank,
      cal_done,
      dut.reset_pipe,
      dut.phase,
      dut.settle_count,
      dut.slot,
      dut.second_pass,
      dut.active_ebb,
      dut.active_flood,
      dut.failed_ebb,
      dut.failed_flood,
      dut.result_ebb,
      dut.result_flood,
      dut.reset_request,
      dut.released,
      dut.sample_ebb,
      dut.sample_flood
    };
  endfunction

  // code at which each threshold equals the injected charge
  task automatic set_points(input real flood_point, input real ebb_point);
    model.flood_fc_code0 = InjectedFc - flood_point * LsbFc;
    model.flood_fc_code16 = InjectedFc + (16.0 - flood_point) * LsbFc;
    model.flood_fc_code31 = InjectedFc + (31.0 - flood_point) * LsbFc;
    model.ebb_fc_code0 = InjectedFc - ebb_point * LsbFc;
    model.ebb_fc_code16 = InjectedFc + (16.0 - ebb_point) * LsbFc;
    model.ebb_fc_code31 = InjectedFc + (31.0 - ebb_point) * LsbFc;
  endtask

  task automatic defaults();
    set_points(15.5, 15.5);
    model.injector_flood_fc = InjectedFc;
    model.injector_ebb_fc = InjectedFc;
    model.flood_latency_us = 6.0;
    model.ebb_latency_us = 5.9;
    model.refractory_us = 10.0;
    disturb_trial = '{0, 0};
    disturb_fc = '{0.0, 0.0};
    force_ebb_trial = '{0, 0};
    force_flood_trial = '{0, 0};
    force_ebb_level = 1'b0;
    force_flood_level = 1'b0;
    stuck_flood = 1'b0;
    stuck_ebb = 1'b0;
    stuck_flood_level = 1'b0;
    stuck_ebb_level = 1'b0;
    timed_trial = 0;
    timed_flood = 1'b0;
    timed_before = 1'b0;
    timed_after = 1'b0;
  endtask

  // largest code whose threshold is at most the injected charge, plus one, held
  // at 31, and 0 when even code 0 does not trip
  function automatic int expected_code(input logic flood_side);
    int code;
    real threshold, injected;
    code = 0;
    injected = flood_side ? model.injector_flood_fc : model.injector_ebb_fc;
    for (int candidate = 0; candidate < 32; candidate++) begin
      threshold = flood_side ? model.flood_threshold_fc(candidate) : model.ebb_threshold_fc(candidate);
      if (threshold <= injected) code = candidate + 1;
    end
    return code > 31 ? 31 : code;
  endfunction

  task automatic check_reset_values(input string name);
    check(amp_reset === 1'b1, {name, ": amp_reset in reset"});
    check(blank === 1'b1, {name, ": blank in reset"});
    check(plate === 1'b1, {name, ": plate in reset"});
    check(trim_flood === 5'd16 && trim_ebb === 5'd16, {name, ": trims in reset"});
    check(cal_done === 1'b0, {name, ": cal_done in reset"});
    check(flood === 1'b0 && ebb === 1'b0, {name, ": events in reset"});
  endtask

  // one calibration from a reset released between clock edges
  task automatic calibrate(input string name, input int flood_code, input int ebb_code,
                           input int cycles, input int trials);
    realtime released_at;
    int first_edge;
    int flood_expected, ebb_expected;
    logic [63:0] settled;

    // the case's curves must give its codes, unless a comparator is stuck
    if (!stuck_flood)
      check(expected_code(1'b1) == flood_code, $sformatf("%s: model thresholds give flood code %0d",
                                                         name, expected_code(1'b1)));
    if (!stuck_ebb)
      check(expected_code(1'b0) == ebb_code, $sformatf("%s: model thresholds give ebb code %0d",
                                                       name, expected_code(1'b0)));

    reset = 1'b1;
    #(7.3 * HalfPeriodNs);
    check_reset_values(name);
    if (stuck_flood) force model.trip_flood = stuck_flood_level;
    if (stuck_ebb) force model.trip_ebb = stuck_ebb_level;
    blanked_trips = 0;
    reset = 1'b0;
    released_at = $realtime;
    trial = 0;
    first_edge = edges + 1;
    scheduled = 1'b1;

    fork
      begin
        @(posedge cal_done);
      end
      begin
        repeat (QuietCycles + BothCycles + 8) @(posedge clk);
      end
      begin
        wait (dut.phase == FinalPhase);
        release model.trip_flood;
        release model.trip_ebb;
        @(posedge cal_done);
      end
    join_any
    disable fork;
    scheduled = 1'b0;
    release model.trip_flood;
    release model.trip_ebb;

    check(cal_done === 1'b1, {name, ": cal_done rises"});
    if (cal_done !== 1'b1) return;
    $display("%s: flood %0d ebb %0d, %0d cycles, %0d trials, %.1f us", name, trim_flood,
             trim_ebb, edges - first_edge, trial - 1, (($realtime - released_at) / 1000.0));
    check(trim_flood == flood_code, $sformatf("%s: flood code %0d, expected %0d", name,
                                              trim_flood, flood_code));
    check(trim_ebb == ebb_code, $sformatf("%s: ebb code %0d, expected %0d", name, trim_ebb,
                                          ebb_code));
    check(edges - first_edge == cycles, $sformatf("%s: %0d cycles, expected %0d", name,
                                                  edges - first_edge, cycles));
    check(trial - 1 == trials, $sformatf("%s: %0d trials, expected %0d", name, trial - 1,
                                         trials));
    check(($realtime - released_at) / 1000.0 <= LimitUs, {name, ": within 2 ms"});

    // quiet after calibration, with events of both signs
    @(negedge clk);
    settled = state_bits();
    flood_events = 0;
    ebb_events = 0;
    flood_expected = 75.0 >= model.flood_threshold_fc(trim_flood);
    ebb_expected = 150.0 >= model.ebb_threshold_fc(trim_ebb);
    check(plate === 1'b1 && amp_reset === 1'b0 && blank === 1'b0, {name, ": levels when done"});
    for (int cycle = 0; cycle < AfterDoneCycles; cycle++) begin
      if (cycle == 8) charge_c = charge_c + 75.0e-15;
      if (cycle == 24) charge_c = charge_c - 150.0e-15;
      @(posedge clk);
      #(HalfPeriodNs / 2.0);
      check(state_bits() === settled, {name, ": registers quiet after cal_done"});
      @(negedge clk);
      #(HalfPeriodNs / 2.0);
      check(state_bits() === settled, {name, ": registers quiet after cal_done"});
    end
    check(flood_events == flood_expected && ebb_events == ebb_expected,
          $sformatf("%s: %0d flood and %0d ebb events after cal_done, expected %0d and %0d",
                    name, flood_events, ebb_events, flood_expected, ebb_expected));
  endtask

  initial begin
    defaults();
    #1;
    reset = 1'b1;
    #(3.1 * HalfPeriodNs);

    // search boundaries
    set_points(15.5, 15.5);
    calibrate("boundary 15 16", 16, 16, QuietCycles, QuietTrials);

    set_points(7.3, 21.7);
    calibrate("sides apart", 8, 22, QuietCycles, QuietTrials);

    set_points(24.96, 12.4);
    calibrate("flood at 24.96", 25, 13, QuietCycles, QuietTrials);

    set_points(12.4, 24.96);
    calibrate("ebb at 24.96", 13, 25, QuietCycles, QuietTrials);

    // saturation
    set_points(-2.0, 0.4);
    calibrate("flood below code 0", 0, 1, QuietCycles, QuietTrials);

    set_points(0.4, -2.0);
    calibrate("ebb below code 0", 1, 0, QuietCycles, QuietTrials);

    set_points(40.0, 30.5);
    calibrate("flood above code 31", 31, 31, QuietCycles, QuietTrials);

    set_points(30.5, 40.0);
    calibrate("ebb above code 31", 31, 31, QuietCycles, QuietTrials);

    // slow comparator
    set_points(9.4, 21.6);
    model.flood_latency_us = 12.0;
    model.ebb_latency_us = 12.0;
    calibrate("slow comparator", 10, 22, QuietCycles, QuietTrials);
    defaults();

    // 30 fC disturbances, caught by the checks
    disturb_trial = '{1, 0};
    disturb_fc = '{30.0, 0.0};
    calibrate("flood charge in ebb msb trial", 16, 16, QuietCycles + EbbCycles,
              QuietTrials + SideTrials);

    disturb_trial = '{4, 0};
    disturb_fc = '{30.0, 0.0};
    calibrate("flood charge in flood bit 3 trial", 16, 16, QuietCycles + FloodCycles,
              QuietTrials + SideTrials);

    disturb_trial = '{3, 0};
    disturb_fc = '{-30.0, 0.0};
    set_points(9.4, 21.6);
    calibrate("ebb charge in ebb bit 3 trial", 10, 22, QuietCycles + EbbCycles,
              QuietTrials + SideTrials);
    defaults();

    // blanking, 75 fC steps that trip both comparators inside trials
    set_points(9.4, 21.6);
    disturb_trial = '{2, 3};
    disturb_fc = '{75.0, -75.0};
    calibrate("steps inside trials", 10, 22, QuietCycles + BothCycles,
              QuietTrials + 2 * SideTrials);
    check(blanked_trips >= 2, $sformatf("steps inside trials: %0d trips while blanked",
                                        blanked_trips));
    defaults();

    // forced check failures
    set_points(9.4, 21.6);
    force_ebb_trial = '{11, 0};
    force_ebb_level = 1'b1;
    calibrate("ebb check forced", 10, 22, QuietCycles + EbbCycles, QuietTrials + SideTrials);

    force_ebb_trial = '{0, 0};
    force_flood_trial = '{14, 0};
    force_flood_level = 1'b0;
    calibrate("flood check forced", 10, 22, QuietCycles + FloodCycles,
              QuietTrials + SideTrials);

    // flood side alone, its loaded code tripping on its check
    set_points(24.96, 7.3);
    force_flood_trial = '{12, 0};
    force_flood_level = 1'b1;
    calibrate("flood repeated alone", 25, 8, QuietCycles + FloodCycles,
              QuietTrials + SideTrials);
    set_points(9.4, 21.6);

    force_ebb_trial = '{11, 0};
    force_ebb_level = 1'b1;
    force_flood_trial = '{12, 0};
    force_flood_level = 1'b1;
    calibrate("both checks forced", 10, 22, QuietCycles + BothCycles,
              QuietTrials + 2 * SideTrials);

    force_ebb_trial = '{11, 20};
    force_ebb_level = 1'b1;
    force_flood_trial = '{0, 0};
    calibrate("repeat stands", 10, 22, QuietCycles + EbbCycles, QuietTrials + SideTrials);
    defaults();

    // sample time, trips that change 28 us after the step
    set_points(9.4, 21.6);
    timed_trial = 14;
    timed_flood = 1'b1;
    timed_before = 1'b0;
    timed_after = 1'b1;
    calibrate("flood below-code trip 28 us after the step", 10, 22, QuietCycles, QuietTrials);

    timed_trial = 11;
    timed_flood = 1'b0;
    timed_before = 1'b1;
    timed_after = 1'b0;
    calibrate("ebb check trip falling 28 us after the step", 10, 22, QuietCycles, QuietTrials);
    defaults();

    // stuck comparators end at the rails
    set_points(9.4, 21.6);
    stuck_flood = 1'b1;
    stuck_flood_level = 1'b1;
    stuck_ebb = 1'b1;
    stuck_ebb_level = 1'b0;
    calibrate("flood stuck high, ebb stuck low", 31, 0, QuietCycles, QuietTrials);

    stuck_flood_level = 1'b0;
    stuck_ebb_level = 1'b1;
    calibrate("flood stuck low, ebb stuck high", 0, 31, QuietCycles, QuietTrials);
    defaults();

    // reset in the middle of a search
    set_points(9.4, 21.6);
    reset = 1'b1;
    #(5.3 * HalfPeriodNs);
    reset = 1'b0;
    repeat (17) @(posedge clk);
    #(0.37 * HalfPeriodNs);
    reset = 1'b1;
    #1;
    check_reset_values("reset midway");
    calibrate("reset midway", 10, 22, QuietCycles, QuietTrials);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
