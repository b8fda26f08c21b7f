`timescale 1ns / 1ps

module tobex_cal_tb;

  localparam real HalfPeriodNs = 1.0e9 / 32768.0 / 2.0;
  localparam real LimitUs = 2000.0;
  localparam int QuietCycles = 34;
  localparam int SideCycles = 14;
  localparam int QuietTrials = 14;
  localparam int SideTrials = 7;
  localparam int AfterDoneCycles = 64;

  logic clk = 1'b0;
  logic reset;
  logic trip_flood, trip_ebb;
  logic [4:0] trim_flood, trim_ebb;
  logic plate, amp_reset, blank, cal_done;
  logic [13:0] outputs;

  int failures = 0;
  int unknown_outputs = 0;
  logic reset_seen = 1'b0;

  int trial = 0;
  int edges = 0;

  // disturbance and forced levels, by trial number from 1
  int disturb_trial;
  real disturb_fc;
  int force_ebb_trial[2];
  logic force_ebb_level;
  int force_flood_trial[2];
  logic force_flood_level;

  tobex_cal dut (
      .clk(clk),
      .reset(reset),
      .trip_flood(trip_flood),
      .trip_ebb(trip_ebb),
      .trim_flood(trim_flood),
      .trim_ebb(trim_ebb),
      .plate(plate),
      .amp_reset(amp_reset),
      .blank(blank),
      .cal_done(cal_done)
  );

  front_end_model front_end (
      .plate(plate),
      .amp_reset(amp_reset),
      .trim_flood(trim_flood),
      .trim_ebb(trim_ebb),
      .trip_flood(trip_flood),
      .trip_ebb(trip_ebb)
  );

  always #(HalfPeriodNs) clk = !clk;

  always @(posedge clk) edges++;

  // unknown outputs
  // outputs is a vector of its own because Icarus gives 1 for $isunknown of
  // any concatenation
  assign outputs = {trim_flood, trim_ebb, plate, amp_reset, blank, cal_done};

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

  // trials counted by amplifier release
  always @(negedge amp_reset) begin
    trial++;
    front_end.force_ebb = trial == force_ebb_trial[0] || trial == force_ebb_trial[1];
    front_end.forced_ebb_level = force_ebb_level;
    front_end.force_flood = trial == force_flood_trial[0] || trial == force_flood_trial[1];
    front_end.forced_flood_level = force_flood_level;
  end

  always @(posedge amp_reset) begin
    front_end.force_ebb = 1'b0;
    front_end.force_flood = 1'b0;
  end

  // disturbance 5 us after the step of one trial
  always @(plate) begin
    #1;
    if (amp_reset === 1'b0 && trial == disturb_trial && !cal_done) begin
      #5000;
      front_end.add_charge(disturb_fc);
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
      dut.stepping,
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

  task automatic defaults();
    front_end.flood_point = 15.5;
    front_end.ebb_point = 15.5;
    front_end.delay_ns = 2000.0;
    disturb_trial = 0;
    disturb_fc = 0.0;
    force_ebb_trial = '{0, 0};
    force_flood_trial = '{0, 0};
    force_ebb_level = 1'b0;
    force_flood_level = 1'b0;
  endtask

  task automatic check_reset_values(input string name);
    check(amp_reset === 1'b1, {name, ": amp_reset in reset"});
    check(blank === 1'b1, {name, ": blank in reset"});
    check(plate === 1'b1, {name, ": plate in reset"});
    check(trim_flood === 5'd16 && trim_ebb === 5'd16, {name, ": trims in reset"});
    check(cal_done === 1'b0, {name, ": cal_done in reset"});
  endtask

  // one calibration from a reset released between clock edges
  task automatic calibrate(input string name, input int flood_code, input int ebb_code,
                           input int cycles, input int trials);
    realtime released_at;
    int first_edge;
    logic [63:0] settled;

    reset = 1'b1;
    #(7.3 * HalfPeriodNs);
    check_reset_values(name);
    reset = 1'b0;
    released_at = $realtime;
    trial = 0;
    first_edge = edges + 1;

    fork
      begin
        @(posedge cal_done);
      end
      begin
        repeat (QuietCycles + 2 * SideCycles + 8) @(posedge clk);
      end
    join_any
    disable fork;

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

    // quiet after calibration, with events of both signs on the comparators
    @(negedge clk);
    settled = state_bits();
    check(plate === 1'b1 && amp_reset === 1'b0 && blank === 1'b0, {name, ": levels when done"});
    for (int cycle = 0; cycle < AfterDoneCycles; cycle++) begin
      if (cycle == 8) front_end.add_charge(75.0);
      if (cycle == 24) front_end.add_charge(-150.0);
      @(posedge clk);
      #(HalfPeriodNs / 2.0);
      check(state_bits() === settled, {name, ": registers quiet after cal_done"});
      @(negedge clk);
      #(HalfPeriodNs / 2.0);
      check(state_bits() === settled, {name, ": registers quiet after cal_done"});
    end
  endtask

  initial begin
    defaults();
    #1;
    reset = 1'b1;
    #(3.1 * HalfPeriodNs);

    // search boundaries
    front_end.flood_point = 15.5;
    front_end.ebb_point = 15.5;
    calibrate("boundary 15 16", 16, 16, QuietCycles, QuietTrials);

    front_end.flood_point = 7.3;
    front_end.ebb_point = 21.7;
    calibrate("sides apart", 8, 22, QuietCycles, QuietTrials);

    front_end.flood_point = 24.96;
    front_end.ebb_point = 12.4;
    calibrate("flood at 24.96", 25, 13, QuietCycles, QuietTrials);

    front_end.flood_point = 12.4;
    front_end.ebb_point = 24.96;
    calibrate("ebb at 24.96", 13, 25, QuietCycles, QuietTrials);

    // saturation
    front_end.flood_point = -2.0;
    front_end.ebb_point = 0.4;
    calibrate("flood below code 0", 0, 1, QuietCycles, QuietTrials);

    front_end.flood_point = 0.4;
    front_end.ebb_point = -2.0;
    calibrate("ebb below code 0", 1, 0, QuietCycles, QuietTrials);

    front_end.flood_point = 40.0;
    front_end.ebb_point = 30.5;
    calibrate("flood above code 31", 31, 31, QuietCycles, QuietTrials);

    front_end.flood_point = 30.5;
    front_end.ebb_point = 40.0;
    calibrate("ebb above code 31", 31, 31, QuietCycles, QuietTrials);

    // slow comparator
    front_end.flood_point = 9.4;
    front_end.ebb_point = 21.6;
    front_end.delay_ns = 12000.0;
    calibrate("slow comparator", 10, 22, QuietCycles, QuietTrials);
    defaults();

    // 30 fC disturbances, caught by the checks
    disturb_trial = 1;
    disturb_fc = 30.0;
    calibrate("flood charge in ebb msb trial", 16, 16, QuietCycles + SideCycles,
              QuietTrials + SideTrials);

    disturb_trial = 4;
    disturb_fc = 30.0;
    calibrate("flood charge in flood bit 3 trial", 16, 16, QuietCycles + SideCycles,
              QuietTrials + SideTrials);

    disturb_trial = 3;
    disturb_fc = -30.0;
    front_end.flood_point = 9.4;
    front_end.ebb_point = 21.6;
    calibrate("ebb charge in ebb bit 3 trial", 10, 22, QuietCycles + SideCycles,
              QuietTrials + SideTrials);
    defaults();

    // forced check failures
    front_end.flood_point = 9.4;
    front_end.ebb_point = 21.6;
    force_ebb_trial = '{11, 0};
    force_ebb_level = 1'b1;
    calibrate("ebb check forced", 10, 22, QuietCycles + SideCycles, QuietTrials + SideTrials);

    force_ebb_trial = '{0, 0};
    force_flood_trial = '{14, 0};
    force_flood_level = 1'b0;
    calibrate("flood check forced", 10, 22, QuietCycles + SideCycles, QuietTrials + SideTrials);

    force_ebb_trial = '{11, 0};
    force_ebb_level = 1'b1;
    force_flood_trial = '{12, 0};
    force_flood_level = 1'b1;
    calibrate("both checks forced", 10, 22, QuietCycles + 2 * SideCycles,
              QuietTrials + 2 * SideTrials);

    force_ebb_trial = '{11, 20};
    force_ebb_level = 1'b1;
    force_flood_trial = '{0, 0};
    calibrate("repeat stands", 10, 22, QuietCycles + SideCycles, QuietTrials + SideTrials);
    defaults();

    // reset in the middle of a search
    front_end.flood_point = 9.4;
    front_end.ebb_point = 21.6;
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
