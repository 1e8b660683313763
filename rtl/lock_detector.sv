// ------------------------------------------------------------------------------
// lock_detector.sv    Lock flag on the combined code
// ------------------------------------------------------------------------------

module lock_detector (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        set_lock,
  input  logic        window_done,
  input  logic        step_up,
  input  logic        step_down,
  input  logic [11:0] combined_late,
  input  logic        coarse_end,
  output logic        locked,
  output logic        lost
);

  localparam logic [1:0] STABLE_WINDOWS = 2'd3;
  localparam logic [2:0] RUN_WINDOWS    = 3'd4;
  localparam int         DELAY          = 5;

  logic              locked_q;
  logic              locked_d;
  logic [2:0]        run_q;
  logic [2:0]        run_d;
  logic              run_up_q;
  logic              run_up_d;
  logic              clear;
  logic              settled;
  logic [DELAY-1:0]  enable_q;
  logic [DELAY-1:0]  window_q;
  logic [DELAY-1:0]  up_q;
  logic [DELAY-1:0]  down_q;
  logic [DELAY-1:0]  set_q;
  logic [DELAY-1:0]  clear_q;
  logic [11:0]       combined_q;
  logic [11:0]       combined_up_q;
  logic [11:0]       combined_down_q;
  logic [6:0]        sum_low;
  logic [5:0]        sum_high;
  logic [5:0]        sum_high_carry;
  logic [11:0]       sum;
  logic [11:0]       back_q;
  logic [11:0]       back_up_q;
  logic [11:0]       back_down_q;
  logic [11:0]       offset_q;
  logic [11:0]       offset_d;
  logic [1:0]        stable_q;
  logic [1:0]        stable_d;
  // code at the end of the window within one step of the reference
  function automatic logic within_one(input logic [11:0] offset, input logic up, input logic down);
    if (up)
      return (offset == 12'd0) || (offset == 12'd1) || (offset == 12'd2);
    else if (down)
      return (offset == 12'hffe) || (offset == 12'hfff) || (offset == 12'd0);
    else
      return (offset == 12'hfff) || (offset == 12'd0) || (offset == 12'd1);
  endfunction

  // Twelve-bit difference with the upper half formed for both borrows, since
  // a ripple over all twelve bits is longer than a divided cycle at the slow
  // corner.
  function automatic logic [11:0] difference(input logic [11:0] minuend, input logic [11:0] subtrahend);
    logic [6:0] low;
    logic [5:0] high;
    logic [5:0] high_borrow;
    low         = {1'b0, minuend[5:0]} - {1'b0, subtrahend[5:0]};
    high        = minuend[11:6] - subtrahend[11:6];
    high_borrow = minuend[11:6] - subtrahend[11:6] - 6'd1;
    return {low[6] ? high_borrow : high, low[5:0]};
  endfunction

  logic              late_enable;
  logic              late_window;
  logic              late_up;
  logic              late_down;
  logic              late_set;
  logic              late_clear;
  logic              near;
  logic              near_now;
  logic [11:0]       follow;
  logic [11:0]       reanchor;

  // ------------------------------------------------------------------------------
  // Flag and loss of lock, on time
  // ------------------------------------------------------------------------------
  // Only an unbroken run of windows that each move the code the same way
  // counts as loss of lock, because slow drift moves the code in one direction
  // too, but with idle windows in between. The reference below is kept DELAY
  // cycles late. Windows lie at least eight cycles apart, and a wake search
  // sets the flag at least eight cycles before the next window, so the late
  // offset and count of stable windows are the present ones at a window unless
  // the detector was cleared within DELAY cycles, which leaves the count at
  // zero and the flag low anyway.
  assign clear    = ~enable | coarse_end;
  assign settled  = (clear_q == '0) && (stable_q >= STABLE_WINDOWS - 2'd1);
  assign near_now = within_one(offset_q, step_up, step_down);

  always_comb begin
    run_d    = run_q;
    run_up_d = run_up_q;
    locked_d = locked_q;
    lost     = 1'b0;

    if (window_done) begin
      if (!(step_up | step_down))
        run_d = 3'd0;
      else if (run_q != 3'd0 && run_up_q == step_up)
        run_d = (run_q == RUN_WINDOWS) ? RUN_WINDOWS : run_q + 3'd1;
      else
        run_d = 3'd1;
      run_up_d = step_up;

      if (run_d == RUN_WINDOWS) begin
        locked_d = 1'b0;
        lost     = locked_q;
      end else if (settled && near_now)
        locked_d = 1'b1;
    end

    if (clear) begin
      run_d    = 3'd0;
      locked_d = 1'b0;
      lost     = 1'b0;
    end

    // lock from the end of the wake search
    if (set_lock) begin
      run_d    = 3'd0;
      locked_d = 1'b1;
    end
  end

  // ------------------------------------------------------------------------------
  // Reference, DELAY cycles late
  // ------------------------------------------------------------------------------
  // The reference is kept as its offset from the combined code. Tracking moves
  // the code only by its own steps, and a handoff leaves it unchanged, so any
  // other change comes from a new K or a learning run, and the reference
  // shifts with it while the detector is enabled. The offset then changes only
  // by the tracking steps. While the detector is disabled the reference holds
  // and the offset follows the change of the code, which the late copies of
  // the combined code give one cycle ahead.
  assign late_enable = enable_q[DELAY-1];
  assign late_window = window_q[DELAY-1];
  assign late_up     = up_q[DELAY-1];
  assign late_down   = down_q[DELAY-1];
  assign late_set    = set_q[DELAY-1];
  assign late_clear  = clear_q[DELAY-1];

  assign near = within_one(offset_q, late_up, late_down);

  // The sum for a disabled cycle is split in halves, with the upper half
  // formed for both carries, because it closes a loop on offset_q.
  assign sum_low        = {1'b0, offset_q[5:0]} + {1'b0, back_q[5:0]};
  assign sum_high       = offset_q[11:6] + back_q[11:6];
  assign sum_high_carry = offset_q[11:6] + back_q[11:6] + 6'd1;
  assign sum            = {sum_low[6] ? sum_high_carry : sum_high, sum_low[5:0]};

  // offset after a cycle without a new reference, and after a new one
  always_comb begin
    if (late_enable)
      follow = late_up ? offset_q - 12'd1 : late_down ? offset_q + 12'd1 : offset_q;
    else
      follow = sum;
    if (late_enable)
      reanchor = 12'd0;
    else
      reanchor = late_up ? back_up_q : late_down ? back_down_q : back_q;
  end

  always_comb begin
    offset_d = follow;
    stable_d = stable_q;

    if (late_window) begin
      if (near) begin
        if (stable_q != STABLE_WINDOWS)
          stable_d = stable_q + 2'd1;
      end else begin
        offset_d = reanchor;
        stable_d = 2'd0;
      end
    end

    if (late_clear)
      stable_d = 2'd0;

    if (late_set) begin
      offset_d = late_enable ? 12'd0 : back_q;
      stable_d = STABLE_WINDOWS;
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      locked_q    <= 1'b0;
      run_q       <= 3'd0;
      run_up_q    <= 1'b0;
      enable_q    <= '0;
      window_q    <= '0;
      up_q        <= '0;
      down_q      <= '0;
      set_q       <= '0;
      clear_q     <= '0;
      combined_q  <= 12'd0;
      combined_up_q   <= 12'd0;
      combined_down_q <= 12'd0;
      back_q      <= 12'd0;
      back_up_q   <= 12'd0;
      back_down_q <= 12'd0;
      offset_q    <= 12'd0;
      stable_q    <= 2'd0;
    end else begin
      locked_q    <= locked_d;
      run_q       <= run_d;
      run_up_q    <= run_up_d;
      enable_q    <= {enable_q[DELAY-2:0], enable};
      window_q    <= {window_q[DELAY-2:0], window_done};
      up_q        <= {up_q[DELAY-2:0], step_up};
      down_q      <= {down_q[DELAY-2:0], step_down};
      set_q       <= {set_q[DELAY-2:0], set_lock};
      clear_q     <= {clear_q[DELAY-2:0], clear};
      combined_q  <= combined_late;
      combined_up_q   <= combined_late + 12'd1;
      combined_down_q <= combined_late - 12'd1;
      back_q      <= difference(combined_q, combined_late);
      back_up_q   <= difference(combined_up_q, combined_late);
      back_down_q <= difference(combined_down_q, combined_late);
      offset_q    <= offset_d;
      stable_q    <= stable_d;
    end
  end

  assign locked = locked_q;

endmodule
