`timescale 1ns / 1ps

module tobex_record_tb;

  localparam real HalfPeriodNs = 1.0e9 / 32768.0 / 2.0;
  localparam real ReleaseNs = 200.0e3;
  localparam int CalibrationCycles = 200;
  localparam real StartNs = 5.0e6;
  localparam real TailNs = 50.0e6;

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

  // The player writes each breakpoint's charge with the slope of the piece ahead, which
  // the model carries exactly, leak, lag and comparators included, until the next one.
  task automatic play();
    for (int k = 0; k < times_s.size(); k++) begin
      #(StartNs + times_s[k] * 1.0e9 - $realtime);
      charge_c = charges_c[k];
      model.charge_rate = k + 1 < times_s.size()
          ? (charges_c[k + 1] - charges_c[k]) * 1.0e15 / ((times_s[k + 1] - times_s[k]) * 1.0e9) : 0.0;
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
