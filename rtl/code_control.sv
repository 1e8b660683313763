// ------------------------------------------------------------------------------
// code_control.sv    Coarse and fine codes, moves, handoff and tap drive
// ------------------------------------------------------------------------------

module code_control (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        track,
  input  logic        step_up,
  input  logic        step_down,
  input  logic [5:0]  k_step,
  input  logic        wake,
  input  logic        preset,
  input  logic [5:0]  preset_coarse,
  input  logic [5:0]  preset_fine,
  input  logic        move,
  input  logic [2:0]  move_shift,
  input  logic [5:0]  move_fine,
  output logic        code_move,
  output logic        busy,
  output logic        handoff,
  output logic        handoff_up,
  output logic        run_off,
  output logic [5:0]  coarse,
  output logic [5:0]  fine_count,
  output logic [11:0] combined_late,
  output logic        coarse_end,
  output logic [4:0]  even,
  output logic [4:0]  odd,
  output logic        use_odd,
  output logic [5:0]  fine,
  output logic        load
);

  localparam logic [5:0] FINE_MAX   = 6'd32;
  localparam logic [5:0] COARSE_MAX = 6'd63;

  localparam logic [2:0] MOVE_UP_ONE   = 3'd1;
  localparam logic [2:0] MOVE_UP_TWO   = 3'd2;
  localparam logic [2:0] MOVE_DOWN_ONE = 3'd7;
  localparam logic [2:0] MOVE_DOWN_TWO = 3'd6;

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
  logic       flip_q;
  logic       flip_d;
  logic [5:0] flip_coarse_q;
  logic [5:0] flip_coarse_d;
  logic [5:0] flip_fine_q;
  logic [5:0] flip_fine_d;
  logic       flip_tracking_q;
  logic       flip_tracking_d;
  logic       load_q;
  logic       load_d;
  logic       started_q;
  logic [8:0]  product_low_q;
  logic [8:0]  product_high_q;
  logic [5:0]  fine_late_q;
  logic [11:0] product_q;
  logic [5:0]  fine_later_q;
  logic [11:0] combined_q;
  logic       top_end;
  logic       bottom_end;
  logic       at_limit;
  logic [5:0] next_tap;
  logic [5:0] handoff_fine;
  logic [5:0] tap_up;
  logic [5:0] tap_down;
  logic [5:0] tap_up_two;
  logic [5:0] tap_down_two;
  logic [4:0] even_up;
  logic [4:0] even_down;
  logic [4:0] odd_up;
  logic [4:0] odd_down;
  logic       move_up;
  logic       move_one;
  logic       move_two;
  logic [5:0] move_tap;
  logic [5:0] preset_fine_clamped;
  logic [4:0] preset_index;
  logic       preset_odd;
  logic [4:0] move_index;
  logic       move_odd;
  logic [4:0] next_index;
  logic       next_odd;

  // Choice between two neighbours of a code. It is written as gates rather
  // than a multiplexer, because Yosys's resource sharing would otherwise
  // merge the two adders behind one adder after the late select.
  function automatic logic [5:0] either(input logic pick, input logic [5:0] first, input logic [5:0] second);
    return (first & {6{pick}}) | (second & {6{~pick}});
  endfunction

  // handoff conditions
  assign top_end      = (fine_q == FINE_MAX);
  assign bottom_end   = (fine_q == 6'd0);
  assign next_tap     = either(top_end, tap_up, tap_down);
  assign handoff_fine = top_end ? fine_q - k_step : fine_q + k_step;
  assign at_limit     = top_end ? (coarse_q >= COARSE_MAX - 6'd1) : (coarse_q <= 6'd1);

  // Requested move. The sequencers give the tap as a shift of at most two from
  // the present one, so its arithmetic is done on registers only.
  assign tap_up              = coarse_q + 6'd1;
  assign tap_down            = coarse_q - 6'd1;
  assign tap_up_two          = coarse_q + 6'd2;
  assign tap_down_two        = coarse_q - 6'd2;
  assign even_up             = even_q + 5'd1;
  assign even_down           = even_q - 5'd1;
  assign odd_up              = odd_q + 5'd1;
  assign odd_down            = odd_q - 5'd1;
  assign move_up             = ~move_shift[2];
  assign move_one            = (move_shift == MOVE_UP_ONE) || (move_shift == MOVE_DOWN_ONE);
  assign move_two            = (move_shift == MOVE_UP_TWO) || (move_shift == MOVE_DOWN_TWO);
  assign move_tap            = either(move_up, tap_up, tap_down);
  assign preset_fine_clamped = (preset_fine > FINE_MAX) ? FINE_MAX : preset_fine;

  // tree index and parity of a tap
  assign preset_index = preset_coarse[5:1];
  assign preset_odd   = preset_coarse[0];
  assign move_index   = move_tap[5:1];
  assign move_odd     = ~coarse_q[0];
  assign next_index   = next_tap[5:1];
  assign next_odd     = next_tap[0];

  // Code update. A one-tap move takes two edges: the idle tree is pointed at
  // the new tap first, then use_odd flips together with the coarse and fine
  // codes. A two-tap stride keeps the selected tree and moves both tree
  // indices, so the idle tree stays next to the selected tap and the select's
  // retiming clock keeps running.
  always_comb begin
    coarse_d        = coarse_q;
    fine_d          = fine_q;
    even_d          = even_q;
    odd_d           = odd_q;
    use_odd_d       = use_odd_q;
    flip_d          = 1'b0;
    flip_coarse_d   = flip_coarse_q;
    flip_fine_d     = flip_fine_q;
    flip_tracking_d = 1'b0;
    code_move       = 1'b0;
    handoff         = 1'b0;
    run_off         = 1'b0;

    if (preset) begin
      coarse_d  = preset_coarse;
      fine_d    = preset_fine_clamped;
      even_d    = preset_index;
      odd_d     = preset_index;
      use_odd_d = preset_odd;
      code_move = 1'b1;
    end else if (flip_q) begin
      use_odd_d = ~use_odd_q;
      coarse_d  = flip_coarse_q;
      fine_d    = flip_fine_q;
      code_move = 1'b1;
      handoff   = flip_tracking_q;
    end else if (move && move_one) begin
      flip_d        = 1'b1;
      flip_coarse_d = move_tap;
      flip_fine_d   = move_fine;
      if (move_odd)
        odd_d = move_index;
      else
        even_d = move_index;
    end else if (move) begin
      fine_d    = move_fine;
      code_move = 1'b1;
      if (move_two) begin
        coarse_d = either(move_up, tap_up_two, tap_down_two);
        even_d   = 5'(either(move_up, {1'b0, even_up}, {1'b0, even_down}));
        odd_d    = 5'(either(move_up, {1'b0, odd_up}, {1'b0, odd_down}));
      end
    end else if (track && step_up && fine_q != FINE_MAX) begin
      fine_d    = fine_q + 6'd1;
      code_move = 1'b1;
    end else if (track && step_down && fine_q != 6'd0) begin
      fine_d    = fine_q - 6'd1;
      code_move = 1'b1;
    end else if (track && (top_end || bottom_end)) begin
      if (at_limit) begin
        run_off = 1'b1;
      end else begin
        flip_d          = 1'b1;
        flip_coarse_d   = next_tap;
        flip_fine_d     = handoff_fine;
        flip_tracking_d = 1'b1;
        if (next_odd)
          odd_d = next_index;
        else
          even_d = next_index;
      end
    end
  end

  // Load toggle. The tap select samples it on one retiming edge and captures
  // use_odd and the fine bus on a later one, so it flips on the edge that
  // launches a new bus. The first edge after reset and the wake edge flip it
  // too, because the tap select's flops have no reset and may have missed the
  // last toggle while the line was stopped.
  assign load_d = load_q ^ ((use_odd_d != use_odd_q) | (fine_d != fine_q) | ~started_q | wake);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      coarse_q        <= 6'd0;
      fine_q          <= 6'd0;
      even_q          <= 5'd0;
      odd_q           <= 5'd0;
      use_odd_q       <= 1'b0;
      flip_q          <= 1'b0;
      flip_coarse_q   <= 6'd0;
      flip_fine_q     <= 6'd0;
      flip_tracking_q <= 1'b0;
      load_q          <= 1'b0;
      started_q       <= 1'b0;
    end else begin
      coarse_q        <= coarse_d;
      fine_q          <= fine_d;
      even_q          <= even_d;
      odd_q           <= odd_d;
      use_odd_q       <= use_odd_d;
      flip_q          <= flip_d;
      flip_coarse_q   <= flip_coarse_d;
      flip_fine_q     <= flip_fine_d;
      flip_tracking_q <= flip_tracking_d;
      load_q          <= load_d;
      started_q       <= 1'b1;
    end
  end

  // Twelve-bit sum with the upper half formed for both carries
  function automatic logic [11:0] sum(input logic [11:0] first, input logic [11:0] second);
    logic [6:0] low;
    logic [5:0] high;
    logic [5:0] high_carry;
    low        = {1'b0, first[5:0]} + {1'b0, second[5:0]};
    high       = first[11:6] + second[11:6];
    high_carry = first[11:6] + second[11:6] + 6'd1;
    return {low[6] ? high_carry : high, low[5:0]};
  endfunction

  // Combined code for the lock detector, three cycles late. The two halves of
  // the product, their sum and the fine code take a cycle each, because
  // together they are longer than a divided cycle at the slow corner.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      product_low_q  <= 9'd0;
      product_high_q <= 9'd0;
      fine_late_q    <= 6'd0;
      product_q      <= 12'd0;
      fine_later_q   <= 6'd0;
      combined_q     <= 12'd0;
    end else begin
      product_low_q  <= {6'd0, coarse_q[2:0]} * {3'd0, k_step};
      product_high_q <= {6'd0, coarse_q[5:3]} * {3'd0, k_step};
      fine_late_q    <= fine_q;
      product_q      <= sum({product_high_q, 3'd0}, {3'd0, product_low_q});
      fine_later_q   <= fine_late_q;
      combined_q     <= sum(product_q, {6'd0, fine_later_q});
    end
  end

  // Fine bus. Bits 0 to 4 carry codes 0 to 31 in binary with weights 1 to 16,
  // and code 32 also sets bit 5, a second unit of weight 1.
  assign fine = fine_q[5] ? 6'b111111 : {1'b0, fine_q[4:0]};

  // outputs
  assign busy       = flip_q | (track & (top_end | bottom_end));
  assign handoff_up = flip_coarse_q > coarse_q;
  assign coarse     = coarse_q;
  assign fine_count = fine_q;
  assign combined_late = combined_q;
  assign coarse_end = (coarse_q == 6'd0) || (coarse_q == COARSE_MAX);
  assign even       = even_q;
  assign odd        = odd_q;
  assign use_odd    = use_odd_q;
  assign load       = load_q;

endmodule
