`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, each listed highest bit first
module tobex_cal_cosim (
    input  logic [ 3:0] pins_in,
    output logic [13:0] pins_out
);

  tobex_cal cal (
      .clk       (pins_in[3]),
      .reset     (pins_in[2]),
      .trip_flood(pins_in[1]),
      .trip_ebb  (pins_in[0]),
      .trim_flood(pins_out[13:9]),
      .trim_ebb  (pins_out[8:4]),
      .plate     (pins_out[3]),
      .amp_reset (pins_out[2]),
      .blank     (pins_out[1]),
      .cal_done  (pins_out[0])
  );

endmodule
