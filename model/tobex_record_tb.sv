`timescale 1ns / 1ps

module tobex_record_tb;

  localparam real HalfPeriodNs = 1.0e9 / 32768.0 / 2.0;
  localparam real ReleaseNs = 200.0e3;
  localparam int CalibrationCycles = 200;
  localparam real StartNs = 5.0e6;
  localparam real TailNs = 50.0e6;
  localparam realtime Never = 1.0e30;
  localparam realtime Grid = 0.001;
  localparam real FineNs = 500.0;

  // The player steps to the moments at which the charge reaches a threshold or
  // zero, and to just before each release. Between them it writes the charge at
  // least every MaxStepNs, no longer than the model's spread of an increment, so
  // that the leak acts as on a smooth source, and every FineNs while a trip is
  // pending, so that the charge keeps arriving against the leak.
  localparam real MaxStepNs = 20.0e3;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic reset = 1'b1;
  logic trip_flood, trip_ebb;
  logic [4:0] trim_flood, trim_ebb;
  logic plate, amp_reset, blank, cal_done;
  logic flood, ebb;
  real charge_c = 0.0;

  real times_s[$];
  real charges_c[$];
  int events_file;

  tobex_cal calibration (.*);

  tobex_model model (.*);

  // The clock stops once calibration is done. The logic holds every register
  // after cal_done (checked by the logic testbench), and a clock running through
  // hundreds of seconds of record would cost more than the model.
  always #(HalfPeriodNs) if (clock_on) clk = !clk;

  always @(posedge flood) $fwrite(events_file, "event %.9f flood\n", ($realtime - StartNs) * 1.0e-9);
  always @(posedge ebb) $fwrite(events_file, "event %.9f ebb\n", ($realtime - StartNs) * 1.0e-9);

  function automatic realtime min_ns(input realtime first, input realtime second);
    return first < second ? first : second;
  endfunction

  task automatic read_record(input string path);
    int file, number;
    string line, time_text, charge_text, extra;
    real time_s, value_c;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tobex_record_tb: cannot open record %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if (line[0] == "#") continue;
      case ($sscanf(line, "%s %s %s", time_text, charge_text, extra))
        -1, 0: continue;
        2: ;
        default: $fatal(1, "tobex_record_tb: %s line %0d is not a time and a charge", path, number);
      endcase
      if ($sscanf(time_text, "%f%s", time_s, extra) != 1 || $sscanf(charge_text, "%f%s", value_c, extra) != 1)
        $fatal(1, "tobex_record_tb: %s line %0d holds no number", path, number);
      if (times_s.size() == 0 && time_s != 0.0)
        $fatal(1, "tobex_record_tb: %s does not start at time 0", path);
      if (times_s.size() > 0 && time_s <= times_s[times_s.size() - 1])
        $fatal(1, "tobex_record_tb: %s line %0d does not move forward in time", path, number);
      times_s.push_back(time_s);
      charges_c.push_back(value_c);
    end
    $fclose(file);
    if (times_s.size() < 2) $fatal(1, "tobex_record_tb: %s holds fewer than two breakpoints", path);
  endtask

  // Time from the held charge to just past a level at a constant current, with
  // the leak. Aiming 0.1 aC past the level keeps the comparison flipped against the
  // leak until the next write.
  function automatic realtime reach_ns(input real held_fc, input real current_fc_per_ns,
                                       input real level_fc);
    real tau_ns, target_fc;
    tau_ns = (held_fc > 0.0 || (held_fc == 0.0 && current_fc_per_ns > 0.0)
              ? model.leak_flood_s : model.leak_ebb_s) * 1.0e9;
    target_fc = current_fc_per_ns * tau_ns;
    level_fc = level_fc + (target_fc > held_fc ? 1.0e-4 : -1.0e-4);
    if ((level_fc - held_fc) * (target_fc - held_fc) <= 0.0
        || $abs(level_fc - held_fc) >= $abs(target_fc - held_fc))
      return Never;
    return tau_ns * $ln((target_fc - held_fc) / (target_fc - level_fc));
  endfunction

  // piecewise linear between breakpoints, record time 0 at StartNs
  task automatic play();
    realtime at_ns, end_ns, step_ns, release_ns, now_ns;
    real current_fc_per_ns, held_fc;

    at_ns = 0.0;
    for (int k = 0; k + 1 < times_s.size(); k++) begin
      end_ns = times_s[k + 1] * 1.0e9;
      current_fc_per_ns = (charges_c[k + 1] - charges_c[k]) * 1.0e15 / (end_ns - times_s[k] * 1.0e9);
      while (at_ns < end_ns) begin
        now_ns = $realtime;
        step_ns = current_fc_per_ns == 0.0 ? end_ns - at_ns : MaxStepNs;

        if (model.refractory) begin
          // charge written before the release is lost, as it must be
          release_ns = model.refractory_end;
          if (model.flood_output !== model.flood_compare
              && model.flood_since + model.flood_latency_us * 1.0e3 > release_ns)
            release_ns = model.flood_since + model.flood_latency_us * 1.0e3;
          if (model.ebb_output !== model.ebb_compare
              && model.ebb_since + model.ebb_latency_us * 1.0e3 > release_ns)
            release_ns = model.ebb_since + model.ebb_latency_us * 1.0e3;
          if (release_ns - 2.0 * Grid - now_ns >= Grid)
            step_ns = min_ns(step_ns, release_ns - 2.0 * Grid - now_ns);
          else step_ns = min_ns(step_ns, FineNs);
        end else if (current_fc_per_ns != 0.0) begin
          // a pending trip sees the charge keep arriving
          if (model.flood_output !== model.flood_compare || model.ebb_output !== model.ebb_compare)
            step_ns = FineNs;
          held_fc = model.held_fc;
          if (held_fc != 0.0)
            held_fc = held_fc * $exp(-(now_ns - model.held_at) * 1.0e-9
                                     / (held_fc > 0.0 ? model.leak_flood_s : model.leak_ebb_s));
          step_ns = min_ns(step_ns, reach_ns(held_fc, current_fc_per_ns,
                                             model.flood_threshold_mv / model.gain_mv_per_fc) + Grid);
          step_ns = min_ns(step_ns, reach_ns(held_fc, current_fc_per_ns,
                                             -model.ebb_threshold_mv / model.gain_mv_per_fc) + Grid);
          step_ns = min_ns(step_ns, reach_ns(held_fc, current_fc_per_ns, 0.0) + Grid);
        end
        if (step_ns < Grid) step_ns = Grid;

        at_ns = at_ns + step_ns;
        if (at_ns > end_ns) at_ns = end_ns;
        #(StartNs + at_ns - $realtime);
        if (at_ns == end_ns) charge_c = charges_c[k + 1];
        else charge_c = charges_c[k] + current_fc_per_ns * 1.0e-15 * (at_ns - times_s[k] * 1.0e9);

        // let the model take the new charge before its state is read again
        #0;
      end
    end
  endtask

  initial begin
    string record_path, events_path;
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "tobex_record_tb: no +record=PATH");
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "tobex_record_tb: no +events=PATH");
    read_record(record_path);
    events_file = $fopen(events_path, "w");
    if (events_file == 0) $fatal(1, "tobex_record_tb: cannot write %s", events_path);

    #(ReleaseNs);
    reset = 1'b0;
    for (int cycle = 0; cycle < CalibrationCycles && cal_done !== 1'b1; cycle++) @(posedge clk);
    if (cal_done !== 1'b1)
      $fatal(1, "tobex_record_tb: no cal_done within %0d cycles", CalibrationCycles);
    repeat (4) @(posedge clk);
    clock_on = 1'b0;
    if ($realtime >= StartNs) $fatal(1, "tobex_record_tb: calibration ran past the record start");
    $fwrite(events_file, "codes %0d %0d\n", trim_flood, trim_ebb);

    #(StartNs - $realtime);
    play();
    #(TailNs);
    $fwrite(events_file, "end %.9f\n", ($realtime - StartNs) * 1.0e-9);
    $fclose(events_file);
    $finish;
  end

endmodule
