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
  input  logic [11:0] combined,
  input  logic        coarse_end,
  output logic        locked,
  output logic        lost
);

  localparam logic [1:0] STABLE_WINDOWS = 2'd3;
  localparam logic [2:0] RUN_WINDOWS    = 3'd4;

  logic        locked_q;
  logic        locked_d;
  logic [11:0] anchor_q;
  logic [11:0] anchor_d;
  logic [1:0]  stable_q;
  logic [1:0]  stable_d;
  logic [2:0]  run_q;
  logic [2:0]  run_d;
  logic        run_up_q;
  logic        run_up_d;
  logic        enabled_q;
  logic [11:0] expected_q;
  logic [11:0] after_window;
  logic [11:0] anchor;
  logic [11:0] distance;
  logic        moved;

  // New reference. Tracking moves the combined code only by its own steps, and
  // a handoff leaves it unchanged, so any other change comes from a new K or a
  // learning run. The anchor then shifts by the same amount, which keeps the
  // flag and the count of stable windows.
  assign anchor = (enabled_q && combined != expected_q) ? anchor_q + (combined - expected_q) : anchor_q;

  // code at the end of the window
  always_comb begin
    if (step_up)
      after_window = combined + 12'd1;
    else if (step_down)
      after_window = combined - 12'd1;
    else
      after_window = combined;
    distance = (after_window > anchor) ? after_window - anchor : anchor - after_window;
    moved    = step_up | step_down;
  end

  // Window bookkeeping. Only an unbroken run of windows that each move the
  // code the same way counts as loss of lock, because slow drift moves the
  // code in one direction too, but with idle windows in between.
  always_comb begin
    anchor_d = anchor;
    stable_d = stable_q;
    run_d    = run_q;
    run_up_d = run_up_q;
    locked_d = locked_q;
    lost     = 1'b0;

    if (window_done) begin
      if (distance <= 12'd1) begin
        if (stable_q != STABLE_WINDOWS)
          stable_d = stable_q + 2'd1;
      end else begin
        anchor_d = after_window;
        stable_d = 2'd0;
      end

      if (!moved)
        run_d = 3'd0;
      else if (run_q != 3'd0 && run_up_q == step_up)
        run_d = (run_q == RUN_WINDOWS) ? RUN_WINDOWS : run_q + 3'd1;
      else
        run_d = 3'd1;
      run_up_d = step_up;

      if (run_d == RUN_WINDOWS) begin
        locked_d = 1'b0;
        lost     = locked_q;
      end else if (stable_d == STABLE_WINDOWS)
        locked_d = 1'b1;
    end

    if (!enable || coarse_end) begin
      stable_d = 2'd0;
      run_d    = 3'd0;
      locked_d = 1'b0;
      lost     = 1'b0;
    end

    // lock from the end of the wake search
    if (set_lock) begin
      anchor_d = combined;
      stable_d = STABLE_WINDOWS;
      run_d    = 3'd0;
      locked_d = 1'b1;
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      locked_q   <= 1'b0;
      anchor_q   <= 12'd0;
      stable_q   <= 2'd0;
      run_q      <= 3'd0;
      run_up_q   <= 1'b0;
      enabled_q  <= 1'b0;
      expected_q <= 12'd0;
    end else begin
      locked_q   <= locked_d;
      anchor_q   <= anchor_d;
      stable_q   <= stable_d;
      run_q      <= run_d;
      run_up_q   <= run_up_d;
      enabled_q  <= enable;
      expected_q <= after_window;
    end
  end

  assign locked = locked_q;

endmodule
