// ------------------------------------------------------------------------------
// vote_filter.sv    Majority vote over a window of fresh decisions
// ------------------------------------------------------------------------------

module vote_filter (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       fresh,
  input  logic       lead_vote,
  input  logic       lag_vote,
  input  logic [3:0] threshold,
  output logic       window_done,
  output logic       window_empty,
  output logic       step_up,
  output logic       step_down
);

  localparam logic [2:0] LAST_DECISION = 3'd7;

  logic [2:0] count_q;
  logic [2:0] count_d;
  logic [3:0] lead_count_q;
  logic [3:0] lead_count_d;
  logic [3:0] lag_count_q;
  logic [3:0] lag_count_d;
  logic [3:0] lead_total;
  logic [3:0] lag_total;
  logic       lead_reached;
  logic       lead_reached_next;
  logic       lag_reached;
  logic       lag_reached_next;
  logic       lead_wins;
  logic       lag_wins;

  // Both outcomes of each count are compared before the decision arrives, so
  // the decision only selects one.
  assign lead_reached      = ({1'b0, lead_count_q} >= {1'b0, threshold});
  assign lead_reached_next = ({1'b0, lead_count_q} + 5'd1 >= {1'b0, threshold});
  assign lag_reached       = ({1'b0, lag_count_q} >= {1'b0, threshold});
  assign lag_reached_next  = ({1'b0, lag_count_q} + 5'd1 >= {1'b0, threshold});

  // window totals
  always_comb begin
    lead_total   = lead_count_q + {3'd0, fresh & lead_vote};
    lag_total    = lag_count_q + {3'd0, fresh & lag_vote};
    window_done  = enable & fresh & (count_q == LAST_DECISION);
    window_empty = (count_q == 3'd0);
    lead_wins    = (fresh & lead_vote) ? lead_reached_next : lead_reached;
    lag_wins     = (fresh & lag_vote) ? lag_reached_next : lag_reached;
    step_down    = window_done & lead_wins & ~lag_wins;
    step_up      = window_done & lag_wins & ~lead_wins;
  end

  // window state
  always_comb begin
    if (!enable || restart || window_done) begin
      count_d      = 3'd0;
      lead_count_d = 4'd0;
      lag_count_d  = 4'd0;
    end else if (fresh) begin
      count_d      = count_q + 3'd1;
      lead_count_d = lead_total;
      lag_count_d  = lag_total;
    end else begin
      count_d      = count_q;
      lead_count_d = lead_count_q;
      lag_count_d  = lag_count_q;
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      count_q      <= 3'd0;
      lead_count_q <= 4'd0;
      lag_count_q  <= 4'd0;
    end else begin
      count_q      <= count_d;
      lead_count_q <= lead_count_d;
      lag_count_q  <= lag_count_d;
    end
  end

endmodule
