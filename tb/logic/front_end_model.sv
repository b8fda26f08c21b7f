`timescale 1ns / 1ps

module front_end_model (
    input  logic       plate,
    input  logic       amp_reset,
    input  logic [4:0] trim_flood,
    input  logic [4:0] trim_ebb,
    output logic       trip_flood,
    output logic       trip_ebb
);

  localparam real PollNs = 100.0;

  // code at which each threshold equals the injected charge
  real flood_point = 15.5;
  real ebb_point = 15.5;
  real inject_fc = 50.0;
  real lsb_fc = 50.0 / 31.0;
  real delay_ns = 2000.0;

  // forced comparator levels
  logic force_flood = 1'b0;
  logic force_ebb = 1'b0;
  logic forced_flood_level = 1'b0;
  logic forced_ebb_level = 1'b0;

  real  extra_fc = 0.0;
  logic base_plate = 1'b1;
  real  charge_fc;
  logic flood_raw, ebb_raw;
  logic flood_seen = 1'b0, ebb_seen = 1'b0;
  logic flood_comp = 1'b0, ebb_comp = 1'b0;
  real  flood_since = 0.0, ebb_since = 0.0;

  function automatic real threshold_fc(input real point, input logic [4:0] code);
    return inject_fc + (real'(code) - point) * lsb_fc;
  endfunction

  // charge arriving during a reset is lost
  always @(negedge amp_reset) begin
    base_plate = plate;
    extra_fc = 0.0;
  end

  task automatic add_charge(input real fc);
    if (amp_reset === 1'b0) extra_fc = extra_fc + fc;
  endtask

  // Comparators are polled, and an output follows only a level that has held
  // for delay_ns. A plate move inside an amplifier reset then leaves no glitch.
  always #(PollNs) begin
    if (amp_reset !== 1'b0) charge_fc = 0.0;
    else charge_fc = (real'(plate) - real'(base_plate)) * inject_fc + extra_fc;

    flood_raw = charge_fc > threshold_fc(flood_point, trim_flood);
    ebb_raw = -charge_fc > threshold_fc(ebb_point, trim_ebb);

    if (flood_raw !== flood_seen) begin
      flood_seen = flood_raw;
      flood_since = $realtime;
    end
    if (ebb_raw !== ebb_seen) begin
      ebb_seen = ebb_raw;
      ebb_since = $realtime;
    end
    if ($realtime - flood_since >= delay_ns) flood_comp = flood_seen;
    if ($realtime - ebb_since >= delay_ns) ebb_comp = ebb_seen;
  end

  assign trip_flood = force_flood ? forced_flood_level : flood_comp;
  assign trip_ebb = force_ebb ? forced_ebb_level : ebb_comp;

endmodule
