`timescale 1ns / 1ps

module tobex_model (
    input  real        charge_c,
    input  logic       plate,
    input  logic       amp_reset,
    input  logic       blank,
    input  logic [4:0] trim_flood,
    input  logic [4:0] trim_ebb,
    output wire        trip_flood,
    output wire        trip_ebb,
    output wire        flood,
    output wire        ebb
);

  localparam realtime Never = 1.0e30;
  localparam int Parameters = 14;

  // Deadlines are rounded up to the 1 ps grid of the timescale, and a deadline
  // within one grid step counts as reached, so no wake-up can repeat at zero delay.
  localparam realtime Grid = 0.001;

  // The leak acts on an increment as if it had arrived evenly since the previous
  // write of charge_c, over at most SpreadNs. A source written at least that
  // often then leaks exactly as a smooth one, and a lone step keeps all but
  // SpreadNs / (2 tau) of itself, about 1e-5.
  localparam realtime SpreadNs = 20.0e3;

  // parameters, typical values until a file is loaded
  real gain_mv_per_fc = 2.0;
  real flood_fc_code0 = 31.0;
  real flood_fc_code16 = 55.6;
  real flood_fc_code31 = 80.0;
  real ebb_fc_code0 = 31.0;
  real ebb_fc_code16 = 55.8;
  real ebb_fc_code31 = 80.0;
  real injector_flood_fc = 50.1;
  real injector_ebb_fc = 50.1;
  real flood_latency_us = 6.01;
  real ebb_latency_us = 5.94;
  real refractory_us = 10.0;
  real leak_flood_s = 1.18;
  real leak_ebb_s = 1.01;

  // amplifier
  real held_fc = 0.0;
  realtime held_at = 0.0;
  real last_charge_c = 0.0;
  realtime last_charge_at = 0.0;
  logic last_plate = 1'bx;
  real out_mv = 0.0;

  // comparators
  real flood_threshold_mv, ebb_threshold_mv;
  logic flood_compare = 1'b0, ebb_compare = 1'b0;
  realtime flood_since = 0.0, ebb_since = 0.0;
  logic flood_output = 1'b0, ebb_output = 1'b0;

  // event latch and one-shot
  logic refractory = 1'b0;
  realtime refractory_end = 0.0;
  logic flood_pin = 1'b0, ebb_pin = 1'b0;

  realtime wake_at = Never;
  event rearm;

  // The outputs are nets, because Icarus refuses a release from a testbench on
  // a variable port that a continuous assignment drives.
  assign trip_flood = flood_output;
  assign trip_ebb = ebb_output;
  assign flood = flood_pin;
  assign ebb = ebb_pin;

  // threshold charge, straight between codes 0, 16 and 31
  function automatic real threshold_fc(input real at_code0, input real at_code16,
                                       input real at_code31, input logic [4:0] code);
    if (code <= 5'd16) return at_code0 + (at_code16 - at_code0) * real'(code) / 16.0;
    return at_code16 + (at_code31 - at_code16) * real'(code - 5'd16) / 15.0;
  endfunction

  function automatic real flood_threshold_fc(input logic [4:0] code);
    return threshold_fc(flood_fc_code0, flood_fc_code16, flood_fc_code31, code);
  endfunction

  function automatic real ebb_threshold_fc(input logic [4:0] code);
    return threshold_fc(ebb_fc_code0, ebb_fc_code16, ebb_fc_code31, code);
  endfunction

  // Every input change and wake-up runs this one task. It is written out flat
  // because each task or function call costs about as much as the rest of it in Icarus.
  task evaluate(input real arriving_fc, input realtime spread_ns);
    realtime now, next, crossing;
    logic resetting, was_refractory, compare;
    real boundary_fc, spread_tau_ns;
    now = $realtime;

    for (int pass = 0; pass < 2; pass++) begin
      // amplifier, q decays towards zero with the leak of its sign
      resetting = amp_reset !== 1'b0 || refractory;
      if (resetting) held_fc = 0.0;
      else if (held_fc != 0.0)
        held_fc = held_fc * $exp(-(now - held_at) * 1.0e-9 / (held_fc > 0.0 ? leak_flood_s : leak_ebb_s));
      if (pass == 0 && !resetting && arriving_fc != 0.0) begin
        spread_tau_ns = (held_fc > 0.0 || (held_fc == 0.0 && arriving_fc > 0.0)
                         ? leak_flood_s : leak_ebb_s) * 1.0e9;
        if (spread_ns > 0.0)
          arriving_fc = arriving_fc * spread_tau_ns / spread_ns * (1.0 - $exp(-spread_ns / spread_tau_ns));
        held_fc = held_fc + arriving_fc;
      end
      held_at = now;
      out_mv = gain_mv_per_fc * held_fc;

      // comparators
      flood_threshold_mv = gain_mv_per_fc
          * threshold_fc(flood_fc_code0, flood_fc_code16, flood_fc_code31, trim_flood);
      ebb_threshold_mv = gain_mv_per_fc
          * threshold_fc(ebb_fc_code0, ebb_fc_code16, ebb_fc_code31, trim_ebb);
      compare = out_mv >= flood_threshold_mv;
      if (compare !== flood_compare) begin
        flood_compare = compare;
        flood_since = now;
      end
      // A trip rises after the latency but falls at once, because the amplifier's reset
      // returns both comparators to idle within 2 us, which the refractory time already holds.
      if (flood_output !== flood_compare
          && (!flood_compare || now >= flood_since + flood_latency_us * 1.0e3 - Grid))
        flood_output = flood_compare;
      compare = -out_mv >= ebb_threshold_mv;
      if (compare !== ebb_compare) begin
        ebb_compare = compare;
        ebb_since = now;
      end
      if (ebb_output !== ebb_compare
          && (!ebb_compare || now >= ebb_since + ebb_latency_us * 1.0e3 - Grid))
        ebb_output = ebb_compare;

      // Events read the trip ports, so that a trip forced from outside acts too. The
      // amplifier stays in reset past the refractory time until both trips are low
      // again, because a release into a trip still held would fire a second event.
      was_refractory = refractory;
      if (blank !== 1'b0) begin
        refractory = 1'b0;
        flood_pin = 1'b0;
        ebb_pin = 1'b0;
      end else if (refractory) begin
        if (now >= refractory_end - Grid && trip_flood !== 1'b1 && trip_ebb !== 1'b1) begin
          refractory = 1'b0;
          flood_pin = 1'b0;
          ebb_pin = 1'b0;
        end
      end else if (trip_flood === 1'b1 || trip_ebb === 1'b1) begin
        flood_pin = trip_flood === 1'b1;
        ebb_pin = !flood_pin;
        refractory = 1'b1;
        refractory_end = now + refractory_us * 1.0e3;
      end
      if (refractory == was_refractory) break;
    end

    // next wake-up
    next = Never;
    if (flood_output !== flood_compare) next = flood_since + flood_latency_us * 1.0e3;
    if (ebb_output !== ebb_compare && ebb_since + ebb_latency_us * 1.0e3 < next)
      next = ebb_since + ebb_latency_us * 1.0e3;
    if (refractory && refractory_end > now + Grid && refractory_end < next) next = refractory_end;

    // leak crossings, at t = tau ln(q / boundary)
    if (held_fc != 0.0) begin
      for (int side = 0; side < 2; side++) begin
        boundary_fc = side == 0 ? flood_threshold_mv / gain_mv_per_fc
                                : -ebb_threshold_mv / gain_mv_per_fc;
        if (boundary_fc != 0.0 && (held_fc > 0.0) == (boundary_fc > 0.0)
            && $abs(boundary_fc) < $abs(held_fc)) begin
          crossing = now + (held_fc > 0.0 ? leak_flood_s : leak_ebb_s)
                     * $ln(held_fc / boundary_fc) * 1.0e9;
          if (crossing < next) next = crossing;
        end
      end
    end

    if (next < Never) next = $ceil(next / Grid) * Grid;
    if (next < now + Grid) next = $ceil((now + Grid) / Grid) * Grid;
    if (next != wake_at) begin
      wake_at = next;
      ->rearm;
    end
  endtask

  // parameter file
  function automatic string parameter_name(input int index);
    case (index)
      0: return "gain_mv_per_fc";
      1: return "flood_fc_code0";
      2: return "flood_fc_code16";
      3: return "flood_fc_code31";
      4: return "ebb_fc_code0";
      5: return "ebb_fc_code16";
      6: return "ebb_fc_code31";
      7: return "injector_flood_fc";
      8: return "injector_ebb_fc";
      9: return "flood_latency_us";
      10: return "ebb_latency_us";
      11: return "refractory_us";
      12: return "leak_flood_s";
      default: return "leak_ebb_s";
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int index = 0; index < Parameters; index++) begin
      if (name == parameter_name(index)) return index;
    end
    return -1;
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0: gain_mv_per_fc = value;
      1: flood_fc_code0 = value;
      2: flood_fc_code16 = value;
      3: flood_fc_code31 = value;
      4: ebb_fc_code0 = value;
      5: ebb_fc_code16 = value;
      6: ebb_fc_code31 = value;
      7: injector_flood_fc = value;
      8: injector_ebb_fc = value;
      9: flood_latency_us = value;
      10: ebb_latency_us = value;
      11: refractory_us = value;
      12: leak_flood_s = value;
      default: leak_ebb_s = value;
    endcase
  endtask

  task automatic load_parameters(input string path);
    int file, number, found, index, cut;
    string line, name, extra;
    real value;
    logic [Parameters-1:0] seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tobex_model: cannot open parameter file %s", path);
    seen = '0;
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      cut = line.len();
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          cut = i;
          break;
        end
      end
      if (cut == 0) line = "";
      else line = line.substr(0, cut - 1);

      found = $sscanf(line, "%s %f %s", name, value, extra);
      if (found <= 0) continue;
      if (found != 2) $fatal(1, "tobex_model: %s line %0d is not a name and a value", path, number);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "tobex_model: %s line %0d names no parameter (%s)", path, number, name);
      if (seen[index]) $fatal(1, "tobex_model: %s line %0d repeats %s", path, number, name);
      seen[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(file);

    for (int i = 0; i < Parameters; i++) begin
      if (!seen[i]) $fatal(1, "tobex_model: %s lacks %s", path, parameter_name(i));
    end
    if (gain_mv_per_fc <= 0.0 || leak_flood_s <= 0.0 || leak_ebb_s <= 0.0 || refractory_us <= 0.0
        || flood_latency_us < 0.0 || ebb_latency_us < 0.0)
      $fatal(1, "tobex_model: %s holds a gain, leak or time out of range", path);
  endtask

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load_parameters(path);
    evaluate(0.0, 0.0);
  end

  // inputs
  always @(charge_c) begin
    evaluate((charge_c - last_charge_c) * 1.0e15,
             $realtime - last_charge_at < SpreadNs ? $realtime - last_charge_at : SpreadNs);
    last_charge_c = charge_c;
    last_charge_at = $realtime;
  end

  // injector, plate falling is the ebb step and rising the flood step
  always @(plate) begin
    if (last_plate === 1'b1 && plate === 1'b0) evaluate(-injector_ebb_fc, 0.0);
    else if (last_plate === 1'b0 && plate === 1'b1) evaluate(injector_flood_fc, 0.0);
    else evaluate(0.0, 0.0);
    last_plate = plate;
  end

  always @(amp_reset or blank or trim_flood or trim_ebb or trip_flood or trip_ebb) evaluate(0.0, 0.0);

  // wake-ups for latencies, the refractory time and leak crossings
  initial begin
    forever begin
      if (wake_at < Never) begin
        fork
          #(wake_at - $realtime);
          @(rearm);
        join_any
        disable fork;
      end else begin
        @(rearm);
      end
      if ($realtime >= wake_at - Grid) evaluate(0.0, 0.0);
    end
  end

endmodule
