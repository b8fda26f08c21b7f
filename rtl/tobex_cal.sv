`timescale 1ns / 1ps

module tobex_cal (
    input  logic       clk,
    input  logic       reset,
    input  logic       trip_flood,
    input  logic       trip_ebb,
    output logic [4:0] trim_flood,
    output logic [4:0] trim_ebb,
    output logic       plate,
    output logic       amp_reset,
    output logic       blank,
    output logic       cal_done
);

  typedef enum logic [1:0] {
    Settle,
    Trial,
    Final,
    Done
  } phase_t;

  // Slots 0 to 9 search from the msb, 10 and 11 check the loaded codes and
  // 12 and 13 the codes below them. Even slots are ebb trials, odd slots flood.
  localparam logic [3:0] FirstCheck = 4'd10;
  localparam logic [3:0] FirstBelow = 4'd12;
  localparam logic [3:0] LastSlot = 4'd13;
  localparam logic [4:0] ResetCode = 5'd16;
  localparam logic [4:0] TopCode = 5'd31;

  // the synchroniser takes the first two of the four settling cycles
  localparam logic [1:0] SettleEdges = 2'd2;

  logic [1:0] reset_pipe;
  logic       held;

  phase_t     phase, phase_next;
  logic [1:0] settle_count, settle_count_next;
  logic [3:0] slot, slot_next;
  logic       stepping, stepping_next;
  logic       second_pass, second_pass_next;
  logic       active_ebb, active_ebb_next;
  logic       active_flood, active_flood_next;
  logic       failed_ebb, failed_ebb_next;
  logic       failed_flood, failed_flood_next;
  logic [4:0] result_ebb, result_ebb_next;
  logic [4:0] result_flood, result_flood_next;
  logic [4:0] trim_ebb_next, trim_flood_next;
  logic       plate_next, request_next, blank_next, cal_done_next;

  logic       reset_request;
  logic       released;
  logic       sample_ebb, sample_flood;

  function automatic logic [4:0] candidate(input logic [2:0] round, input logic [4:0] result);
    return result | (5'b10000 >> round);
  endfunction

  // The code under test sits one below the candidate. The search then lands
  // on the first code that does not trip, and ends on 0 when even code 0 does not.
  function automatic logic [4:0] code_under_test(input logic [3:0] at,
                                                 input logic [4:0] result);
    if (at < FirstCheck) return candidate(at[3:1], result) - 5'd1;
    else if (at < FirstBelow) return result;
    else if (result == 5'd0) return 5'd0;
    else return result - 5'd1;
  endfunction

  // reset synchroniser
  always_ff @(posedge clk or posedge reset) begin
    if (reset) reset_pipe <= 2'b11;
    else reset_pipe <= {reset_pipe[0], 1'b0};
  end

  assign held = reset_pipe[1];

  // sequencer
  // always @* rather than always_comb, because Icarus warns about constant
  // selects inside always_comb
  always @* begin
    logic       flood_side;
    logic       tripped;
    logic [4:0] loaded;
    logic       check_failed;
    logic [4:0] next_slot;
    logic       start_trial, start_step, start_final, final_release, finish;

    phase_next = phase;
    settle_count_next = settle_count;
    slot_next = slot;
    stepping_next = stepping;
    second_pass_next = second_pass;
    active_ebb_next = active_ebb;
    active_flood_next = active_flood;
    failed_ebb_next = failed_ebb;
    failed_flood_next = failed_flood;
    result_ebb_next = result_ebb;
    result_flood_next = result_flood;
    trim_ebb_next = trim_ebb;
    trim_flood_next = trim_flood;
    plate_next = plate;
    request_next = reset_request;
    blank_next = blank;
    cal_done_next = cal_done;

    flood_side = slot[0];
    tripped = flood_side ? sample_flood : sample_ebb;
    loaded = flood_side ? result_flood : result_ebb;
    check_failed = 1'b0;
    next_slot = 5'd0;
    start_trial = 1'b0;
    start_step = 1'b0;
    start_final = 1'b0;
    final_release = 1'b0;
    finish = 1'b0;

    case (phase)
      Settle: begin
        if (settle_count == SettleEdges) begin
          slot_next = 4'd0;
          start_trial = 1'b1;
        end else begin
          settle_count_next = settle_count + 2'd1;
        end
      end

      Trial: begin
        if (!stepping) begin
          start_step = 1'b1;
        end else begin
          // decision from the sampled trip
          if (slot < FirstCheck) begin
            if (tripped) begin
              if (flood_side) result_flood_next = candidate(slot[3:1], result_flood);
              else result_ebb_next = candidate(slot[3:1], result_ebb);
            end
          end else if (slot < FirstBelow) begin
            check_failed = tripped && loaded != TopCode;
          end else begin
            check_failed = !tripped && loaded != 5'd0;
          end

          if (check_failed && !second_pass) begin
            if (flood_side) failed_flood_next = 1'b1;
            else failed_ebb_next = 1'b1;
          end

          // a side searched alone takes every second slot
          next_slot = {1'b0, slot} + ((active_ebb && active_flood) ? 5'd1 : 5'd2);
          if (next_slot <= {1'b0, LastSlot}) begin
            slot_next = next_slot[3:0];
            start_trial = 1'b1;
          end else if (!second_pass && (failed_ebb_next || failed_flood_next)) begin
            second_pass_next = 1'b1;
            active_ebb_next = failed_ebb_next;
            active_flood_next = failed_flood_next;
            if (failed_ebb_next) result_ebb_next = 5'd0;
            if (failed_flood_next) result_flood_next = 5'd0;
            slot_next = failed_ebb_next ? 4'd0 : 4'd1;
            start_trial = 1'b1;
          end else begin
            start_final = 1'b1;
          end
        end
      end

      Final: begin
        if (!stepping) final_release = 1'b1;
        else finish = 1'b1;
      end

      default: ;
    endcase

    // first trial cycle: amplifier in reset, plate at the start level
    if (start_trial) begin
      phase_next = Trial;
      stepping_next = 1'b0;
      request_next = 1'b1;
      plate_next = !slot_next[0];
      if (slot_next[0]) trim_flood_next = code_under_test(slot_next, result_flood_next);
      else trim_ebb_next = code_under_test(slot_next, result_ebb_next);
    end

    // second trial cycle: the step
    if (start_step) begin
      stepping_next = 1'b1;
      request_next = 1'b0;
      plate_next = slot[0];
    end

    // loaded codes, plate at rest, one more amplifier reset
    if (start_final) begin
      phase_next = Final;
      stepping_next = 1'b0;
      request_next = 1'b1;
      plate_next = 1'b1;
      trim_ebb_next = result_ebb_next;
      trim_flood_next = result_flood_next;
    end

    if (final_release) begin
      stepping_next = 1'b1;
      request_next = 1'b0;
    end

    if (finish) begin
      phase_next = Done;
      blank_next = 1'b0;
      cal_done_next = 1'b1;
    end
  end

  always_ff @(posedge clk or posedge held) begin
    if (held) begin
      phase <= Settle;
      settle_count <= 2'd0;
      slot <= 4'd0;
      stepping <= 1'b0;
      second_pass <= 1'b0;
      active_ebb <= 1'b1;
      active_flood <= 1'b1;
      failed_ebb <= 1'b0;
      failed_flood <= 1'b0;
      result_ebb <= 5'd0;
      result_flood <= 5'd0;
      trim_ebb <= ResetCode;
      trim_flood <= ResetCode;
      plate <= 1'b1;
      reset_request <= 1'b1;
      blank <= 1'b1;
      cal_done <= 1'b0;
    end else begin
      phase <= phase_next;
      settle_count <= settle_count_next;
      slot <= slot_next;
      stepping <= stepping_next;
      second_pass <= second_pass_next;
      active_ebb <= active_ebb_next;
      active_flood <= active_flood_next;
      failed_ebb <= failed_ebb_next;
      failed_flood <= failed_flood_next;
      result_ebb <= result_ebb_next;
      result_flood <= result_flood_next;
      trim_ebb <= trim_ebb_next;
      trim_flood <= trim_flood_next;
      plate <= plate_next;
      reset_request <= request_next;
      blank <= blank_next;
      cal_done <= cal_done_next;
    end
  end

  // amplifier reset release, half a cycle after each request
  always_ff @(negedge clk or posedge held) begin
    if (held) released <= 1'b0;
    else released <= reset_request && (phase == Trial || phase == Final);
  end

  // both terms come from flops on opposite clock edges, so the gate cannot glitch
  assign amp_reset = reset_request && !released;

  // first synchroniser stage, half a cycle after the step
  always_ff @(negedge clk or posedge held) begin
    if (held) begin
      sample_ebb <= 1'b0;
      sample_flood <= 1'b0;
    end else if (phase == Trial && stepping) begin
      sample_ebb <= trip_ebb;
      sample_flood <= trip_flood;
    end
  end

endmodule
