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
  output logic lead_vote,
  output logic lag_vote
);

  // Blanking after a move. The sample taken at the move edge still belongs to
  // the old code and the next one mixes both codes (the path to the detector is
  // up to 3 ns), so the three decisions that leave the synchroniser after a move
  // are dropped. The first fresh one is consumed four edges after the move.
  localparam logic [1:0] SETTLE_CYCLES = 2'd3;

  logic       lead_sync;
  logic       lag_sync;
  logic       pd_clear_q;
  logic [1:0] settle_q;
  logic [1:0] settle_d;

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
    else if (settle_q != 2'd0)
      settle_d = settle_q - 2'd1;
    else
      settle_d = 2'd0;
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
  assign fresh     = (settle_q == 2'd0);
  assign lead_vote = lead_sync & ~lag_sync;
  assign lag_vote  = lag_sync & ~lead_sync;

endmodule
