// ------------------------------------------------------------------------------
// decision_sync.sv    Detector sampling, latch clear and settle blanking
// ------------------------------------------------------------------------------

module decision_sync (
  input  logic clk_div,
  input  logic rst_n,
  input  logic lead,
  input  logic lag,
  input  logic code_move,
  output logic pd_clear,
  output logic fresh,
  output logic early,
  output logic lead_vote,
  output logic lag_vote
);

  // Blanking after a move. The new code reaches the line three input periods
  // after the move edge, and its first decision follows a whole loop and the
  // detector's latency (3.3 ns) later. With the longest loops at ss (tap 59,
  // 11.25 ns at 800 MHz and 12.5 ns at 400 MHz) that is 18.3 and 23.3 ns. The
  // latch window of the second cycle after the move opens 16 input periods
  // (20 and 40 ns) after it, so the four decisions that leave the synchroniser
  // after a move are dropped and the first fresh one is consumed five edges
  // after the move.
  localparam logic [2:0] SETTLE_CYCLES = 3'd4;

  logic       lead_sync;
  logic       lag_sync;
  logic       pd_clear_q;
  logic [2:0] settle_q;
  logic [2:0] settle_d;

  // latch sampling
  bit_sync u_lead_sync (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .data_in  (lead),
    .data_out (lead_sync)
  );

  bit_sync u_lag_sync (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .data_in  (lag),
    .data_out (lag_sync)
  );

  // settle count
  always_comb begin
    if (code_move)
      settle_d = SETTLE_CYCLES;
    else if (settle_q != 3'd0)
      settle_d = settle_q - 3'd1;
    else
      settle_d = 3'd0;
  end

  // Each toggle clears the detector's latches just after the edge that sampled
  // them, so every sample holds exactly one cycle of decisions.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      pd_clear_q <= 1'b0;
      settle_q   <= SETTLE_CYCLES;
    end else begin
      pd_clear_q <= ~pd_clear_q;
      settle_q   <= settle_d;
    end
  end

  // votes
  assign pd_clear  = pd_clear_q;
  assign fresh     = (settle_q == 3'd0);
  assign early     = (settle_q == 3'd1);
  assign lead_vote = lead_sync & ~lag_sync;
  assign lag_vote  = lag_sync & ~lead_sync;

endmodule
