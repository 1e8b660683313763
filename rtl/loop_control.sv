// ------------------------------------------------------------------------------
// loop_control.sv    Loop modes, standby and wake, K at handoff
// ------------------------------------------------------------------------------

module loop_control (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       run,
  input  logic       load,
  input  logic       start,
  input  logic       standby,
  input  logic       request,
  input  logic       reg_ack,
  input  logic       k_written,
  input  logic       start_done,
  input  logic       start_fail,
  input  logic       start_k_update,
  input  logic [7:0] start_k_measured,
  input  logic       start_k_estimated,
  input  logic       wake_done,
  input  logic       wake_run_off,
  input  logic       wake_pending,
  input  logic       busy,
  input  logic       code_move,
  input  logic       move,
  input  logic       handoff,
  input  logic       run_off,
  input  logic       window_empty,
  input  logic       locked,
  input  logic       lost,
  output logic       launch_start,
  output logic       start_active,
  output logic       launch_wake,
  output logic       wake_active,
  output logic       track,
  output logic       lock_enable,
  output logic       set_lock,
  output logic       restart,
  output logic       k_update,
  output logic [7:0] k_measured,
  output logic       active,
  output logic       stby_ack,
  output logic       cal_fail
);

  localparam logic [2:0] MODE_IDLE    = 3'd0;
  localparam logic [2:0] MODE_START   = 3'd1;
  localparam logic [2:0] MODE_TRACK   = 3'd2;
  localparam logic [2:0] MODE_WAKE    = 3'd3;
  localparam logic [2:0] MODE_STANDBY = 3'd4;
  localparam logic [2:0] MODE_FAILED  = 3'd5;

  logic [2:0] mode_q;
  logic [2:0] mode_d;
  logic [2:0] resume_q;
  logic [2:0] resume_d;
  logic       standby_q;
  logic       standby_d;
  logic       cal_fail_q;
  logic       cal_fail_d;
  logic       k_known_q;
  logic       k_known_d;
  logic       codes_valid_q;
  logic       codes_valid_d;
  logic       learn_q;
  logic       learn_d;
  logic       estimated_q;
  logic       estimated_d;
  logic       quiet;
  logic       entry;
  logic       unsure;

  // Standby entry waits for a finished move, an empty vote window and the end
  // of any register handshake, so the gate never closes on a half-done access.
  assign quiet = ~busy & ~code_move & ~move & ~wake_pending;
  assign entry = standby & quiet & ~request & ~reg_ack &
                 (mode_q != MODE_TRACK || window_empty);

  always_comb begin
    mode_d        = mode_q;
    resume_d      = resume_q;
    standby_d     = standby_q;
    cal_fail_d    = cal_fail_q;
    k_known_d     = k_known_q;
    codes_valid_d = codes_valid_q | locked;
    learn_d       = learn_q;
    estimated_d   = estimated_q;
    launch_start  = 1'b0;
    launch_wake   = 1'b0;
    set_lock      = 1'b0;
    restart       = 1'b0;

    if (load) begin
      cal_fail_d    = 1'b0;
      k_known_d     = 1'b1;
      codes_valid_d = 1'b1;
      learn_d       = 1'b0;
      if (mode_q == MODE_STANDBY)
        resume_d = MODE_TRACK;
      else
        mode_d = MODE_TRACK;
    end else if (mode_q == MODE_STANDBY) begin
      if (!run)
        resume_d = MODE_IDLE;
      else if (start && resume_q == MODE_IDLE)
        resume_d = MODE_START;

      // wake
      if (!standby) begin
        mode_d       = resume_d;
        standby_d    = 1'b0;
        restart      = 1'b1;
        launch_start = (resume_d == MODE_START);
        launch_wake  = (resume_d == MODE_WAKE);
      end
    end else if (!run && mode_q != MODE_IDLE) begin
      mode_d  = MODE_IDLE;
      learn_d = 1'b0;
    end else if (entry) begin
      mode_d    = MODE_STANDBY;
      standby_d = 1'b1;
      learn_d   = 1'b0;
      if (mode_q == MODE_IDLE)
        resume_d = MODE_IDLE;
      else if ((mode_q == MODE_TRACK || mode_q == MODE_WAKE || learn_q) && codes_valid_q)
        resume_d = MODE_WAKE;
      else
        resume_d = MODE_START;
    end else begin
      case (mode_q)
        MODE_IDLE: begin
          if (run) begin
            mode_d       = MODE_START;
            launch_start = 1'b1;
          end
        end

        MODE_FAILED: begin
          if (start) begin
            mode_d       = MODE_START;
            launch_start = 1'b1;
          end
        end

        // A learning run that fails leaves tracking running, with cal_fail
        // as status. A host write of K ends the run, since K is then known.
        MODE_START: begin
          if (start_fail && learn_q) begin
            mode_d     = MODE_TRACK;
            cal_fail_d = 1'b1;
            k_known_d  = 1'b1;
            learn_d    = 1'b0;
          end else if (start_fail) begin
            mode_d     = MODE_FAILED;
            cal_fail_d = 1'b1;
          end else if (start_done || (learn_q && k_written)) begin
            mode_d  = MODE_TRACK;
            learn_d = 1'b0;
          end
          if (start_k_update && !start_k_estimated)
            k_known_d = 1'b1;
          if (start_k_update && start_k_estimated && !k_known_q)
            estimated_d = 1'b1;
        end

        // A handoff at a coarse end restarts the cold start, and a loss of
        // lock runs the wake search from the present codes. A handoff made
        // with an unmeasured K uses the register's K and hands the loop to the
        // cold start's learning run without a launch.
        MODE_TRACK: begin
          if (run_off) begin
            mode_d       = MODE_START;
            launch_start = 1'b1;
          end else if (lost) begin
            mode_d      = MODE_WAKE;
            launch_wake = 1'b1;
          end else if (handoff && !k_known_q) begin
            mode_d  = MODE_START;
            learn_d = 1'b1;
          end
        end

        MODE_WAKE: begin
          if (wake_run_off) begin
            mode_d       = MODE_START;
            launch_start = 1'b1;
          end else if (wake_done) begin
            mode_d   = MODE_TRACK;
            set_lock = 1'b1;
          end
        end

        default: ;
      endcase
    end

    // a host write of K counts as a measured K
    if (k_written)
      k_known_d = 1'b1;

    if (launch_start) begin
      cal_fail_d    = 1'b0;
      k_known_d     = 1'b0;
      codes_valid_d = 1'b0;
      learn_d       = 1'b0;
      estimated_d   = 1'b0;
    end

    if (mode_d == MODE_FAILED)
      codes_valid_d = 1'b0;
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      mode_q        <= MODE_IDLE;
      resume_q      <= MODE_IDLE;
      standby_q     <= 1'b0;
      cal_fail_q    <= 1'b0;
      k_known_q     <= 1'b0;
      codes_valid_q <= 1'b0;
      learn_q       <= 1'b0;
      estimated_q   <= 1'b0;
    end else begin
      mode_q        <= mode_d;
      resume_q      <= resume_d;
      standby_q     <= standby_d;
      cal_fail_q    <= cal_fail_d;
      k_known_q     <= k_known_d;
      codes_valid_q <= codes_valid_d;
      learn_q       <= learn_d;
      estimated_q   <= estimated_d;
    end
  end

  // The lock flag falls on the edge that enters standby, since clk_div stops
  // right after it. It falls at a handoff made with an estimated K, because
  // nothing bounds the estimate's error, and stays low through the learning
  // run. It stays low while cal_fail is raised, since handoffs may then move
  // the edge by more than the flag allows.
  assign unsure       = estimated_q & ~k_known_q & (learn_q | handoff);
  assign start_active = (mode_q == MODE_START);
  assign wake_active  = (mode_q == MODE_WAKE);
  assign track        = (mode_q == MODE_TRACK);
  assign lock_enable  = (mode_q == MODE_TRACK || learn_q) & ~entry & ~cal_fail_q & ~unsure;
  assign active       = ~standby_q;
  assign stby_ack     = standby_q;
  assign cal_fail     = cal_fail_q;

  // An estimate never replaces a K that the host wrote since the launch
  assign k_update   = start_k_update & ~(start_k_estimated & k_known_q);
  assign k_measured = start_k_measured;

endmodule
