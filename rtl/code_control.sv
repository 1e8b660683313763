// ------------------------------------------------------------------------------
// code_control.sv    Coarse and fine codes, handoff and tap drive
// ------------------------------------------------------------------------------

module code_control (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        step_up,
  input  logic        step_down,
  input  logic [7:0]  k_value,
  input  logic        load,
  input  logic [5:0]  load_coarse,
  input  logic [5:0]  load_fine,
  output logic        code_move,
  output logic [5:0]  coarse,
  output logic [5:0]  fine_count,
  output logic [11:0] combined,
  output logic        coarse_end,
  output logic [4:0]  even,
  output logic [4:0]  odd,
  output logic        use_odd,
  output logic [31:0] fine
);

  localparam logic [5:0] FINE_MAX   = 6'd32;
  localparam logic [5:0] FINE_RESET = 6'd16;
  localparam logic [5:0] COARSE_MAX = 6'd63;

  logic [5:0] coarse_q;
  logic [5:0] coarse_d;
  logic [5:0] fine_q;
  logic [5:0] fine_d;
  logic [4:0] even_q;
  logic [4:0] even_d;
  logic [4:0] odd_q;
  logic [4:0] odd_d;
  logic       use_odd_q;
  logic       use_odd_d;
  logic       handoff_q;
  logic       handoff_d;
  logic       handoff_up_q;
  logic       handoff_up_d;
  logic [5:0] k_step;
  logic [5:0] next_tap;
  logic       top_end;
  logic       bottom_end;
  logic [4:0] load_index;
  logic       load_odd;
  logic [4:0] next_index;
  logic       next_odd;
  logic       k_large;
  logic [5:0] k_low;

  // Handoff step, clamped so that the fine code stays inside 0 to 32
  assign k_large = (k_value > {2'd0, FINE_MAX});
  assign k_low   = k_value[5:0];

  always_comb begin
    if (k_large)
      k_step = FINE_MAX;
    else if (k_low == 6'd0)
      k_step = 6'd1;
    else
      k_step = k_low;
  end

  // handoff conditions
  assign top_end    = (fine_q == FINE_MAX) && (coarse_q != COARSE_MAX);
  assign bottom_end = (fine_q == 6'd0) && (coarse_q != 6'd0);
  assign next_tap   = top_end ? coarse_q + 6'd1 : coarse_q - 6'd1;

  // tree index and parity of a tap
  assign load_index = load_coarse[5:1];
  assign load_odd   = load_coarse[0];
  assign next_index = next_tap[5:1];
  assign next_odd   = next_tap[0];

  // Code update. A handoff takes two edges: the idle tree is pointed at the
  // neighbouring tap first, then use_odd flips together with the coarse and
  // fine codes, so the combined code never changes across it.
  always_comb begin
    coarse_d     = coarse_q;
    fine_d       = fine_q;
    even_d       = even_q;
    odd_d        = odd_q;
    use_odd_d    = use_odd_q;
    handoff_d    = 1'b0;
    handoff_up_d = handoff_up_q;
    code_move    = 1'b0;

    if (load) begin
      coarse_d  = load_coarse;
      fine_d    = (load_fine > FINE_MAX) ? FINE_MAX : load_fine;
      even_d    = load_index;
      odd_d     = load_index;
      use_odd_d = load_odd;
      code_move = 1'b1;
    end else if (handoff_q) begin
      use_odd_d = ~use_odd_q;
      code_move = 1'b1;
      if (handoff_up_q) begin
        coarse_d = coarse_q + 6'd1;
        fine_d   = fine_q - k_step;
      end else begin
        coarse_d = coarse_q - 6'd1;
        fine_d   = fine_q + k_step;
      end
    end else if (enable && step_up && fine_q != FINE_MAX) begin
      fine_d    = fine_q + 6'd1;
      code_move = 1'b1;
    end else if (enable && step_down && fine_q != 6'd0) begin
      fine_d    = fine_q - 6'd1;
      code_move = 1'b1;
    end else if (enable && (top_end || bottom_end)) begin
      handoff_d    = 1'b1;
      handoff_up_d = top_end;
      if (next_odd)
        odd_d = next_index;
      else
        even_d = next_index;
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      coarse_q     <= 6'd0;
      fine_q       <= FINE_RESET;
      even_q       <= 5'd0;
      odd_q        <= 5'd0;
      use_odd_q    <= 1'b0;
      handoff_q    <= 1'b0;
      handoff_up_q <= 1'b0;
    end else begin
      coarse_q     <= coarse_d;
      fine_q       <= fine_d;
      even_q       <= even_d;
      odd_q        <= odd_d;
      use_odd_q    <= use_odd_d;
      handoff_q    <= handoff_d;
      handoff_up_q <= handoff_up_d;
    end
  end

  // thermometer fine code
  always_comb begin
    for (int i = 0; i < 32; i++)
      fine[i] = (fine_q > 6'(i));
  end

  // outputs
  assign coarse     = coarse_q;
  assign fine_count = fine_q;
  assign combined   = {6'd0, coarse_q} * {6'd0, k_step} + {6'd0, fine_q};
  assign coarse_end = (coarse_q == 6'd0) || (coarse_q == COARSE_MAX);
  assign even       = even_q;
  assign odd        = odd_q;
  assign use_odd    = use_odd_q;

endmodule
