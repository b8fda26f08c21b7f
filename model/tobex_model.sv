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
  localparam int Scalars = 18;
  localparam int Parameters = Scalars + 64;
  localparam int Flood = 0;
  localparam int Ebb = 1;

  // Deadlines are rounded up to the 1 ps grid of the timescale, and a deadline
  // within one grid step counts as reached, so no wake-up can repeat at zero delay.
  localparam realtime Grid = 0.001;

  // The leak and the lag act on an increment as if it had arrived evenly since the
  // previous write of charge_c, over at most SpreadNs. A source written at least that
  // often then leaks and lags exactly as a smooth one, and a lone step keeps all but
  // SpreadNs / (2 tau) of itself, about 1e-5.
  localparam realtime SpreadNs = 20.0e3;

  // roots are bracketed to 10 fs
  localparam realtime Resolution = 1.0e-5;

  // Past this many lag time constants the lag term is below 1e-30 of itself, and a
  // crossing is the leak's alone.
  localparam real LagSpan = 70.0;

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

  // Without a parameter file the lag, the reset time constant and the integrals are
  // zero, so that charge arriving in reset is lost and a comparator trips exactly its
  // latency after its comparison. The logic testbench sets its decision times that way.
  real amp_lag_us = 0.0;
  real reset_us = 0.0;
  real flood_integral_mv_us = 0.0;
  real ebb_integral_mv_us = 0.0;

  // DAC voltage at each code, straight until a file is loaded
  real flood_dac_mv[32] = '{
      0.0, 3.3, 6.6, 9.9, 13.2, 16.5, 19.8, 23.1, 26.4, 29.7, 33.0, 36.3, 39.6, 42.9, 46.2, 49.5,
      52.8, 56.1, 59.4, 62.7, 66.0, 69.3, 72.6, 75.9, 79.2, 82.5, 85.8, 89.1, 92.4, 95.7, 99.0, 102.3};
  real ebb_dac_mv[32] = '{
      0.0, 3.3, 6.6, 9.9, 13.2, 16.5, 19.8, 23.1, 26.4, 29.7, 33.0, 36.3, 39.6, 42.9, 46.2, 49.5,
      52.8, 56.1, 59.4, 62.7, 66.0, 69.3, 72.6, 75.9, 79.2, 82.5, 85.8, 89.1, 92.4, 95.7, 99.0, 102.3};

  // A testbench may give the slope of charge_c from its next write on, in fC/ns.
  // The model then carries that current exactly between writes, and a write adds only
  // what the slope did not bring. It must change together with a write of charge_c.
  real charge_rate = 0.0;

  // amplifier, q and its lagged output u, and the current i since the last write
  logic in_reset = 1'b1;
  real held_fc = 0.0;
  real lagged_mv = 0.0;
  real current_fc_per_ns = 0.0;
  realtime held_at = 0.0;
  real last_charge_c = 0.0;
  realtime last_charge_at = 0.0;
  logic last_plate = 1'bx;

  // comparators, by side: level, overdrive above zero, its integral, decision and output
  real flood_threshold_mv, ebb_threshold_mv;
  real level_mv[2];
  logic over[2] = '{1'b0, 1'b0};
  real area[2] = '{0.0, 0.0};
  logic decided[2] = '{1'b0, 1'b0};
  realtime decided_at[2] = '{0.0, 0.0};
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

  // threshold charge, the DAC's own voltages between the thresholds at codes 0, 16 and 31
  function automatic real between(input real at_low, input real at_high, input real dac_low,
                                  input real dac_high, input real dac_code);
    return at_low + (at_high - at_low) * (dac_code - dac_low) / (dac_high - dac_low);
  endfunction

  function automatic real flood_threshold_fc(input logic [4:0] code);
    if (code <= 5'd16)
      return between(flood_fc_code0, flood_fc_code16, flood_dac_mv[0], flood_dac_mv[16], flood_dac_mv[code]);
    return between(flood_fc_code16, flood_fc_code31, flood_dac_mv[16], flood_dac_mv[31], flood_dac_mv[code]);
  endfunction

  function automatic real ebb_threshold_fc(input logic [4:0] code);
    if (code <= 5'd16)
      return between(ebb_fc_code0, ebb_fc_code16, ebb_dac_mv[0], ebb_dac_mv[16], ebb_dac_mv[code]);
    return between(ebb_fc_code16, ebb_fc_code31, ebb_dac_mv[16], ebb_dac_mv[31], ebb_dac_mv[code]);
  endfunction

  function automatic real side_sign(input int side);
    return side == Flood ? 1.0 : -1.0;
  endfunction

  // 1 - exp(-s / tau) and s - tau (1 - exp(-s / tau)), by their series where s << tau.
  // Over a step of picoseconds on the leak's seconds the direct forms lose every digit,
  // and a ramp's overdrive is the small difference of two such terms.
  function automatic real rise(input real s, input real tau);
    real y;
    if (tau <= 0.0) return 1.0;
    y = s / tau;
    return y < 1.0e-4 ? y * (1.0 - y / 2.0 + y * y / 6.0) : 1.0 - $exp(-y);
  endfunction

  function automatic real settle(input real s, input real tau);
    real y;
    if (tau <= 0.0) return s;
    y = s / tau;
    return y < 1.0e-4 ? s * y * (0.5 - y / 6.0 + y * y / 24.0) : s - tau * (1.0 - $exp(-y));
  endfunction

  // overdrive x(s) = x0 - a (1 - exp(-s / tau)) - b (1 - exp(-s / lag)) and its integral from 0
  function automatic real overdrive_at(input real x0, input real a, input real b, input real tau,
                                       input real lag, input real s);
    return x0 - a * rise(s, tau) - b * rise(s, lag);
  endfunction

  function automatic real area_to(input real x0, input real a, input real b, input real tau,
                                  input real lag, input real s);
    return x0 * s - a * settle(s, tau) - b * settle(s, lag);
  endfunction

  // First s at which x leaves its state (above zero or not), or Never. x has at most
  // one extremum, so it is monotonic on each side of it. Beyond LagSpan lag time
  // constants only the leak term is left, whose crossing has a closed form.
  function automatic realtime first_change(input real x0, input real a, input real b, input real tau,
                                           input real lag, input logic above);
    real marks[2];
    real low, high, middle, turn, c;
    int count;
    c = x0 - a - b;
    if (!above && c + (a > 0.0 ? a : 0.0) + (b > 0.0 ? b : 0.0) <= 0.0) return Never;
    count = 0;
    if (lag > 0.0 && a * b < 0.0 && -b * tau / (a * lag) > 1.0) begin
      turn = $ln(-b * tau / (a * lag)) / (1.0 / lag - 1.0 / tau);
      if (turn < LagSpan * lag) begin
        marks[count] = turn;
        count++;
      end
    end
    if (lag > 0.0) begin
      marks[count] = LagSpan * lag;
      count++;
    end
    low = 0.0;
    for (int k = 0; k < count; k++) begin
      high = marks[k];
      if ((overdrive_at(x0, a, b, tau, lag, high) > 0.0) != above) begin
        while (high - low > Resolution) begin
          middle = 0.5 * (low + high);
          if ((overdrive_at(x0, a, b, tau, lag, middle) > 0.0) == above) low = middle;
          else high = middle;
        end
        return high;
      end
      low = high;
    end
    // leak alone, c + a exp(-s / tau) crosses zero where exp(-s / tau) = -c / a
    if (a == 0.0 || (c > 0.0) == above || -c / a <= 0.0 || -c / a >= 1.0) return Never;
    high = tau * $ln(-a / c);
    return high > low ? high + Resolution : low + Resolution;
  endfunction

  // first s at which the integral of x from 0 reaches needed, before limit, or Never
  function automatic realtime integral_reaches(input real x0, input real a, input real b,
                                               input real tau, input real lag, input real needed,
                                               input realtime limit);
    real low, high, middle;
    if (needed <= 0.0) return 0.0;
    high = lag > 0.0 ? lag : 1.0e3;
    while (high < limit && area_to(x0, a, b, tau, lag, high) < needed) high = 2.0 * high;
    if (high >= limit) begin
      if (limit >= Never || area_to(x0, a, b, tau, lag, limit) < needed) return Never;
      high = limit;
    end
    low = 0.0;
    while (high - low > Resolution) begin
      middle = 0.5 * (low + high);
      if (area_to(x0, a, b, tau, lag, middle) < needed) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  // leak time constant of the held charge's sign, or of the current's when nothing is held
  function automatic real leak_ns(input real held, input real current);
    return (held > 0.0 || (held == 0.0 && current > 0.0) ? leak_flood_s : leak_ebb_s) * 1.0e9;
  endfunction

  // Every input change and wake-up runs this one task. Times are in ns and
  // overdrive integrals in mV ns. Out of reset, with the current i and the leak's
  // tau, q(s) = i tau + (q - i tau) exp(-s / tau) and
  // u(s) = G i tau + slow exp(-s / tau) + fast exp(-s / lag), each carried forward as
  // its start less the share that has decayed.
  task evaluate(input real arriving_fc, input realtime spread_ns, input real rate);
    realtime now, next, change, reach, due;
    logic resetting, was_refractory, above;
    real tau, lag, span, target, slow, fast, leak_share, lag_share, x, needed, latency, a, b;
    logic output_level[2];
    now = $realtime;
    lag = amp_lag_us * 1.0e3;

    for (int pass = 0; pass < 2; pass++) begin
      // amplifier, brought forward in the state it was in; in reset q relaxes with the
      // reset time constant and u rests at zero
      resetting = amp_reset !== 1'b0 || refractory;
      span = now - held_at;
      if (in_reset) begin
        target = current_fc_per_ns * reset_us * 1.0e3;
        held_fc = held_fc - (held_fc - target) * rise(span, reset_us * 1.0e3);
        lagged_mv = 0.0;
      end else if (span > 0.0) begin
        tau = leak_ns(held_fc, current_fc_per_ns);
        target = current_fc_per_ns * tau;
        slow = gain_mv_per_fc * (held_fc - target) * tau / (tau - lag);
        fast = lagged_mv - gain_mv_per_fc * target - slow;
        for (int side = 0; side < 2; side++) begin
          if (over[side] && !decided[side])
            area[side] = area[side] + area_to(side_sign(side) * lagged_mv - level_mv[side],
                                              side_sign(side) * slow, side_sign(side) * fast, tau, lag, span);
        end
        held_fc = held_fc - (held_fc - target) * rise(span, tau);
        lagged_mv = lagged_mv - slow * rise(span, tau) - fast * rise(span, lag);
        // a wake-up at the held charge's zero crossing lands within rounding of zero
        if ($abs(held_fc) < 1.0e-9 * $abs(target)) held_fc = 0.0;
      end
      held_at = now;

      // a reset empties the feedback capacitor
      if (resetting && !in_reset) begin
        held_fc = 0.0;
        lagged_mv = 0.0;
      end
      in_reset = resetting;

      // an increment counts as having arrived evenly over the spread
      if (pass == 0) begin
        if (arriving_fc != 0.0) begin
          tau = resetting ? reset_us * 1.0e3 : leak_ns(held_fc, arriving_fc);
          leak_share = tau == 0.0 ? 0.0 : spread_ns > 0.0 ? tau / spread_ns * rise(spread_ns, tau) : 1.0;
          lag_share = resetting ? 0.0 : spread_ns > 0.0 ? settle(spread_ns, lag) / spread_ns : lag == 0.0 ? 1.0 : 0.0;
          held_fc = held_fc + arriving_fc * leak_share;
          lagged_mv = lagged_mv + gain_mv_per_fc * arriving_fc * leak_share * lag_share;
        end
        current_fc_per_ns = rate;
      end

      // comparators, the overdrive x = +-u - G Q(code) and its integral since it last became positive
      flood_threshold_mv = gain_mv_per_fc * flood_threshold_fc(trim_flood);
      ebb_threshold_mv = gain_mv_per_fc * ebb_threshold_fc(trim_ebb);
      level_mv[Flood] = flood_threshold_mv;
      level_mv[Ebb] = ebb_threshold_mv;
      output_level[Flood] = flood_output;
      output_level[Ebb] = ebb_output;
      for (int side = 0; side < 2; side++) begin
        needed = (side == Flood ? flood_integral_mv_us : ebb_integral_mv_us) * 1.0e3;
        latency = (side == Flood ? flood_latency_us : ebb_latency_us) * 1.0e3;
        x = side_sign(side) * lagged_mv - level_mv[side];
        above = x > 0.0;
        if (above != over[side]) begin
          over[side] = above;
          area[side] = 0.0;
          decided[side] = 1'b0;
        end
        // A trip falls at once, because the amplifier's reset returns both comparators
        // to idle within 2 us, which the refractory time already holds.
        if (!over[side]) output_level[side] = 1'b0;
        else if (!decided[side] && area[side] >= needed * (1.0 - 1.0e-9)) begin
          decided[side] = 1'b1;
          decided_at[side] = now;
        end
        if (over[side] && decided[side] && now >= decided_at[side] + latency - Grid)
          output_level[side] = 1'b1;
      end
      flood_output = output_level[Flood];
      ebb_output = output_level[Ebb];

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

    // next wake-up, at the held charge crossing zero, a pending trip, an overdrive
    // changing sign, an integral reaching its constant or the end of the refractory time
    next = Never;
    if (!in_reset) begin
      tau = leak_ns(held_fc, current_fc_per_ns);
      target = current_fc_per_ns * tau;
      slow = gain_mv_per_fc * (held_fc - target) * tau / (tau - lag);
      fast = lagged_mv - gain_mv_per_fc * target - slow;
      if (held_fc != 0.0 && target != 0.0 && (held_fc > 0.0) != (target > 0.0))
        next = now + tau * $ln((held_fc - target) / -target);
      for (int side = 0; side < 2; side++) begin
        needed = (side == Flood ? flood_integral_mv_us : ebb_integral_mv_us) * 1.0e3;
        latency = (side == Flood ? flood_latency_us : ebb_latency_us) * 1.0e3;
        x = side_sign(side) * lagged_mv - level_mv[side];
        a = side_sign(side) * slow;
        b = side_sign(side) * fast;
        change = first_change(x, a, b, tau, lag, over[side]);
        if (change < Never && now + change < next) next = now + change;
        if (over[side] && !decided[side]) begin
          reach = integral_reaches(x, a, b, tau, lag, needed - area[side], change);
          if (reach < Never && now + reach < next) next = now + reach;
        end
        due = decided_at[side] + latency;
        if (over[side] && decided[side] && output_level[side] !== 1'b1 && due < next) next = due;
      end
    end
    if (refractory && refractory_end > now + Grid && refractory_end < next) next = refractory_end;

    if (next < Never) next = $ceil(next / Grid) * Grid;
    if (next < now + Grid) next = $ceil((now + Grid) / Grid) * Grid;
    if (next != wake_at) begin
      wake_at = next;
      ->rearm;
    end
  endtask

  // parameter file
  function automatic string parameter_name(input int index);
    if (index >= Scalars + 32) return $sformatf("ebb_dac_mv_code%0d", index - Scalars - 32);
    if (index >= Scalars) return $sformatf("flood_dac_mv_code%0d", index - Scalars);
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
      13: return "leak_ebb_s";
      14: return "amp_lag_us";
      15: return "reset_us";
      16: return "flood_integral_mv_us";
      default: return "ebb_integral_mv_us";
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int index = 0; index < Parameters; index++) begin
      if (name == parameter_name(index)) return index;
    end
    return -1;
  endfunction

  task automatic set_parameter(input int index, input real value);
    if (index >= Scalars + 32) ebb_dac_mv[index - Scalars - 32] = value;
    else if (index >= Scalars) flood_dac_mv[index - Scalars] = value;
    else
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
        13: leak_ebb_s = value;
        14: amp_lag_us = value;
        15: reset_us = value;
        16: flood_integral_mv_us = value;
        default: ebb_integral_mv_us = value;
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
        || flood_latency_us < 0.0 || ebb_latency_us < 0.0 || amp_lag_us < 0.0 || reset_us < 0.0
        || flood_integral_mv_us < 0.0 || ebb_integral_mv_us < 0.0)
      $fatal(1, "tobex_model: %s holds a gain, leak or time out of range", path);
    for (int code = 1; code < 32; code++) begin
      if (flood_dac_mv[code] <= flood_dac_mv[code - 1] || ebb_dac_mv[code] <= ebb_dac_mv[code - 1])
        $fatal(1, "tobex_model: %s holds DAC voltages that do not rise with the code", path);
    end
  endtask

  initial begin
    string path;
    if ($value$plusargs("params=%s", path)) load_parameters(path);
    evaluate(0.0, 0.0, current_fc_per_ns);
  end

  // inputs, the charge beyond what the slope since the last write brought
  always @(charge_c or charge_rate) begin
    evaluate((charge_c - last_charge_c) * 1.0e15 - current_fc_per_ns * ($realtime - last_charge_at),
             $realtime - last_charge_at < SpreadNs ? $realtime - last_charge_at : SpreadNs, charge_rate);
    last_charge_c = charge_c;
    last_charge_at = $realtime;
  end

  // injector, plate falling is the ebb step and rising the flood step
  always @(plate) begin
    if (last_plate === 1'b1 && plate === 1'b0) evaluate(-injector_ebb_fc, 0.0, current_fc_per_ns);
    else if (last_plate === 1'b0 && plate === 1'b1) evaluate(injector_flood_fc, 0.0, current_fc_per_ns);
    else evaluate(0.0, 0.0, current_fc_per_ns);
    last_plate = plate;
  end

  always @(amp_reset or blank or trim_flood or trim_ebb or trip_flood or trip_ebb)
    evaluate(0.0, 0.0, current_fc_per_ns);

  // wake-ups for trips, overdrive crossings, integrals and the refractory time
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
      if ($realtime >= wake_at - Grid) evaluate(0.0, 0.0, current_fc_per_ns);
    end
  end

endmodule
