`timescale 1ns / 1ps

module tobex_chip_tb;

  localparam real HalfPeriodNs = 1.0e9 / 32768.0 / 2.0;
  localparam real ReleaseNs = 200.0e3;
  localparam int CalibrationCycles = 200;
  localparam real RampFc = 100.0;
  localparam real RampNs = 1.0e6;
  localparam int RampUpdates = 10000;
  localparam real StepFc = 75.0;
  localparam real EdgeNs = 1.0e3;
  localparam int EdgeUpdates = 100;
  localparam real SettleNs = 300.0e3;
  localparam real FastRampFc = 375.0;
  localparam real FastRampNs = 75.0e3;
  localparam int FastRampUpdates = 7500;

  logic clk = 1'b0;
  logic reset = 1'b1;
  logic trip_flood, trip_ebb;
  logic [4:0] trim_flood, trim_ebb;
  logic plate, amp_reset, blank, cal_done;
  logic flood, ebb;
  real charge_c = 0.0;

  realtime released_at = 0.0;
  realtime flood_rise = -1.0, flood_fall = -1.0, flood_release = 0.0;
  realtime ebb_rise = -1.0, ebb_fall = -1.0, ebb_release = 0.0;
  int flood_events = 0, ebb_events = 0;
  realtime flood_rises[$], flood_falls[$], ebb_rises[$], ebb_falls[$];

  tobex_cal calibration (.*);

  tobex_model model (.*);

  always #(HalfPeriodNs) clk = !clk;

  // amplifier releases and event edges
  always @(negedge amp_reset) released_at = $realtime;
  always @(negedge flood) begin
    released_at = $realtime;
    flood_fall = $realtime;
  end
  always @(negedge ebb) begin
    released_at = $realtime;
    ebb_fall = $realtime;
  end
  always @(posedge flood) flood_rises.push_back($realtime);
  always @(negedge flood) flood_falls.push_back($realtime);
  always @(posedge ebb) ebb_rises.push_back($realtime);
  always @(negedge ebb) ebb_falls.push_back($realtime);
  always @(posedge flood) begin
    flood_rise = $realtime;
    flood_release = released_at;
    flood_events++;
  end
  always @(posedge ebb) begin
    ebb_rise = $realtime;
    ebb_release = released_at;
    ebb_events++;
  end

  // Ramps stop at the first event, so the next stimulus starts from a fresh
  // release with nothing held.
  task automatic ramp(input real total_fc, input real duration_ns, input int updates,
                      input logic stop_at_event);
    real start_c;
    start_c = charge_c;
    for (int k = 1; k <= updates; k++) begin
      #(duration_ns / updates);
      if (stop_at_event && (flood || ebb)) break;
      charge_c = start_c + total_fc * 1.0e-15 * k / updates;
    end
  endtask

  task automatic threshold(input logic flood_side, output real delivered_fc);
    realtime start, rise, last_release;
    int events;
    start = $realtime;
    events = flood_events + ebb_events;
    ramp(flood_side ? RampFc : -RampFc, RampNs, RampUpdates, 1'b1);

    // The ramp stops in the time step of the event, before its edge is counted.
    #1;
    rise = flood_side ? flood_rise : ebb_rise;
    last_release = flood_side ? flood_release : ebb_release;
    if (flood_events + ebb_events == events || rise < start)
      $fatal(1, "tobex_chip_tb: no %s event on the %0.0f fC ramp", flood_side ? "flood" : "ebb",
             RampFc);
    if (last_release < start) last_release = start;
    delivered_fc = RampFc * (rise - last_release) / RampNs;
    #(SettleNs);
  endtask

  task automatic step(input logic flood_side, output real latency_us, output real width_us);
    realtime start, rise, fall;
    start = $realtime;
    ramp(flood_side ? StepFc : -StepFc, EdgeNs, EdgeUpdates, 1'b0);
    #(SettleNs);
    rise = flood_side ? flood_rise : ebb_rise;
    fall = flood_side ? flood_fall : ebb_fall;
    if (rise < start || fall < rise)
      $fatal(1, "tobex_chip_tb: no whole %s event after the %0.0f fC step",
             flood_side ? "flood" : "ebb", StepFc);
    latency_us = (rise - (start + EdgeNs / 2.0)) / 1.0e3;
    width_us = (fall - rise) / 1.0e3;
  endtask

  // Latency on a fast ramp: each event's time from its release, or from the ramp's
  // start for the first, less the time that the ramp takes to bring the threshold
  // measured on the slow ramp.
  task automatic fast_ramp(input logic flood_side, input real threshold_fc, output real latency_us,
                           output int wrong);
    realtime start, finish, freed, rise;
    real total_us;
    int counted, other;
    start = $realtime;
    other = flood_side ? ebb_events : flood_events;
    ramp(flood_side ? FastRampFc : -FastRampFc, FastRampNs, FastRampUpdates, 1'b0);
    finish = $realtime;
    #(SettleNs);
    wrong = (flood_side ? ebb_events : flood_events) - other;
    total_us = 0.0;
    counted = 0;
    for (int k = 0; k < (flood_side ? flood_rises.size() : ebb_rises.size()); k++) begin
      rise = flood_side ? flood_rises[k] : ebb_rises[k];
      if (rise < start || rise > finish) continue;
      freed = start;
      for (int j = 0; j < (flood_side ? flood_falls.size() : ebb_falls.size()); j++) begin
        if ((flood_side ? flood_falls[j] : ebb_falls[j]) < rise
            && (flood_side ? flood_falls[j] : ebb_falls[j]) >= start)
          freed = flood_side ? flood_falls[j] : ebb_falls[j];
      end
      total_us = total_us + (rise - freed) / 1.0e3 - threshold_fc / (FastRampFc / FastRampNs) / 1.0e3;
      counted++;
    end
    if (counted < 2)
      $fatal(1, "tobex_chip_tb: fewer than two %s events on the fast ramp", flood_side ? "flood" : "ebb");
    latency_us = total_us / counted;
  endtask

  initial begin
    realtime done_at;
    real flood_fc, ebb_fc;
    real flood_latency_us, ebb_latency_us, flood_width_us, ebb_width_us;
    real flood_ramp_us, ebb_ramp_us;
    int wrong_events, flood_wrong, ebb_wrong;

    #(ReleaseNs);
    reset = 1'b0;

    for (int cycle = 0; cycle < CalibrationCycles && cal_done !== 1'b1; cycle++) @(posedge clk);
    if (cal_done !== 1'b1)
      $fatal(1, "tobex_chip_tb: no cal_done within %0d cycles", CalibrationCycles);
    done_at = $realtime;
    if (flood_events + ebb_events != 0) $fatal(1, "tobex_chip_tb: event during calibration");

    // one stimulus, one event each
    #(SettleNs);
    threshold(1'b1, flood_fc);
    threshold(1'b0, ebb_fc);
    step(1'b1, flood_latency_us, flood_width_us);
    step(1'b0, ebb_latency_us, ebb_width_us);
    wrong_events = (flood_events > 2 ? flood_events - 2 : 2 - flood_events)
                   + (ebb_events > 2 ? ebb_events - 2 : 2 - ebb_events);
    fast_ramp(1'b1, flood_fc, flood_ramp_us, flood_wrong);
    fast_ramp(1'b0, ebb_fc, ebb_ramp_us, ebb_wrong);

    $display("model_cal_time_us = %.2f", (done_at - ReleaseNs) / 1.0e3);
    $display("model_flood_code = %0d", trim_flood);
    $display("model_ebb_code = %0d", trim_ebb);
    $display("model_flood_fc = %.3f", flood_fc);
    $display("model_ebb_fc = %.3f", ebb_fc);
    $display("model_flood_latency_us = %.3f", flood_latency_us);
    $display("model_ebb_latency_us = %.3f", ebb_latency_us);
    $display("model_flood_refractory_us = %.3f", flood_width_us);
    $display("model_ebb_refractory_us = %.3f", ebb_width_us);
    $display("model_flood_ramp_latency_us = %.3f", flood_ramp_us);
    $display("model_ebb_ramp_latency_us = %.3f", ebb_ramp_us);
    $display("model_wrong_events = %0d", wrong_events + flood_wrong + ebb_wrong);
    $finish;
  end

endmodule
