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

  typedef enum logic [2:0] {
    Settle,
    Trial,
    Wait,
    Final,
    Done
  } phase_t;

  // Slots 0 to 9 search from the msb, 10 and 11 check the loaded codes and
  // 12 and 13 the codes below them. Even slots are ebb trials, odd slots flood.
  localparam logic [3:0] FirstCheck = 4'd10;
  localparam logic [3:0] FirstBelow = 4'd12;
  localparam logic [3:0] LastEbb = 4'd12;
  localparam logic [3:0] LastSlot = 4'd13;
  localparam logic [4:0] ResetCode = 5'd16;
  localparam logic [4:0] TopCode = 5'd31;

  // falling edges after the reset synchroniser before the first release
  localparam logic [1:0] SettleEdges = 2'd3;

  logic [1:0] reset_pipe;
  logic       held;

  // sequencer and codes, falling edge
  phase_t     phase, phase_next;
  logic [1:0] settle_count, settle_count_next;
  logic [3:0] slot, slot_next;
  logic       second_pass, second_pass_next;
  logic       active_ebb, active_ebb_next;
  logic       active_flood, active_flood_next;
  logic       failed_ebb, failed_ebb_next;
  logic       failed_flood, failed_flood_next;
  logic [4:0] result_ebb, result_ebb_next;
  logic [4:0] result_flood, result_flood_next;
  logic [4:0] trim_ebb_next, trim_flood_next;
  logic       released, released_next;

  // plate, reset request and trip samples, rising edge
  logic       reset_request;
  logic       sample_ebb, sample_flood;

  logic       alone;
  logic [4:0] following;
  logic       pass_ends;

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

  // next slot of the pass, a side searched alone taking every second slot
  assign alone = !(active_ebb && active_flood);
  assign following = {1'b0, slot} + (alone ? 5'd2 : 5'd1);
  assign pass_ends = following > {1'b0, LastSlot};

  // sequencer
  // always @* rather than always_comb, because Icarus warns about constant
  // selects inside always_comb
  always @* begin
    logic       flood_side;
    logic       tripped;
    logic [4:0] loaded;
    logic       check_failed;
    logic       start_trial, start_final;

    phase_next = phase;
    settle_count_next = settle_count;
    slot_next = slot;
    second_pass_next = second_pass;
    active_ebb_next = active_ebb;
    active_flood_next = active_flood;
    failed_ebb_next = failed_ebb;
    failed_flood_next = failed_flood;
    result_ebb_next = result_ebb;
    result_flood_next = result_flood;
    trim_ebb_next = trim_ebb;
    trim_flood_next = trim_flood;
    released_next = 1'b0;

    flood_side = slot[0];
    tripped = flood_side ? sample_flood : sample_ebb;
    loaded = flood_side ? result_flood : result_ebb;
    check_failed = 1'b0;
    start_trial = 1'b0;
    start_final = 1'b0;

    case (phase)
      Settle: begin
        trim_ebb_next = code_under_test(4'd0, 5'd0);
        trim_flood_next = code_under_test(4'd1, 5'd0);
        if (settle_count == SettleEdges) begin
          slot_next = 4'd0;
          start_trial = 1'b1;
        end else begin
          settle_count_next = settle_count + 2'd1;
        end
      end

      // the edge after a release only ends the release
      Trial: begin
        if (!released) begin
          // decision, half a cycle after the sample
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

          // The side's code moves at once to its next trial, two and a half cycles ahead
          // in the interleaved search. It changes while the other side's trial is released,
          // which relies on the separate DAC references in vtoi. The last trial of a pass
          // loads the result, or the first code of its repeat.
          if (!flood_side) begin
            if (slot < LastEbb) trim_ebb_next = code_under_test(slot + 4'd2, result_ebb_next);
            else if (!second_pass && failed_ebb_next) trim_ebb_next = code_under_test(4'd0, 5'd0);
            else trim_ebb_next = result_ebb_next;
          end else begin
            if (slot < LastSlot) trim_flood_next = code_under_test(slot + 4'd2, result_flood_next);
            else if (!second_pass && failed_flood_next) trim_flood_next = code_under_test(4'd1, 5'd0);
            else trim_flood_next = result_flood_next;
          end

          // A side searched alone waits one more cycle in reset for its new code.
          if (!pass_ends) begin
            slot_next = following[3:0];
            if (alone) phase_next = Wait;
            else start_trial = 1'b1;
          end else if (!second_pass && (failed_ebb_next || failed_flood_next)) begin
            second_pass_next = 1'b1;
            active_ebb_next = failed_ebb_next;
            active_flood_next = failed_flood_next;
            if (failed_ebb_next) result_ebb_next = 5'd0;
            if (failed_flood_next) result_flood_next = 5'd0;
            if (failed_ebb_next) begin
              slot_next = 4'd0;
              start_trial = 1'b1;
            end else begin
              slot_next = 4'd1;
              phase_next = Wait;
            end
          end else begin
            start_final = 1'b1;
          end
        end
      end

      Wait: start_trial = 1'b1;

      Final: begin
        if (released) phase_next = Done;
      end

      default: ;
    endcase

    if (start_trial) begin
      phase_next = Trial;
      released_next = 1'b1;
    end

    if (start_final) begin
      phase_next = Final;
      released_next = 1'b1;
    end
  end

  always_ff @(negedge clk or posedge held) begin
    if (held) begin
      phase <= Settle;
      settle_count <= 2'd0;
      slot <= 4'd0;
      second_pass <= 1'b0;
      active_ebb <= 1'b1;
      active_flood <= 1'b1;
      failed_ebb <= 1'b0;
      failed_flood <= 1'b0;
      result_ebb <= 5'd0;
      result_flood <= 5'd0;
      trim_ebb <= ResetCode;
      trim_flood <= ResetCode;
      released <= 1'b0;
    end else begin
      phase <= phase_next;
      settle_count <= settle_count_next;
      slot <= slot_next;
      second_pass <= second_pass_next;
      active_ebb <= active_ebb_next;
      active_flood <= active_flood_next;
      failed_ebb <= failed_ebb_next;
      failed_flood <= failed_flood_next;
      result_ebb <= result_ebb_next;
      result_flood <= result_flood_next;
      trim_ebb <= trim_ebb_next;
      trim_flood <= trim_flood_next;
      released <= released_next;
    end
  end

  // Step on the rising edge after a release. One period later the trips are sampled,
  // the amplifier goes into reset and the plate takes the next trial's start level.
  always_ff @(posedge clk or posedge held) begin
    if (held) begin
      reset_request <= 1'b1;
      plate <= 1'b1;
      sample_ebb <= 1'b0;
      sample_flood <= 1'b0;
      blank <= 1'b1;
      cal_done <= 1'b0;
    end else begin
      case (phase)
        Trial: begin
          if (released) begin
            reset_request <= 1'b0;
            plate <= slot[0];
          end else begin
            sample_ebb <= trip_ebb;
            sample_flood <= trip_flood;
            reset_request <= 1'b1;
            plate <= pass_ends || !following[0];
          end
        end

        Wait: plate <= !slot[0];

        Final: begin
          if (released) reset_request <= 1'b0;
        end

        Done: begin
          blank <= 1'b0;
          cal_done <= 1'b1;
        end

        default: ;
      endcase
    end
  end

  // both terms come from flops on opposite clock edges, so the gate cannot glitch
  assign amp_reset = reset_request && !released;

endmodule
