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
  input  logic       codes_changed,
  input  logic [5:0] coarse,
  input  logic [5:0] fine_count,
  input  logic [5:0] k_step,
  output logic       move,
  output logic [2:0] move_shift,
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

  localparam logic [2:0] MOVE_HOLD     = 3'd0;
  localparam logic [2:0] MOVE_UP_ONE   = 3'd1;
  localparam logic [2:0] MOVE_DOWN_ONE = 3'd7;

  // candidate moves: whole step up and down, half step up and down, rest of a hop
  localparam int CANDIDATES = 5;
  localparam int STEP_UP    = 0;
  localparam int STEP_DOWN  = 1;
  localparam int HALF_UP    = 2;
  localparam int HALF_DOWN  = 3;
  localparam int REST       = 4;

  logic [4:0]                         step_q;
  logic [4:0]                         step_d;
  logic [1:0]                         direction_q;
  logic [1:0]                         direction_d;
  logic signed [7:0]                  remaining_q;
  logic signed [7:0]                  remaining_d;
  logic [1:0]                         vote;
  logic                               reversal;
  logic                               settled_q;
  logic                               ready_q;
  logic [CANDIDATES-1:0][7:0]         target_d;
  logic [CANDIDATES-1:0][7:0]         target_q;
  logic                               decide;
  logic                               changing;
  logic                               hop;
  logic                               shift;
  logic [2:0]                         choice;
  logic signed [7:0]                  fine_now;
  logic signed [7:0]                  k_now;
  logic [4:0]                         half_step;
  logic [CANDIDATES-1:0][7:0]         offset;
  logic [CANDIDATES-1:0][2:0]         shift_d;
  logic [CANDIDATES-1:0][5:0]         fine_d;
  logic [CANDIDATES-1:0][7:0]         rest_d;
  logic [CANDIDATES-1:0]              off_end_d;
  logic [CANDIDATES-1:0][2:0]         shift_q;
  logic [CANDIDATES-1:0][5:0]         fine_q;
  logic [CANDIDATES-1:0][7:0]         rest_q;
  logic [CANDIDATES-1:0]              off_end_q;
  logic                               candidate_clk;

  assign vote     = lag_vote ? DIRECTION_UP : lead_vote ? DIRECTION_DOWN : DIRECTION_NONE;
  // The window one cycle before the first fresh one may still hold decisions
  // on the code before the move, which repeat the vote that made the move or,
  // mixed with new ones, give both sides. A clean vote the other way can only
  // come from the new code, so a reversal is taken from that window, a cycle
  // early.
  assign reversal = (direction_q != DIRECTION_NONE) && (vote != DIRECTION_NONE) && (vote != direction_q);
  assign fine_now = $signed({2'd0, fine_count});
  assign k_now    = $signed({2'd0, k_step});
  assign pending  = (remaining_q != 8'sd0);

  // Candidate moves. Every move the search can make next is worked out over
  // the two cycles before it, so a decision only selects one. The codes hold
  // for at least three cycles before a decision, and a decision waits while
  // the candidates were worked out from other codes, which delays only a hop
  // by two cycles and a decision after a write of K. Any edge that may change the
  // codes, K, the step or the rest of a hop counts as a change.
  assign half_step         = step_q >> 1;
  assign offset[STEP_UP]   = $signed({3'd0, step_q});
  assign offset[STEP_DOWN] = -$signed({3'd0, step_q});
  assign offset[HALF_UP]   = $signed({3'd0, half_step});
  assign offset[HALF_DOWN] = -$signed({3'd0, half_step});
  assign offset[REST]      = remaining_q;


  // A move that leaves the fine range crosses one tap with the fine code
  // shifted by K, and repeats while the rest of the offset still leaves the
  // range (only when K is below 16).
  // first half: the target of each candidate
  always_comb begin
    for (int index = 0; index < CANDIDATES; index++)
      target_d[index] = fine_now + $signed(offset[index]);
  end

  // second half: the tap it lands on
  always_comb begin
    for (int index = 0; index < CANDIDATES; index++) begin
      logic signed [7:0] target;
      logic signed [7:0] above;
      logic signed [7:0] below;
      logic [5:0]        landed;
      target = $signed(target_q[index]);
      above  = target - k_now;
      below  = target + k_now;
      if (target > FINE_MAX) begin
        landed           = (above > FINE_MAX) ? 6'd32 : 6'(above);
        shift_d[index]   = MOVE_UP_ONE;
        rest_d[index]    = (above > FINE_MAX) ? above - FINE_MAX : 8'sd0;
        off_end_d[index] = (coarse >= 6'd62);
      end else if (target < 8'sd0) begin
        landed           = (below < 8'sd0) ? 6'd0 : 6'(below);
        shift_d[index]   = MOVE_DOWN_ONE;
        rest_d[index]    = (below < 8'sd0) ? below : 8'sd0;
        off_end_d[index] = (coarse <= 6'd1);
      end else begin
        landed           = 6'(target);
        shift_d[index]   = MOVE_HOLD;
        rest_d[index]    = 8'd0;
        off_end_d[index] = 1'b0;
      end
      fine_d[index] = landed;
    end
  end

  assign changing = codes_changed | decide | hop | launch | ~active;
  assign decide = active & (fresh | (early & reversal)) & ~busy & ready_q & (remaining_q == 8'sd0);
  assign hop    = active & ~busy & ready_q & (remaining_q != 8'sd0);

  // Decision rules. A no-vote before any direction is set means the held
  // code already lies in the dead zone, so the search ends at once. A no-vote
  // at a step of 8 or more keeps the direction but halves the step, which
  // bounds the overshoot past the zone, because each decision costs five
  // divided cycles (100 ns at 400 MHz).
  always_comb begin
    step_d      = step_q;
    direction_d = direction_q;
    shift       = 1'b0;
    choice      = 3'(REST);
    done        = 1'b0;

    if (decide) begin
      if (vote == DIRECTION_NONE) begin
        if (direction_q == DIRECTION_NONE || step_q <= END_STEP) begin
          done = 1'b1;
        end else begin
          shift  = 1'b1;
          choice = (direction_q == DIRECTION_UP) ? 3'(HALF_UP) : 3'(HALF_DOWN);
          step_d = half_step;
        end
      end else if (direction_q != DIRECTION_NONE && vote != direction_q) begin
        if (step_q <= REVERSAL_STEP) begin
          done = 1'b1;
        end else begin
          shift       = 1'b1;
          choice      = (vote == DIRECTION_UP) ? 3'(HALF_UP) : 3'(HALF_DOWN);
          step_d      = half_step;
          direction_d = vote;
        end
      end else begin
        shift       = 1'b1;
        choice      = (vote == DIRECTION_UP) ? 3'(STEP_UP) : 3'(STEP_DOWN);
        direction_d = vote;
      end
    end
  end

  // chosen move
  always_comb begin
    move        = 1'b0;
    run_off     = 1'b0;
    move_shift  = MOVE_HOLD;
    move_fine   = fine_count;
    remaining_d = remaining_q;

    if (hop || shift) begin
      if (off_end_q[choice]) begin
        run_off = 1'b1;
      end else begin
        move        = 1'b1;
        move_shift  = shift_q[choice];
        move_fine   = fine_q[choice];
        remaining_d = $signed(rest_q[choice]);
      end
    end

    if (!active)
      remaining_d = 8'sd0;
  end

  // Candidate clock. The candidates are read only while ready_q is set, and
  // then they already hold their sources' values, so their clock is stopped
  // there and outside a wake to save their clock power.
  clock_gate u_candidate_gate (
    .clk       (clk_div),
    .enable    (active & ~ready_q),
    .gated_clk (candidate_clk)
  );

  always_ff @(posedge candidate_clk or negedge rst_n) begin
    if (!rst_n) begin
      shift_q   <= '0;
      fine_q    <= '0;
      rest_q    <= '0;
      off_end_q <= '0;
      target_q  <= '0;
    end else begin
      shift_q   <= shift_d;
      fine_q    <= fine_d;
      rest_q    <= rest_d;
      off_end_q <= off_end_d;
      target_q  <= target_d;
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      settled_q <= 1'b0;
      ready_q   <= 1'b0;
    end else begin
      settled_q <= ~changing;
      ready_q   <= settled_q & ~changing;
    end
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
