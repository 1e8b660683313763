// ------------------------------------------------------------------------------
// wake_search.sv    Halving search on the combined code after wake
// ------------------------------------------------------------------------------

module wake_search (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       launch,
  input  logic       active,
  input  logic       fresh,
  input  logic       early,
  input  logic       lead_vote,
  input  logic       lag_vote,
  input  logic       busy,
  input  logic [5:0] coarse,
  input  logic [5:0] fine_count,
  input  logic [5:0] k_step,
  output logic       move,
  output logic [5:0] move_coarse,
  output logic [5:0] move_fine,
  output logic       pending,
  output logic       done,
  output logic       run_off
);

  localparam logic [4:0] FIRST_STEP    = 5'd16;
  localparam logic [4:0] END_STEP      = 5'd4;
  localparam logic [4:0] REVERSAL_STEP = 5'd2;

  localparam logic [1:0] DIRECTION_NONE = 2'd0;
  localparam logic [1:0] DIRECTION_UP   = 2'd1;
  localparam logic [1:0] DIRECTION_DOWN = 2'd2;

  localparam logic signed [7:0] FINE_MAX = 8'sd32;

  logic [4:0]        step_q;
  logic [4:0]        step_d;
  logic [1:0]        direction_q;
  logic [1:0]        direction_d;
  logic signed [7:0] remaining_q;
  logic signed [7:0] remaining_d;
  logic [1:0]        vote;
  logic              reversal;
  logic              decide;
  logic              hop;
  logic              shift;
  logic [4:0]        shift_step;
  logic [1:0]        shift_direction;
  logic signed [7:0] offset;
  logic signed [7:0] fine_now;
  logic signed [7:0] k_now;
  logic signed [7:0] target;
  logic signed [7:0] landed;
  logic signed [7:0] landed_up;
  logic signed [7:0] landed_down;
  logic [5:0]        landed_code;

  assign vote     = lag_vote ? DIRECTION_UP : lead_vote ? DIRECTION_DOWN : DIRECTION_NONE;
  // The window one cycle before the first fresh one may still hold decisions
  // on the code before the move, which repeat the vote that made the move or,
  // mixed with new ones, give both sides. A clean vote the other way can only
  // come from the new code, so a reversal is taken from that window, a cycle
  // early.
  assign reversal = (direction_q != DIRECTION_NONE) && (vote != DIRECTION_NONE) && (vote != direction_q);
  assign decide   = active & (fresh | (early & reversal)) & ~busy & (remaining_q == 8'sd0);
  assign hop      = active & ~busy & (remaining_q != 8'sd0);
  assign fine_now = $signed({2'd0, fine_count});
  assign k_now    = $signed({2'd0, k_step});
  assign pending  = (remaining_q != 8'sd0);

  // Decision rules. A no-vote before any direction is set means the held
  // code already lies in the dead zone, so the search ends at once. A no-vote
  // at a step of 8 or more keeps the direction but halves the step, which
  // bounds the overshoot past the zone, because each decision costs five
  // divided cycles (100 ns at 400 MHz).
  always_comb begin
    step_d          = step_q;
    direction_d     = direction_q;
    shift           = 1'b0;
    shift_step      = step_q;
    shift_direction = direction_q;
    done            = 1'b0;

    if (decide) begin
      if (vote == DIRECTION_NONE) begin
        if (direction_q == DIRECTION_NONE || step_q <= END_STEP) begin
          done = 1'b1;
        end else begin
          shift      = 1'b1;
          shift_step = step_q >> 1;
          step_d     = step_q >> 1;
        end
      end else if (direction_q != DIRECTION_NONE && vote != direction_q) begin
        if (step_q <= REVERSAL_STEP) begin
          done = 1'b1;
        end else begin
          shift           = 1'b1;
          shift_step      = step_q >> 1;
          shift_direction = vote;
          step_d          = step_q >> 1;
          direction_d     = vote;
        end
      end else begin
        shift           = 1'b1;
        shift_direction = vote;
        direction_d     = vote;
      end
    end
  end

  // Move on the combined code. A move that leaves the fine range crosses one
  // tap with the fine code shifted by K, and repeats while the rest of the
  // offset still leaves the range (only when K is below 16).
  assign offset      = hop ? remaining_q :
                       (shift_direction == DIRECTION_UP) ? $signed({3'd0, shift_step}) :
                       -$signed({3'd0, shift_step});
  assign target      = fine_now + offset;
  assign landed_up   = (target - k_now > FINE_MAX) ? FINE_MAX : target - k_now;
  assign landed_down = (target + k_now < 8'sd0) ? 8'sd0 : target + k_now;
  assign landed      = (target > FINE_MAX) ? landed_up : (target < 8'sd0) ? landed_down : target;
  assign landed_code = landed[5:0];

  always_comb begin
    move        = 1'b0;
    run_off     = 1'b0;
    move_coarse = coarse;
    move_fine   = fine_count;
    remaining_d = remaining_q;

    if (hop || shift) begin
      if (target > FINE_MAX) begin
        if (coarse >= 6'd62) begin
          run_off = 1'b1;
        end else begin
          move        = 1'b1;
          move_coarse = coarse + 6'd1;
          move_fine   = landed_code;
          remaining_d = offset - (landed - fine_now + k_now);
        end
      end else if (target < 8'sd0) begin
        if (coarse <= 6'd1) begin
          run_off = 1'b1;
        end else begin
          move        = 1'b1;
          move_coarse = coarse - 6'd1;
          move_fine   = landed_code;
          remaining_d = offset - (landed - fine_now - k_now);
        end
      end else begin
        move        = 1'b1;
        move_fine   = landed_code;
        remaining_d = 8'sd0;
      end
    end

    if (!active)
      remaining_d = 8'sd0;
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      step_q      <= FIRST_STEP;
      direction_q <= DIRECTION_NONE;
      remaining_q <= 8'sd0;
    end else if (launch) begin
      step_q      <= FIRST_STEP;
      direction_q <= DIRECTION_NONE;
      remaining_q <= 8'sd0;
    end else begin
      step_q      <= step_d;
      direction_q <= direction_d;
      remaining_q <= remaining_d;
    end
  end

endmodule
