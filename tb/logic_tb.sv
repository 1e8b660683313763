// ------------------------------------------------------------------------------
// logic_tb.sv    Self-checking logic testbench around the model
// ------------------------------------------------------------------------------

`timescale 1ns/1fs

`ifndef LOGIC_LINE
`define LOGIC_LINE "tt"
`endif

module logic_tb;

  logic        clk_in = 1'b0;
  logic        clk_fb = 1'b0;
  logic        rst_n = 1'b0;
  logic        stby_req = 1'b0;
  logic        reg_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [7:0]  reg_wdata = 8'd0;
  real         drift_c = 0.0;
  logic        clk_out;
  logic        locked;
  logic        cal_fail;
  logic        stby_ack;
  logic        reg_ack;
  logic [7:0]  reg_rdata;
  logic [5:0]  coarse;
  logic [5:0]  fine_code;
  logic        clk_div;
  logic        lead;
  logic        lag;
  real         phase_error_ps;
  int          assertion_failures;

  aegdel_model dut (
    .clk_in             (clk_in),
    .clk_fb             (clk_fb),
    .rst_n              (rst_n),
    .stby_req           (stby_req),
    .reg_req            (reg_req),
    .reg_we             (reg_we),
    .reg_addr           (reg_addr),
    .reg_wdata          (reg_wdata),
    .drift_c            (drift_c),
    .clk_out            (clk_out),
    .locked             (locked),
    .cal_fail           (cal_fail),
    .stby_ack           (stby_ack),
    .reg_ack            (reg_ack),
    .reg_rdata          (reg_rdata),
    .coarse             (coarse),
    .fine_count         (fine_code),
    .clk_div            (clk_div),
    .lead               (lead),
    .lag                (lag),
    .phase_error_ps     (phase_error_ps),
    .assertion_failures (assertion_failures)
  );

  // ------------------------------------------------------------------------------
  // Clock, tree and line
  // ------------------------------------------------------------------------------
  // The cases reach the loop through the knobs, tasks and signals of this
  // section (period_ns, tree_ps, drift_ps, drift_c, error_ps, tap, fine_count).
  // The line is the model's, compiled with one parameter set (LOGIC_LINE), and
  // its delays are read back from the model to place lock points.

  localparam real DRIFT_STEP_C = 40.0;

  string line_set = `LOGIC_LINE;

  real period_ns     = 1.25;
  real tree_ps       = 400.0;
  real drift_ps      = 0.0;
  real drift_rate_ps = 0.0;
  real tree_delay_ns;
  real pin_error_ps;
  real error_ps;
  real dead_zone_ps;
  real offset_ps;
  real lead_edge_ps;
  real lag_edge_ps;
  int  tap;
  int  fine_count;

  // input clock
  always #(period_ns / 2.0) clk_in = ~clk_in;

  // The tree follows the die temperature in the ratio of the model's own tree,
  // and drift_ps adds to it as a change of the loop delay.
  always @(clk_out) begin
    tree_delay_ns = (tree_at_ps(drift_c) + drift_ps) / 1000.0;
    clk_fb <= #(tree_delay_ns) clk_out;
  end

  always @(posedge clk_in) drift_ps = drift_ps + drift_rate_ps / 8.0;

  // Errors as the model's detector last measured them at the pins, and
  // against the centre of its dead zone
  always @* begin
    tap          = int'(coarse);
    fine_count   = int'(fine_code);
    pin_error_ps = phase_error_ps;
    error_ps     = phase_error_ps - offset_ps;
  end

  initial begin
    #0.001;
    offset_ps    = dut.offset_ns * 1000.0;
    lead_edge_ps = dut.lead_side_ns * 1000.0;
    lag_edge_ps  = dut.lag_side_ns * 1000.0;
    dead_zone_ps = (dut.lead_side_ns > dut.lag_side_ns ? dut.lead_side_ns : dut.lag_side_ns) * 1000.0;
  end

  function automatic real at_drift(input real cold, input real nominal, input real hot, input real drift);
    if (drift >= 0.0)
      return nominal + (hot - nominal) * drift / DRIFT_STEP_C;
    else
      return nominal + (nominal - cold) * drift / DRIFT_STEP_C;
  endfunction

  // the model's own tree, which the model itself does not hold
  real tree_ns [0:2];

  initial tree_ns = `MODEL_TREE_NS;

  function automatic real tree_ratio(input real drift);
    return at_drift(tree_ns[0], tree_ns[1], tree_ns[2], drift) / tree_ns[1];
  endfunction

  function automatic real tree_at_ps(input real drift);
    return tree_ps * tree_ratio(drift);
  endfunction

  function automatic real fine_code_ps(input int code, input real drift);
    return 1000.0 * at_drift(dut.fine_ns[0][code], dut.fine_ns[1][code], dut.fine_ns[2][code], drift);
  endfunction

  // Fine delay at a fractional position, carried on at the mean step past either end
  function automatic real fine_at_ps(input real position, input real drift);
    int  code;
    real mean_step;
    mean_step = fine_code_ps(32, drift) / 32.0;
    if (position <= 0.0)
      return position * mean_step;
    if (position >= 32.0)
      return fine_code_ps(32, drift) + (position - 32.0) * mean_step;
    code = $rtoi($floor(position));
    return fine_code_ps(code, drift) + (position - code) * (fine_code_ps(code + 1, drift) - fine_code_ps(code, drift));
  endfunction

  function automatic real tap_at_ps(input int coarse_tap, input real drift);
    return 1000.0 * at_drift(dut.tap_ns[0][coarse_tap], dut.tap_ns[1][coarse_tap], dut.tap_ns[2][coarse_tap], drift);
  endfunction

  // clk_in to clk_out at a code
  function automatic real line_ps(input int coarse_tap, input real fine_position, input real drift);
    return 1000.0 * (at_drift(dut.receiver_ns[0], dut.receiver_ns[1], dut.receiver_ns[2], drift)
                   + at_drift(dut.select_ns[0], dut.select_ns[1], dut.select_ns[2], drift)
                   + at_drift(dut.buffer_ns[0], dut.buffer_ns[1], dut.buffer_ns[2], drift))
           + tap_at_ps(coarse_tap, drift) + fine_at_ps(fine_position, drift);
  endfunction

  function automatic real fold_ps(input real delay);
    real period_ps;
    period_ps = period_ns * 1000.0;
    return delay - period_ps * $floor(delay / period_ps + 0.5);
  endfunction

  // Largest fine step within two codes of the present one
  function automatic real fine_step_ps();
    real widest;
    widest = 0.0;
    for (int code = fine_count - 2; code < fine_count + 2; code++)
      if (code >= 0 && code < 32 && fine_code_ps(code + 1, drift_c) - fine_code_ps(code, drift_c) > widest)
        widest = fine_code_ps(code + 1, drift_c) - fine_code_ps(code, drift_c);
    return widest;
  endfunction

  function automatic real mean_fine_step_ps();
    return fine_code_ps(32, 0.0) / 32.0;
  endfunction

  // fine codes in the mean coarse step of the line
  function automatic real mean_k();
    return 32.0 * (tap_at_ps(63, 0.0) - tap_at_ps(0, 0.0)) / 63.0 / fine_code_ps(32, 0.0);
  endfunction

  function automatic int line_k();
    return $rtoi(mean_k() + 0.5);
  endfunction

  // Fine codes between a point at one tap and the same delay one tap below
  function automatic real local_k_at(input int coarse_tap, input real fine_position, input real drift);
    real target;
    real below;
    target = fine_at_ps(fine_position, drift) + tap_at_ps(coarse_tap, drift) - tap_at_ps(coarse_tap - 1, drift);
    below  = 0.0;
    while (below < 64.0 && fine_at_ps(below + 1.0, drift) <= target)
      below = below + 1.0;
    below = below + (target - fine_at_ps(below, drift)) / (fine_at_ps(below + 1.0, drift) - fine_at_ps(below, drift));
    return below - fine_position;
  endfunction

  function automatic real local_k(input int coarse_tap, input real fine_position);
    return local_k_at(coarse_tap, fine_position, 0.0);
  endfunction

  // Fine code where the cold start's binary search at a tap stops on the
  // present line and tree: from 16 in steps of 8, 4, 2, 1 and 1, ending on a
  // decision of neither side.
  function automatic int search_point(input int coarse_tap);
    int  code;
    int  step;
    real error;
    code = 16;
    step = 8;
    for (int decision = 0; decision < 5; decision++) begin
      error = fold_ps(line_ps(coarse_tap, code, drift_c) + tree_at_ps(drift_c) + drift_ps) - offset_ps;
      if (error <= lead_edge_ps && error >= -lag_edge_ps)
        return code;
      code = (error < 0.0) ? code + step : code - step;
      if (step > 1)
        step = step / 2;
    end
    return code;
  endfunction

  // Tree delay that puts the error against the zone centre at the given code,
  // kept between 0.3 ns and 0.3 ns plus a period, at the corner temperature
  task automatic place_error(input int coarse_tap, input real fine_position, input real error);
    real period_ps;
    real tree;
    drift_c   = 0.0;
    period_ps = period_ns * 1000.0;
    tree = error + offset_ps - line_ps(coarse_tap, fine_position, drift_c);
    tree = tree - period_ps * $floor((tree - 300.0) / period_ps);
    drift_ps = 0.0;
    tree_ps  = tree / tree_ratio(drift_c);
  endtask

  // lock point at a fractional tap, a fraction of that tap's own step
  task automatic place_lock(input real tap_position);
    int whole;
    whole = $rtoi($floor(tap_position));
    place_error(whole, 0.0, -(tap_position - whole) * (tap_at_ps(whole + 1, drift_c) - tap_at_ps(whole, drift_c)));
  endtask

  // lock point at a fractional fine position of a tap
  task automatic place_fine(input int coarse_tap, input real fine_position);
    place_error(coarse_tap, fine_position, 0.0);
  endtask

  // Temperature ramp in equal pieces, one a divided cycle. A loop change of
  // zero leaves the change to the model's own temperature coefficients.
  task automatic ramp(input real step_c, input real loop_change_ps, input int cycles);
    for (int piece = 0; piece < cycles; piece++) begin
      @(posedge clk_div);
      if (loop_change_ps == 0.0)
        drift_c = drift_c + step_c / cycles;
      else
        drift_loop(step_c / cycles, loop_change_ps / cycles);
    end
  endtask

  // Temperature step with the loop delay at the present code topped up to the
  // given change through the tree
  task automatic drift_loop(input real step_c, input real loop_change_ps);
    real before_ps;
    before_ps = line_ps(tap, fine_count, drift_c) + tree_at_ps(drift_c);
    drift_c   = drift_c + step_c;
    drift_ps  = drift_ps + loop_change_ps - (line_ps(tap, fine_count, drift_c) + tree_at_ps(drift_c) - before_ps);
  endtask

  // ------------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------------
  localparam int   MOVE_SPACING    = 12;
  localparam int   HANDOFF_DELAY   = 2;
  localparam real  LOCKED_ERROR_PS = 25.0;

  int  cycle = 0;
  int  last_move = -1000;
  int  last_change = -1000;
  int  ack_cycle = 0;
  int  last_step = -1000;
  int  steps = 0;
  int  widest_spacing = 0;
  int  handoffs_up = 0;
  int  handoffs_down = 0;
  int  errors = 0;
  int  lock_falls = 0;
  int  locked_error_cycles = 0;
  int  tap_jumps = 0;
  int  k_register;
  int  combined;
  bit  tracking = 1'b0;
  bit  one_tap_moves = 1'b0;
  bit  watch_locked_error = 1'b1;
  bit  own_drift = 1'b0;
  real rise_error_ps = 0.0;
  bit  was_locked = 1'b0;
  int  previous_tap = 0;
  int  previous_fine = 0;
  int  previous_combined = 0;
  logic [4:0] previous_even = 5'd0;
  logic [4:0] previous_odd = 5'd0;
  logic       previous_use_odd = 1'b0;

  // Edge moves and learning. Each change of the codes moves the next clk_out
  // edge by the line's change. A handoff made with an unmeasured K is kept
  // apart, and the first one records where K is learned.
  real widest_edge_ps = 0.0;
  real edge_limit_ps;
  real edge_excess_ps = 0.0;
  string edge_excess_at = "";
  real unmeasured_step_ps = 0.0;
  real edge_move_ps;
  int  unmeasured_handoffs = 0;
  int  learn_tap = -1;
  bit  learn_up = 1'b0;
  real learn_drift_c = 0.0;
  int  learn_start = 0;
  int  learn_cycles = 0;
  int  walk_k = -1;
  int  learn_end = 0;
  int  rise_cycle = -1;
  int  windows_after_learning = 0;
  int  rise_windows = 0;
  bit  handoff_locked = 1'b0;
  int  unknown_cycles = 0;
  bit  learning_now;
  bit  k_measured_now;

  task automatic clear_edges();
    widest_edge_ps      = 0.0;
    edge_excess_ps      = 0.0;
    unmeasured_step_ps  = 0.0;
    unmeasured_handoffs = 0;
    learn_tap           = -1;
    walk_k              = -1;
    rise_cycle          = -1;
  endtask

  always @* begin
    learning_now   = dut.u_logic.u_loop_control.learn_q;
    k_measured_now = dut.u_logic.u_loop_control.k_known_q;
  end

  // Only moves made while tracking or learning count, since the searches
  // move the codes by design.
  task automatic watch_edges();
    if (rst_n && (tap != previous_tap || fine_count != previous_fine) &&
        (dut.u_logic.u_loop_control.mode_q == 3'd2 || learning_now)) begin
      edge_move_ps = line_ps(tap, fine_count, drift_c) - line_ps(previous_tap, previous_fine, drift_c);
      if (edge_move_ps < 0.0)
        edge_move_ps = -edge_move_ps;
      if (tap != previous_tap && (tap - previous_tap == 1 || previous_tap - tap == 1) && !k_measured_now) begin
        unmeasured_handoffs++;
        $display("  handoff %0d to %0d with an unmeasured K %0d moved the edge by %0.1f ps",
                 previous_tap, tap, k_register, edge_move_ps);
        if (edge_move_ps > unmeasured_step_ps)
          unmeasured_step_ps = edge_move_ps;
        if (learn_tap < 0) begin
          learn_tap      = previous_tap;
          learn_up       = (tap > previous_tap);
          learn_drift_c  = drift_c;
          learn_start    = cycle;
          handoff_locked = locked;
        end
      end else begin
        if (edge_move_ps > widest_edge_ps)
          widest_edge_ps = edge_move_ps;
        edge_limit_ps = fine_gap_ps(fine_count, drift_c);
        if (fine_gap_ps(previous_fine, drift_c) > edge_limit_ps)
          edge_limit_ps = fine_gap_ps(previous_fine, drift_c);
        if (edge_move_ps - edge_limit_ps > edge_excess_ps) begin
          edge_excess_ps = edge_move_ps - edge_limit_ps;
          edge_excess_at = $sformatf("%0d/%0d to %0d/%0d", previous_tap, previous_fine, tap, fine_count);
        end
      end
    end

    // K found by a learning run, also where it is refused
    if (rst_n && dut.u_logic.u_cold_start.learning && dut.u_logic.u_cold_start.k_update) begin
      walk_k       = int'(dut.u_logic.u_cold_start.k_learned);
      learn_cycles = cycle - learn_start;
      learn_end    = cycle;
      windows_after_learning = 0;
    end

    // no unknown output once reset is released
    if (rst_n && (^{locked, cal_fail, stby_ack, reg_ack, reg_rdata, coarse, fine_code, clk_div}) === 1'bx) begin
      if (unknown_cycles == 0)
        fail($sformatf("unknown output: locked %b, cal_fail %b, stby_ack %b, reg_ack %b, reg_rdata %b, coarse %b, fine %b",
                       locked, cal_fail, stby_ack, reg_ack, reg_rdata, coarse, fine_code));
      unknown_cycles++;
    end
  endtask

  task automatic fail(input string message);
    errors++;
    $display("  error at %t: %s", $time, message);
  endtask

  always @(posedge clk_div) cycle++;

  always @* begin
    k_register = int'(dut.u_logic.u_register_block.k_value_q);
    combined   = tap * k_register + fine_count;
  end

  // Outputs are compared on the falling edge, after every register settled
  always @(negedge clk_div) begin
    watch_edges();

    if (rst_n) begin
      // The idle tree must stay one tap from the selected one, otherwise the
      // select's retiming clock can stop.
      if (2 * dut.even - (2 * dut.odd + 1) != 1 && (2 * dut.odd + 1) - 2 * dut.even != 1)
        fail($sformatf("trees at taps %0d and %0d", 2 * dut.even, 2 * dut.odd + 1));

      if (one_tap_moves && tap != previous_tap && tap - previous_tap != 1 && previous_tap - tap != 1) begin
        tap_jumps++;
        fail($sformatf("tap jumped from %0d to %0d after lock", previous_tap, tap));
      end

      if (watch_locked_error && locked && (pin_error_ps > LOCKED_ERROR_PS || pin_error_ps < -LOCKED_ERROR_PS)) begin
        if (locked_error_cycles == 0)
          fail($sformatf("lock flag high at a phase error of %0.1f ps", pin_error_ps));
        locked_error_cycles++;
      end
    end

    if (tracking && tap != previous_tap) begin
      if (tap - previous_tap != 1 && previous_tap - tap != 1)
        fail($sformatf("tap moved from %0d to %0d", previous_tap, tap));
      if (combined != previous_combined)
        fail($sformatf("handoff changed the combined code from %0d to %0d", previous_combined, combined));
      if (dut.use_odd == previous_use_odd)
        fail("tap move did not cross trees");
      if (dut.use_odd && dut.odd != previous_odd)
        fail("odd tree was not set one cycle ahead of the flip");
      if (!dut.use_odd && dut.even != previous_even)
        fail("even tree was not set one cycle ahead of the flip");
      if (cycle - last_step != HANDOFF_DELAY)
        fail($sformatf("handoff %0d cycles after its step", cycle - last_step));
      if (tap > previous_tap)
        handoffs_up++;
      else
        handoffs_down++;
      last_move = cycle;
    end else if (tracking && fine_count != previous_fine && learning_now) begin
      last_move = cycle;
    end else if (tracking && fine_count != previous_fine) begin
      if (fine_count - previous_fine != 1 && previous_fine - fine_count != 1)
        fail($sformatf("fine code jumped from %0d to %0d", previous_fine, fine_count));
      if (cycle - last_move < MOVE_SPACING)
        fail($sformatf("steps only %0d cycles apart", cycle - last_move));
      if (cycle - last_move > widest_spacing)
        widest_spacing = cycle - last_move;
      steps++;
      last_move = cycle;
      last_step = cycle;
    end

    if (tap != previous_tap || fine_count != previous_fine)
      last_change = cycle;

    if (was_locked && !locked)
      lock_falls++;
    if (!was_locked && locked) begin
      rise_cycle   = cycle;
      rise_windows = windows_after_learning;
    end
    if (dut.u_logic.window_done)
      windows_after_learning++;

    was_locked        = locked;
    previous_tap      = tap;
    previous_fine     = fine_count;
    previous_combined = combined;
    previous_even     = dut.even;
    previous_odd      = dut.odd;
    previous_use_odd  = dut.use_odd;
  end

  // phase against the zone centre where the lock flag rises
  always @(posedge locked) rise_error_ps = error_ps;

  // mode and code trace with +trace
  bit         trace = 1'b0;
  int         trace_tap = 0;
  int         trace_fine = 0;
  logic [2:0] trace_mode = 3'd0;
  logic       trace_locked = 1'b0;

  initial trace = $test$plusargs("trace");

  always @(negedge clk_div) begin
    if (trace && (tap != trace_tap || fine_count != trace_fine || locked != trace_locked ||
                  dut.u_logic.u_loop_control.mode_q != trace_mode))
      $display("  trace %t cycle %0d mode %0d tap %0d fine %0d K %0d locked %0b error %0.1f",
               $time, cycle, dut.u_logic.u_loop_control.mode_q, tap, fine_count, k_register, locked, error_ps);
    trace_tap  = tap;
    trace_fine = fine_count;
    trace_mode   = dut.u_logic.u_loop_control.mode_q;
    trace_locked = locked;
  end

  // ------------------------------------------------------------------------------
  // Register host
  // ------------------------------------------------------------------------------
  localparam int ACK_TIMEOUT_NS = 800;

  task automatic wait_ack(input logic level, output bit timed_out);
    int waited;
    waited = 0;
    while (reg_ack !== level && waited < ACK_TIMEOUT_NS) begin
      #1;
      waited++;
    end
    timed_out = (reg_ack !== level);
  endtask

  task automatic access(input logic write, input logic [2:0] address, input logic [7:0] data,
                        output logic [7:0] read_data);
    bit timed_out;
    #0.37;
    reg_we    = write;
    reg_addr  = address;
    reg_wdata = data;
    #1;
    reg_req = 1'b1;
    wait_ack(1'b1, timed_out);
    if (timed_out)
      fail($sformatf("no acknowledge for address %0d", address));
    ack_cycle = cycle;
    read_data = reg_rdata;
    #1;
    reg_req = 1'b0;
    wait_ack(1'b0, timed_out);
    if (timed_out)
      fail($sformatf("acknowledge for address %0d never dropped", address));
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    access(1'b1, address, data, ignored);
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    access(1'b0, address, 8'd0, data);
  endtask

  // ------------------------------------------------------------------------------
  // Case helpers
  // ------------------------------------------------------------------------------
  localparam real COLD_LOCK_LIMIT_US = 20.0;
  localparam real RELOCK_LIMIT_NS    = 1000.0;

  // A learned K must be within one code of the line's own K at the handoff
  localparam real LEARN_TOLERANCE    = 1.0;
  localparam real LEARN_LIMIT        = 1.5;
  localparam real RAMP_LOOP_PS       = 125.0;
  localparam int  RAMP_CYCLES        = 4000;
  localparam real ROUNDING_PS        = 0.001;

  int    cases = 0;
  int    failed_cases = 0;
  int    case_start_errors;
  int    case_start_assertions;
  string assertion_reason;
  string missed = "";

  task automatic begin_case(input string name);
    cases++;
    case_start_errors     = errors;
    case_start_assertions = assertion_failures;
    assertion_reason      = "";
    tracking              = 1'b0;
    one_tap_moves         = 1'b0;
    watch_locked_error    = 1'b1;
    own_drift             = 1'b0;
    $display("case %s", name);
  endtask

  // A case that must make the model's assertions fire says why
  task automatic expect_assertions(input string reason);
    assertion_reason = reason;
  endtask

  task automatic end_case(input string name);
    int fired;
    fired = assertion_failures - case_start_assertions;
    if (assertion_reason == "" && fired != 0)
      fail($sformatf("%0d model assertions failed", fired));
    else if (assertion_reason != "" && fired == 0)
      fail($sformatf("no model assertion failed, expected because %s", assertion_reason));
    else if (fired != 0)
      $display("  %0d model assertions failed, as expected because %s", fired, assertion_reason);
    if (errors != case_start_errors) begin
      failed_cases++;
      missed = {missed, " ", name};
      $display("case %s FAIL", name);
    end else begin
      $display("case %s PASS", name);
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_div);
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (!locked && waited < limit) begin
      wait_cycles(1);
      waited++;
    end
  endtask

  task automatic wait_cal_fail(input int limit, output int waited);
    waited = 0;
    while (!cal_fail && waited < limit) begin
      wait_cycles(1);
      waited++;
    end
  endtask

  task automatic wait_unlock(input int limit, output int waited);
    waited = 0;
    while (locked && waited < limit) begin
      wait_cycles(1);
      waited++;
    end
  endtask

  // The divided clock stops once stby_ack is up, so this wait counts time
  task automatic wait_standby(input int limit_cycles, output int waited);
    waited = 0;
    while (!stby_ack && waited < limit_cycles) begin
      #(8.0 * period_ns);
      waited++;
    end
  endtask

  // Holds the logic in reset, so that the lock flag is down while a case
  // changes the clock or the tree
  task automatic hold_reset();
    stby_req      = 1'b0;
    drift_rate_ps = 0.0;
    @(negedge clk_div);
    rst_n = 1'b0;
  endtask

  // Asynchronous reset for four divided cycles; the cold start then runs by itself
  task automatic reset_logic();
    stby_req = 1'b0;
    @(negedge clk_div);
    rst_n = 1'b0;
    wait_cycles(4);
    @(negedge clk_div);
    rst_n = 1'b1;
  endtask

  task automatic check_error(input real limit_ps, input string where);
    if (error_ps > limit_ps || error_ps < -limit_ps)
      fail($sformatf("%s: phase error %0.1f ps, limit %0.1f ps", where, error_ps, limit_ps));
  endtask

  // Cold start from reset. Checks the lock flag, its time, the phase error and
  // the headroom of the parked code, and reports the code and K.
  task automatic cold_lock(input string name, output int lock_cycles);
    real lock_us;
    reset_logic();
    wait_lock(3000, lock_cycles);
    lock_us = lock_cycles * 8.0 * period_ns / 1000.0;
    if (!locked) begin
      fail($sformatf("%s: no lock flag in %0d cycles (cal_fail %0b, tap %0d, fine %0d)",
                     name, lock_cycles, cal_fail, tap, fine_count));
    end else begin
      $display("  cold lock in %0d cycles, %0.2f us at %0.0f MHz: tap %0d, fine %0d, K %0d, error %0.1f ps",
               lock_cycles, lock_us, 1000.0 / period_ns, tap, fine_count, k_register, error_ps);
      if (lock_us > COLD_LOCK_LIMIT_US)
        fail($sformatf("cold lock took %0.2f us", lock_us));
    end
    if (cal_fail)
      fail("cal_fail raised");
    if (tap < 4 || tap > 59)
      fail($sformatf("parked at tap %0d, inside the four-tap headroom", tap));
    check_error(dead_zone_ps + fine_step_ps(), "at lock");
  endtask

  // A search that stops on a no-vote lands anywhere inside the dead zone, so a
  // measured K may be off by the zone's width in fine steps at each lock point.
  // The line's own K is taken at the first lock point the cold start found.
  task automatic check_k(input string where);
    real tolerance;
    real k_true;
    k_true    = local_k(int'(dut.u_logic.u_cold_start.lock_tap_q), dut.u_logic.u_cold_start.first_point_q);
    tolerance = 2.0 * dead_zone_ps / mean_fine_step_ps() + 1.0;
    if (k_register < k_true - tolerance || k_register > k_true + tolerance)
      fail($sformatf("K %0d %s, line has %0.1f", k_register, where, k_true));
    else
      $display("  K %0d %s, line has %0.1f", k_register, where, k_true);
  endtask

  // Fine position on the line whose delay is the target, at a temperature
  function automatic real fine_position_of(input real target, input real drift);
    real position;
    position = -64.0;
    while (position < 64.0 && fine_at_ps(position + 1.0, drift) <= target)
      position = position + 1.0;
    return position + (target - fine_at_ps(position, drift)) / (fine_at_ps(position + 1.0, drift) - fine_at_ps(position, drift));
  endfunction

  // The line's own K at the first handoff made with an unmeasured K: codes
  // between the old end code and the same delay on the new tap
  function automatic real k_at_learning();
    real old_ps;
    if (learn_up) begin
      old_ps = tap_at_ps(learn_tap, learn_drift_c) + fine_at_ps(32.0, learn_drift_c);
      return 32.0 - fine_position_of(old_ps - tap_at_ps(learn_tap + 1, learn_drift_c), learn_drift_c);
    end
    old_ps = tap_at_ps(learn_tap, learn_drift_c) + fine_at_ps(0.0, learn_drift_c);
    return fine_position_of(old_ps - tap_at_ps(learn_tap - 1, learn_drift_c), learn_drift_c);
  endfunction

  // End of a learning run, back in tracking
  task automatic wait_learned(input int limit, output int waited);
    waited = 0;
    while ((learning_now || dut.u_logic.u_loop_control.mode_q != 3'd2) && waited < limit) begin
      wait_cycles(1);
      waited++;
    end
    if (learning_now)
      fail("learning run did not end");
  endtask

  // Slow drift to the first handoff down, then its learning run and relock
  task automatic drift_to_learning(output int waited);
    start_watch();
    drift_rate_ps = mean_fine_step_ps() / 60.0;
    waited = 0;
    while (handoffs_down < 1 && waited < 4000) begin
      wait_cycles(1);
      waited++;
    end
    if (handoffs_down < 1)
      fail("no handoff");
    wait_learned(400, waited);
    wait_lock(5 * MOVE_SPACING, waited);
  endtask

  // Wider of the two fine steps next to a code
  function automatic real fine_gap_ps(input int code, input real drift);
    real below;
    real above;
    below = (code > 0) ? fine_code_ps(code, drift) - fine_code_ps(code - 1, drift) : 0.0;
    above = (code < 32) ? fine_code_ps(code + 1, drift) - fine_code_ps(code, drift) : 0.0;
    return (below > above) ? below : above;
  endfunction

  // K found by the learning run against the line's. It passes within one code,
  // or where the fine curve's steps differ, within one fine step of delay and
  // 1.5 codes.
  task automatic check_learned(input string where, output real k_line);
    real   miss_ps;
    real   step_ps;
    string direction;
    k_line = 0.0;
    if (learn_tap < 0) begin
      fail($sformatf("%s: no handoff with an unmeasured K", where));
    end else begin
      k_line = k_at_learning();
      miss_ps = fine_at_ps(learn_up ? 32.0 - walk_k : walk_k, learn_drift_c)
              - fine_at_ps(learn_up ? 32.0 - k_line : k_line, learn_drift_c);
      if (miss_ps < 0.0)
        miss_ps = -miss_ps;
      step_ps = fine_gap_ps(learn_up ? 32 - walk_k : walk_k, learn_drift_c);
      direction = "down";
      if (learn_up)
        direction = "up";
      $display("  K %0d learned %s (handoff %s from tap %0d at %0.1f C) in %0d cycles, %0.0f ns; line has %0.2f, %0.1f ps from it (step %0.1f ps)",
               walk_k, where, direction, learn_tap, learn_drift_c, learn_cycles,
               learn_cycles * 8.0 * period_ns, k_line, miss_ps, step_ps);
      if ((walk_k < k_line - LEARN_TOLERANCE || walk_k > k_line + LEARN_TOLERANCE) &&
          (miss_ps > step_ps + ROUNDING_PS || walk_k < k_line - LEARN_LIMIT || walk_k > k_line + LEARN_LIMIT))
        fail($sformatf("K %0d learned %s, line has %0.2f", walk_k, where, k_line));
    end
  endtask

  // Estimate of K after a cold start that measured none, with the bound it
  // was taken from
  task automatic show_estimate();
    $display("  K %0d estimated from a bound of %0d, at most %0d codes off",
             k_register, int'(dut.u_logic.u_cold_start.k_above),
             k_register - int'(dut.u_logic.u_cold_start.k_above));
  endtask

  // Lock flag at the first handoff with an unmeasured K. It holds through the
  // learning run, or it is low when the edge moves and rises once, after the
  // run, at the end of the third or fourth window. A first window that moves
  // the code from the reference kept from before the handoff starts the count.
  task automatic check_learn_flag(input bit hold, input string where);
    int rise_after;
    if (learn_tap < 0 || walk_k < 0) begin
      fail($sformatf("no learning run %s to judge the lock flag by", where));
      return;
    end
    if (hold) begin
      if (!handoff_locked || lock_falls != 0 || !locked)
        fail($sformatf("lock flag %0b at the handoff, %0d falls, %0b at the end %s, expected held",
                       handoff_locked, lock_falls, locked, where));
      else
        $display("  lock flag held through the handoff and learning run %s", where);
    end else begin
      rise_after = rise_cycle - learn_end;
      if (handoff_locked || lock_falls != 1 || !locked || rise_cycle < 0)
        fail($sformatf("lock flag %0b at the handoff, %0d falls, %0b at the end %s, expected one fall",
                       handoff_locked, lock_falls, locked, where));
      else if (rise_after <= 0 || rise_windows < 3 || rise_windows > 4)
        fail($sformatf("lock flag rose %0d cycles and %0d windows after the learning run", rise_after, rise_windows));
      else
        $display("  lock flag low at the handoff, high again %0d cycles and %0d windows after the learning run %s",
                 rise_after, rise_windows, where);
    end
  endtask

  // Every edge other than at a handoff with an unmeasured K within one fine
  // step, the wider of the steps next to the codes before and after the move
  task automatic check_edges(input string where);
    if (edge_excess_ps > ROUNDING_PS)
      fail($sformatf("%s: the edge at %s moved %0.1f ps more than one fine step there",
                     where, edge_excess_at, edge_excess_ps));
    else
      $display("  widest edge move %0.1f ps %s, none over one fine step", widest_edge_ps, where);
  endtask

  // tracking monitors and counts from here
  task automatic start_watch();
    tracking      = 1'b1;
    one_tap_moves = 1'b1;
    steps         = 0;
    handoffs_up   = 0;
    handoffs_down = 0;
    lock_falls    = 0;
    last_move     = cycle;
    clear_edges();
  endtask

  // Lock flag held and error small over a number of windows
  task automatic check_holds(input int windows);
    int falls_before;
    falls_before = lock_falls;
    wait_cycles(windows * MOVE_SPACING);
    if (!locked || lock_falls != falls_before)
      fail("lock flag did not hold");
    check_error(dead_zone_ps + fine_step_ps(), "while held");
  endtask

  // Resets the logic and stops it, so that the model's one-tap assertion is
  // not armed by an earlier lock, writes the line's K, then loads the code
  // through the override and tracks from it. The lock point is placed before.
  task automatic start_from(input int coarse_tap, input int fine_steps);
    tracking      = 1'b0;
    drift_rate_ps = 0.0;
    reset_logic();
    write_register(3'd0, 8'h00);
    write_register(3'd1, 8'(coarse_tap));
    write_register(3'd2, 8'(fine_steps));
    write_register(3'd3, 8'(line_k()));
    write_register(3'd0, 8'h03);
    last_move = ack_cycle;
    wait_cycles(2);
    if (tap != coarse_tap || fine_count != fine_steps)
      fail($sformatf("preset loaded %0d/%0d", tap, fine_count));
    steps          = 0;
    widest_spacing = 0;
    handoffs_up    = 0;
    handoffs_down  = 0;
    lock_falls     = 0;
    tracking       = 1'b1;
  endtask

  task automatic check_settled(input int expected_steps, input int quiet_cycles);
    int steps_before;
    check_error(dead_zone_ps, "settled");
    if (expected_steps >= 0 && steps != expected_steps)
      fail($sformatf("%0d steps, expected %0d", steps, expected_steps));
    steps_before = steps;
    wait_cycles(quiet_cycles);
    if (steps != steps_before)
      fail("code kept moving inside the dead zone");
  endtask

  // Standby with a temperature step and a change of the loop delay while the
  // gate is closed, then wake. Returns the time from the falling request to
  // the lock flag. With own_drift the loop changes by the model's own
  // temperature coefficients alone.
  task automatic standby_and_wake(input real step_c, input real drift_step_ps, input real hold_ns,
                                  output real relock_ns);
    int   waited;
    int   cycle_mark;
    int   held_tap;
    int   held_fine;
    real  wake_ns;
    stby_req = 1'b1;
    wait_standby(60, waited);
    if (!stby_ack)
      fail("stby_ack did not rise");
    #(20.0 * period_ns);
    if (dut.gate_en)
      fail("gate still enabled in standby");
    if (locked)
      fail("lock flag high in standby");
    held_tap   = tap;
    held_fine  = fine_count;
    cycle_mark = cycle;
    #(hold_ns / 2.0);
    if (own_drift)
      drift_c = drift_c + step_c;
    else
      drift_loop(step_c, drift_step_ps);
    #(hold_ns / 2.0);
    if (cycle != cycle_mark)
      fail("clk_div ran in standby");
    if (tap != held_tap || fine_count != held_fine)
      fail("codes moved in standby");
    stby_req = 1'b0;
    wake_ns  = $realtime;
    wait_lock(200, waited);
    relock_ns = $realtime - wake_ns;
    if (!locked)
      fail("no lock flag after wake");
    if (stby_ack)
      fail("stby_ack still high after wake");
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  logic [7:0] value;
  int         wait_count;
  int         lock_cycles;
  int         mark;
  int         lowest_tap;
  real        relock_ns;
  real        worst_relock_ns = 0.0;
  real        sweep_worst_ns;
  real        sweep_worst_ps;
  real        k_line;
  int         first_point;
  int         park_tap;
  int         anchor_gap;
  int         second_point;
  int         expected_tap;
  int         expected_k;
  int         combined_before;
  bit         timed_out;
  bit         calibration_failed;

  // Fine position at tap 14 two codes above the middle of 0 and 32 - K. The
  // loop then parks at tap 14 with K measured, low enough in the range that
  // the ramp below takes it through a handoff.
  function automatic real measured_position();
    return $floor((32.0 - mean_k()) / 2.0) + 2.0;
  endfunction

  // Cold lock at a fine position of tap 14, then the +40 C ramp with the loop
  // delay topped up to +125 ps, through at least one handoff. With K measured
  // at cold start every edge moves by at most one fine step and the lock flag
  // holds. With K unmeasured the first handoff uses the estimated K, learns K,
  // and every other edge keeps to one fine step. The flag falls at that
  // handoff unless the case expects it held (hold).
  task automatic warm_ramp(input string name, input real fine_position, input bit measured, input bit hold);
    int cycles;
    hold_reset();
    period_ns = 1.25;
    place_fine(14, fine_position);
    cold_lock(name, cycles);
    if (k_measured_now != measured)
      fail($sformatf("K %0d %s after cold start, expected %s", k_register,
                     k_measured_now ? "measured" : "unmeasured", measured ? "measured" : "unmeasured"));
    if (!measured)
      show_estimate();
    start_watch();
    ramp(DRIFT_STEP_C, RAMP_LOOP_PS, RAMP_CYCLES);
    wait_cycles(3 * MOVE_SPACING);
    $display("  %0d handoffs down and %0d up over +40 C and +%0.0f ps, ended at tap %0d, fine %0d, K %0d",
             handoffs_down, handoffs_up, RAMP_LOOP_PS, tap, fine_count, k_register);
    if (handoffs_down + handoffs_up < 1)
      fail("no handoff over the ramp");
    if (measured && (lock_falls != 0 || !locked))
      fail("lock flag fell over the ramp");
    if (cal_fail)
      fail("cal_fail raised over the ramp");
    if (!measured) begin
      check_learned("over the ramp", k_line);
      check_learn_flag(hold, "over the ramp");
      if (!k_measured_now || k_register != walk_k)
        fail($sformatf("learned K not taken (K %0d)", k_register));
      $display("  phase step at the handoff with the estimated K %0.1f ps (%0.1f fine steps of %0.1f ps)",
               unmeasured_step_ps, unmeasured_step_ps / mean_fine_step_ps(), mean_fine_step_ps());
    end else if (unmeasured_handoffs != 0) begin
      fail("handoff with an unmeasured K");
    end
    check_edges("over the ramp");
    check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after the ramp");
    tracking = 1'b0;
  endtask

  // Relock after standby with +40 C or -40 C and the loop change topped up to
  // 125 ps, from a cold lock that left K unmeasured
  task automatic relock_unmeasured(input real period, input real step_c, input real loop_change_ps);
    int cycles;
    hold_reset();
    one_tap_moves = 1'b0;
    period_ns     = period;
    place_fine(14, 12.0);
    cold_lock("unmeasured K", cycles);
    check_holds(2);
    if (k_measured_now)
      fail($sformatf("K %0d measured before standby", k_register));
    one_tap_moves = 1'b1;
    standby_and_wake(step_c, loop_change_ps, 2000.0, relock_ns);
    $display("  relock %0.0f ns at %0.0f MHz after %0.0f C and %0.0f ps with K %0d unmeasured, at tap %0d, fine %0d",
             relock_ns, 1000.0 / period_ns, step_c, loop_change_ps, k_register, tap, fine_count);
    if (relock_ns > RELOCK_LIMIT_NS)
      fail($sformatf("relock took %0.0f ns", relock_ns));
    if (relock_ns > worst_relock_ns && period_ns > 2.0)
      worst_relock_ns = relock_ns;
    check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
    check_holds(3);
  endtask

  // Cold lock with K unmeasured on a line with a large K, then warming through
  // the first handoff. A K above 30 is refused with cal_fail as status and
  // tracking running.
  task automatic learn_large_k(input string name, input real fine_position, input bit hold);
    int cycles;
    hold_reset();
    period_ns = 1.25;
    place_fine(14, fine_position);
    cold_lock(name, cycles);
    if (k_measured_now)
      fail($sformatf("K %0d measured at cold start", k_register));
    show_estimate();
    start_watch();
    ramp(DRIFT_STEP_C, RAMP_LOOP_PS, RAMP_CYCLES);
    wait_cycles(3 * MOVE_SPACING);
    check_learned("over the ramp", k_line);
    $display("  phase step at the handoff with the estimated K %0.1f ps (%0.1f fine steps)",
             unmeasured_step_ps, unmeasured_step_ps / mean_fine_step_ps());
    if (k_register != walk_k)
      fail($sformatf("learned K %0d not written (K %0d)", walk_k, k_register));
    if (walk_k > 30) begin
      if (handoff_locked != hold)
        fail($sformatf("lock flag %0b at the handoff, expected %0b", handoff_locked, hold));
      if (!cal_fail || locked)
        fail($sformatf("K %0d above 30 with cal_fail %0b and the lock flag %0b", walk_k, cal_fail, locked));
    end else if (cal_fail) begin
      fail($sformatf("K %0d refused", walk_k));
    end else begin
      check_learn_flag(hold, "over the ramp");
    end
    if (dut.u_logic.u_loop_control.mode_q != 3'd2)
      fail($sformatf("loop left tracking (mode %0d)", dut.u_logic.u_loop_control.mode_q));
    tracking = 1'b0;
  endtask

  // Wake after 40 C in standby on a long loop, the loop delay changing by the
  // model's own coefficients: to +40 C, back to the corner and on to -40 C.
  // The flag must rise within 1 us and with the phase inside the dead zone,
  // which a decision taken before the last move would not ensure.
  task automatic wake_long_loop(input real period, input int coarse_tap);
    real loop_ns;
    real step_c;
    hold_reset();
    period_ns = period;
    place_fine(coarse_tap, 16.0);
    loop_ns = (line_ps(coarse_tap, 16.0, 0.0) + tree_at_ps(0.0)) / 1000.0;
    $display("  loop of %0.2f ns, %0.0f periods at %0.0f MHz, tap %0d", loop_ns, loop_ns / period_ns,
             1000.0 / period_ns, coarse_tap);
    start_from(coarse_tap, 16);
    tracking = 1'b0;
    wait_lock(120, wait_count);
    if (!locked)
      fail("no lock flag before standby");
    check_holds(2);
    own_drift     = 1'b1;
    one_tap_moves = 1'b1;
    for (int leg = 0; leg < 3; leg++) begin
      step_c = (leg == 0) ? DRIFT_STEP_C : -DRIFT_STEP_C;
      standby_and_wake(step_c, 0.0, 2000.0, relock_ns);
      $display("  relock %0.0f ns at %0.0f C, at tap %0d, fine %0d; flag rose at %0.1f ps from the zone centre (zone %0.1f to %0.1f ps)",
               relock_ns, drift_c, tap, fine_count, rise_error_ps, -lag_edge_ps, lead_edge_ps);
      if (relock_ns > RELOCK_LIMIT_NS)
        fail($sformatf("relock took %0.0f ns at %0.0f C", relock_ns, drift_c));
      if (relock_ns > worst_relock_ns && period_ns > 2.0)
        worst_relock_ns = relock_ns;
      if (rise_error_ps > lead_edge_ps + ROUNDING_PS || rise_error_ps < -lag_edge_ps - ROUNDING_PS)
        fail($sformatf("lock flag rose at %0.1f ps from the zone centre, outside the dead zone", rise_error_ps));
      check_holds(3);
    end
  endtask

  // Cold start with the lock point at a fine position of tap 14, up to the
  // lock flag or cal_fail, whichever comes first
  task automatic short_range_start(input real fine_position, output bit failed_at_calibration);
    int waited;
    hold_reset();
    period_ns = 1.25;
    place_fine(14, fine_position);
    reset_logic();
    rise_cycle = -1;
    lock_falls = 0;
    waited = 0;
    while (!locked && !cal_fail && waited < 3000) begin
      wait_cycles(1);
      waited++;
    end
    failed_at_calibration = cal_fail;
    $display("  after %0d cycles: cal_fail %0b, locked %0b at tap %0d, fine %0d, f1 %0d, K %0d (bound %0d)",
             waited, cal_fail, locked, tap, fine_count, int'(dut.u_logic.u_cold_start.first_point_q),
             k_register, int'(dut.u_logic.u_cold_start.k_above));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #100;

    // ----------------------------------------------------------------------------
    // Cold start and calibration
    // ----------------------------------------------------------------------------

    // The point one period below the one at tap 14 is passed over and that
    // one is kept. Its fine code is near 2 at tap 14 and near 2 + K at tap 13,
    // where the loop must park, so that a drift of 16 ps needs no handoff.
    if (line_set == "tt") begin
      begin_case("cold_start_800");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 2.5);
      second_point = search_point(13);
      cold_lock("800 MHz", lock_cycles);
      if (tap != 13 || fine_count < second_point - 4)
        fail($sformatf("parked at %0d/%0d, expected tap 13 near fine %0d", tap, fine_count, second_point));
      check_k("after calibration");
      check_holds(3);
      tracking      = 1'b1;
      handoffs_up   = 0;
      handoffs_down = 0;
      lock_falls    = 0;
      last_move     = cycle;
      drift_rate_ps = 16.0 / 400.0;
      wait_cycles(400);
      drift_rate_ps = 0.0;
      wait_cycles(3 * MOVE_SPACING);
      if (handoffs_up + handoffs_down != 0 || lock_falls != 0 || !locked)
        fail($sformatf("%0d handoffs and %0d lock falls over a 16 ps drift",
                       handoffs_up + handoffs_down, lock_falls));
      check_error(dead_zone_ps + fine_step_ps(), "after 16 ps of drift");
      end_case("cold_start_800");

      // A lead at tap 0 continues through the wrap to the point between taps
      // 20 and 21. Its f1 at tap 20 leaves no room for the reset K above it,
      // so K is estimated halfway from f1 to 30 and left unmeasured.
      begin_case("cold_start_400_wrap");
      hold_reset();
      period_ns = 2.5;
      place_error(0, 0.0, 300.0);
      first_point = search_point(20);
      expected_k  = (first_point + int'(dut.u_logic.u_cold_start.K_MAX) + 1) / 2;
      cold_lock("400 MHz", lock_cycles);
      if (tap != 20)
        fail($sformatf("parked at tap %0d, expected 20", tap));
      if (first_point + int'(dut.u_logic.u_register_block.K_RESET) <= 32)
        fail($sformatf("f1 = %0d at tap 20 leaves room for the reset K", first_point));
      if (k_register != expected_k || k_measured_now)
        fail($sformatf("K %0d, expected %0d estimated from f1 = %0d and unmeasured (f1 + K does not fit)",
                       k_register, expected_k, first_point));
      check_holds(3);
      end_case("cold_start_400_wrap");

      // Lowest bracket that is kept: lag at tap 6, lead at tap 8. The loop
      // parks on whichever of the points at taps 7 and 6 is nearer fine 16,
      // on tap 6 at a tie.
      begin_case("lock_near_bottom");
      hold_reset();
      period_ns = 1.25;
      place_lock(7.3);
      first_point  = search_point(7);
      second_point = search_point(6);
      expected_tap = ((second_point > 16 ? second_point - 16 : 16 - second_point)
                      <= (first_point > 16 ? first_point - 16 : 16 - first_point)) ? 6 : 7;
      cold_lock("bottom", lock_cycles);
      if (tap != expected_tap)
        fail($sformatf("parked at tap %0d, expected %0d (fine %0d at tap 7, %0d at tap 6)",
                       tap, expected_tap, first_point, second_point));
      check_holds(3);
      end_case("lock_near_bottom");

      // a point at tap 5.2 is passed over for the one a period later
      begin_case("lock_bottom_passed");
      hold_reset();
      period_ns = 1.25;
      place_lock(5.2);
      cold_lock("passed", lock_cycles);
      if (tap < 13)
        fail($sformatf("parked at tap %0d below the next period", tap));
      check_holds(3);
      end_case("lock_bottom_passed");
    end

    // short coarse step: the kept point lies at tap 58.6
    if (line_set == "top") begin
      begin_case("lock_near_top");
      hold_reset();
      period_ns = 2.5;
      place_lock(58.6);
      cold_lock("top", lock_cycles);
      if (tap != 58)
        fail($sformatf("parked at tap %0d, expected 58", tap));
      check_holds(3);
      end_case("lock_near_top");
    end

    // L12: K of 28 and the first point at fine 10
    if (line_set == "k28") begin
      begin_case("calibration_k28_f10");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 10.0);
      cold_lock("K 28", lock_cycles);
      show_estimate();
      if (tap != 14 || fine_count != 10)
        fail($sformatf("parked at %0d/%0d, expected 14/10", tap, fine_count));
      if (k_measured_now)
        fail($sformatf("K %0d counted as measured; the search at c - 1 measured nothing", k_register));
      // drift to the first handoff, where K is learned with the lock flag low
      drift_to_learning(wait_count);
      check_learned("at the first handoff", k_line);
      check_learn_flag(1'b0, "at the first handoff");
      if (!k_measured_now || cal_fail || k_register != walk_k)
        fail($sformatf("learned K not taken (K %0d, cal_fail %0b)", k_register, cal_fail));
      // the second handoff moves no edge by more than one fine step
      widest_edge_ps = 0.0;
      lock_falls     = 0;
      wait_count = 0;
      while (handoffs_down < 2 && wait_count < 4000) begin
        wait_cycles(1);
        wait_count++;
      end
      wait_cycles(3 * MOVE_SPACING);
      if (handoffs_down < 2)
        fail("no second handoff");
      if (lock_falls != 0 || !locked)
        fail("lock flag fell at the second handoff");
      check_edges("after learning");
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after the second handoff");
      drift_rate_ps = 0.0;
      tracking      = 1'b0;
      end_case("calibration_k28_f10");

      // f1 + K does not fit, so K is learned at the first handoff, here upward
      begin_case("learn_k_up");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 24.0);
      cold_lock("K 28 high", lock_cycles);
      show_estimate();
      if (k_measured_now)
        fail($sformatf("K %0d counted as measured after calibration", k_register));
      start_watch();
      drift_rate_ps = -mean_fine_step_ps() / 60.0;
      wait_count = 0;
      while (handoffs_up < 1 && wait_count < 4000) begin
        wait_cycles(1);
        wait_count++;
      end
      if (handoffs_up < 1)
        fail("no handoff");
      wait_learned(400, wait_count);
      wait_lock(5 * MOVE_SPACING, wait_count);
      check_learned("at the first handoff", k_line);
      check_learn_flag(1'b0, "at the first handoff");
      widest_edge_ps = 0.0;
      lock_falls     = 0;
      wait_count = 0;
      while (handoffs_up < 2 && wait_count < 4000) begin
        wait_cycles(1);
        wait_count++;
      end
      wait_cycles(3 * MOVE_SPACING);
      if (handoffs_up < 2)
        fail("no second handoff");
      if (lock_falls != 0 || !locked)
        fail("lock flag fell at the second handoff");
      check_edges("after learning");
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after the second handoff");
      drift_rate_ps = 0.0;
      tracking      = 1'b0;
      end_case("learn_k_up");

      // f1 = 5 and K = 28 give the decisions of short_range_f5 at calibration,
      // and K is learned at the first handoff inside 12 to 30
      begin_case("calibration_k28_f5");
      short_range_start(5.0, calibration_failed);
      if (calibration_failed || !locked)
        fail("no lock at calibration");
      if (k_measured_now)
        fail($sformatf("K %0d counted as measured", k_register));
      drift_to_learning(wait_count);
      drift_rate_ps = 0.0;
      tracking      = 1'b0;
      check_learned("at the first handoff", k_line);
      check_learn_flag(1'b0, "at the first handoff");
      if (cal_fail || !k_measured_now || k_register != walk_k)
        fail($sformatf("learned K not taken (K %0d, cal_fail %0b)", k_register, cal_fail));
      end_case("calibration_k28_f5");

      // A standby request during the learning run resumes with the wake
      // search, and the next handoff learns K.
      begin_case("standby_during_learning");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 24.0);
      cold_lock("K 28 high", lock_cycles);
      start_watch();
      drift_rate_ps = -mean_fine_step_ps() / 60.0;
      wait_count = 0;
      while (!learning_now && wait_count < 4000) begin
        wait_cycles(1);
        wait_count++;
      end
      if (!learning_now)
        fail("no learning run");
      tracking      = 1'b0;
      drift_rate_ps = 0.0;
      stby_req      = 1'b1;
      wait_standby(60, wait_count);
      if (!stby_ack)
        fail("stby_ack did not rise during the learning run");
      if (k_measured_now)
        fail($sformatf("K %0d counted as measured before standby", k_register));
      #1000;
      stby_req = 1'b0;
      wait_lock(200, wait_count);
      if (!locked || cal_fail)
        fail("no lock flag after wake");
      else
        $display("  relock %0d cycles after wake at tap %0d, fine %0d, K %0d", wait_count, tap, fine_count, k_register);
      start_watch();
      last_move     = last_change;
      drift_rate_ps = -mean_fine_step_ps() / 60.0;
      wait_count = 0;
      while (handoffs_up < 1 && wait_count < 4000) begin
        wait_cycles(1);
        wait_count++;
      end
      if (handoffs_up < 1)
        fail("no handoff after wake");
      wait_learned(400, wait_count);
      wait_lock(5 * MOVE_SPACING, wait_count);
      drift_rate_ps = 0.0;
      tracking      = 1'b0;
      check_learned("at the next handoff", k_line);
      if (!locked || !k_measured_now)
        fail("lock flag low or K not taken after learning");
      end_case("standby_during_learning");
    end

    // fine range of 0.8 coarse steps: no lock point in range at c
    if (line_set == "k40") begin
      begin_case("cal_fail_fine_range");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 36.0);
      reset_logic();
      wait_cal_fail(1000, wait_count);
      if (!cal_fail)
        fail("cal_fail not raised");
      else
        $display("  cal_fail after %0d cycles at tap %0d, fine %0d", wait_count, tap, fine_count);
      mark = combined;
      wait_cycles(100);
      if (locked || combined != mark)
        fail("loop moved or locked after cal_fail");
      // a write of run alone restarts the cold start, here on a point in range
      place_lock(14.3);
      write_register(3'd0, 8'h01);
      wait_lock(3000, wait_count);
      if (!locked || cal_fail)
        fail("no lock after the restart");
      end_case("cal_fail_fine_range");
    end

    // Fine range of 0.8 coarse steps with the lock point near fine 5. The
    // decisions at calibration are those of a line with K of 28 (case
    // calibration_k28_f5), so K is estimated and cal_fail can only rise when
    // the first handoff's walk runs off the range. The lock flag, correct while
    // the point stays at tap 14, must fall at that handoff before the edge
    // moves and stay low.
    if (line_set == "k40") begin
      begin_case("short_range_f5");
      short_range_start(5.0, calibration_failed);
      if (calibration_failed || !locked)
        fail("no lock at the point in range");
      if (k_measured_now)
        fail($sformatf("K %0d counted as measured", k_register));
      start_watch();
      tracking      = 1'b0;
      drift_rate_ps = mean_fine_step_ps() / 60.0;
      wait_count = 0;
      while (!cal_fail && wait_count < 4000) begin
        wait_cycles(1);
        wait_count++;
      end
      drift_rate_ps = 0.0;
      wait_cycles(3 * MOVE_SPACING);
      $display("  cal_fail %0b after %0d cycles of drift, at tap %0d, fine %0d; phase step at the handoff %0.1f ps",
               cal_fail, wait_count, tap, fine_count, unmeasured_step_ps);
      if (learn_tap < 0)
        fail("no handoff with an unmeasured K");
      else if (handoff_locked)
        fail("lock flag high at the handoff with an estimated K");
      if (!cal_fail || locked)
        fail($sformatf("cal_fail %0b and the lock flag %0b after the walk", cal_fail, locked));
      if (lock_falls != 1)
        fail($sformatf("lock flag fell %0d times", lock_falls));
      end_case("short_range_f5");

      // Near fine 30 the lead at tap 15 puts K above f1 = 30, and near fine 0
      // the bracket falls one tap higher, where no point lies in range. Both
      // raise cal_fail at calibration with the lock flag never high.
      for (int point = 0; point < 2; point++) begin
        begin_case(point == 0 ? "short_range_high" : "short_range_low");
        short_range_start(point == 0 ? 30.5 : 0.5, calibration_failed);
        if (!calibration_failed)
          fail("cal_fail not raised at calibration");
        wait_cycles(100);
        if (locked || rise_cycle >= 0)
          fail("lock flag high at calibration");
        end_case(point == 0 ? "short_range_high" : "short_range_low");
      end
    end

    // fine range of 3.2 coarse steps: K measured as 10
    if (line_set == "k10") begin
      begin_case("cal_fail_k_range");
      hold_reset();
      period_ns = 1.25;
      place_lock(14.5);
      reset_logic();
      wait_cal_fail(1000, wait_count);
      if (!cal_fail)
        fail("cal_fail not raised");
      else
        $display("  cal_fail after %0d cycles at tap %0d, fine %0d", wait_count, tap, fine_count);
      wait_cycles(50);
      if (locked)
        fail("lock flag after cal_fail");
      end_case("cal_fail_k_range");
    end

    // the kept point would lie at tap 61, inside the top headroom
    if (line_set == "top") begin
      begin_case("cal_fail_off_end");
      hold_reset();
      period_ns = 2.5;
      place_lock(61.0);
      reset_logic();
      wait_cal_fail(1000, wait_count);
      if (!cal_fail)
        fail("cal_fail not raised");
      else
        $display("  cal_fail after %0d cycles at tap %0d", wait_count, tap);
      if (tap > 60)
        fail($sformatf("search went on to tap %0d", tap));
      end_case("cal_fail_off_end");
    end

    // ----------------------------------------------------------------------------
    // Standby and wake
    // ----------------------------------------------------------------------------

    // standby during the coarse search, start-up begins again on wake
    if (line_set == "tt") begin
      begin_case("standby_during_start");
      hold_reset();
      period_ns = 1.25;
      place_lock(14.3);
      reset_logic();
      wait_cycles(30);
      if (locked)
        fail("locked before the request");
      stby_req = 1'b1;
      wait_standby(20, wait_count);
      if (!stby_ack)
        fail("stby_ack did not rise during start-up");
      mark = cycle;
      #500;
      if (cycle != mark || dut.gate_en)
        fail("clock not stopped in standby");
      stby_req   = 1'b0;
      lowest_tap = 63;
      wait_count = 0;
      while (!locked && wait_count < 3000) begin
        wait_cycles(1);
        wait_count++;
        if (tap < lowest_tap)
          lowest_tap = tap;
      end
      if (lowest_tap != 0)
        fail($sformatf("start-up did not begin again at tap 0 (lowest tap %0d)", lowest_tap));
      if (!locked)
        fail("no lock after wake");
      check_error(dead_zone_ps + fine_step_ps(), "after wake");
      end_case("standby_during_start");
    end

    // Wake at 400 MHz on the fast line with no drift, then +40 C and -40 C with
    // the loop delay topped up to +125 ps and -125 ps through the tree (5 % of
    // the loop delay, over 32 fine steps and up to two handoffs)
    if (line_set == "fast") begin
      begin_case("wake_no_drift_400");
      hold_reset();
      period_ns = 2.5;
      place_fine(20, 16.0);
      cold_lock("fast", lock_cycles);
      check_holds(2);
      one_tap_moves = 1'b1;
      standby_and_wake(0.0, 0.0, 2000.0, relock_ns);
      $display("  relock %0.0f ns with no drift", relock_ns);
      if (relock_ns > RELOCK_LIMIT_NS)
        fail($sformatf("relock took %0.0f ns", relock_ns));
      if (relock_ns > worst_relock_ns)
        worst_relock_ns = relock_ns;
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
      check_holds(3);
      end_case("wake_no_drift_400");

      begin_case("wake_drift_plus_400");
      one_tap_moves = 1'b1;
      standby_and_wake(DRIFT_STEP_C, 125.0, 2000.0, relock_ns);
      $display("  relock %0.0f ns after +40 C and +125 ps, at tap %0d, fine %0d", relock_ns, tap, fine_count);
      if (relock_ns > RELOCK_LIMIT_NS)
        fail($sformatf("relock took %0.0f ns", relock_ns));
      if (relock_ns > worst_relock_ns)
        worst_relock_ns = relock_ns;
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
      check_holds(3);
      end_case("wake_drift_plus_400");

      begin_case("wake_drift_minus_400");
      one_tap_moves = 1'b1;
      standby_and_wake(-DRIFT_STEP_C, -125.0, 2000.0, relock_ns);
      $display("  relock %0.0f ns after -40 C and -125 ps, at tap %0d, fine %0d", relock_ns, tap, fine_count);
      if (relock_ns > RELOCK_LIMIT_NS)
        fail($sformatf("relock took %0.0f ns", relock_ns));
      if (relock_ns > worst_relock_ns)
        worst_relock_ns = relock_ns;
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
      check_holds(3);
      end_case("wake_drift_minus_400");
    end

    // Sweep of the drift in standby at 400 MHz on the fast line with a 3 ps
    // dead zone and a calibrated K, each drift undone by the next wake
    if (line_set == "narrow") begin
      begin_case("wake_drift_sweep_400");
      hold_reset();
      period_ns = 2.5;
      place_fine(20, 3.0);
      cold_lock("sweep", lock_cycles);
      check_k("after calibration");
      one_tap_moves = 1'b1;
      sweep_worst_ns = 0.0;
      for (int point = -10; point <= 10; point++) begin
        for (int leg = 0; leg < 2; leg++) begin
          standby_and_wake(0.0, (leg == 0 ? 12.5 : -12.5) * point, 200.0, relock_ns);
          if (relock_ns > sweep_worst_ns) begin
            sweep_worst_ns = relock_ns;
            sweep_worst_ps = 12.5 * point;
          end
          if (relock_ns > RELOCK_LIMIT_NS)
            fail($sformatf("relock took %0.0f ns after %0.1f ps", relock_ns, (leg == 0 ? 12.5 : -12.5) * point));
          check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
          wait_cycles(3 * MOVE_SPACING);
        end
      end
      $display("  worst relock %0.0f ns over drifts of -125 to +125 ps (at %0.1f ps)", sweep_worst_ns, sweep_worst_ps);
      if (sweep_worst_ns > worst_relock_ns)
        worst_relock_ns = sweep_worst_ns;
      end_case("wake_drift_sweep_400");
    end

    if (line_set == "fast") begin
      begin_case("wake_drift_800");
      hold_reset();
      period_ns = 1.25;
      place_fine(20, 16.0);
      cold_lock("fast 800", lock_cycles);
      check_holds(2);
      one_tap_moves = 1'b1;
      standby_and_wake(DRIFT_STEP_C, 125.0, 1000.0, relock_ns);
      $display("  relock %0.0f ns after +40 C and +125 ps at 800 MHz", relock_ns);
      if (relock_ns > RELOCK_LIMIT_NS)
        fail($sformatf("relock took %0.0f ns", relock_ns));
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
      check_holds(3);
      end_case("wake_drift_800");
    end

    // ----------------------------------------------------------------------------
    // Tracking, handoff and loss of lock
    // ----------------------------------------------------------------------------

    // K measured at cold start (near 28), then slow drift across three handoffs
    if (line_set == "k28") begin
      begin_case("drift_across_handoffs");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 3.3);
      cold_lock("slow", lock_cycles);
      check_k("after calibration");
      tracking      = 1'b1;
      one_tap_moves = 1'b1;
      handoffs_down = 0;
      lock_falls    = 0;
      last_move     = cycle;
      drift_rate_ps = mean_fine_step_ps() / 30.0;
      wait_count = 0;
      while (handoffs_down < 3 && wait_count < 6000) begin
        wait_cycles(1);
        wait_count++;
        if (error_ps > dead_zone_ps + 2.0 * fine_step_ps())
          fail($sformatf("drift not tracked, error %0.1f ps", error_ps));
      end
      drift_rate_ps = 0.0;
      if (handoffs_down < 3)
        fail($sformatf("only %0d handoffs", handoffs_down));
      if (lock_falls != 0 || !locked)
        fail("lock flag fell during slow drift");
      $display("  %0d handoffs in %0d cycles with the lock flag held", handoffs_down, wait_count);
      end_case("drift_across_handoffs");
    end

    // a 100 ps step drops the lock flag, the wake search relocks
    if (line_set == "tt") begin
      begin_case("loss_of_lock_relock");
      hold_reset();
      period_ns = 1.25;
      place_lock(14.3);
      cold_lock("typical", lock_cycles);
      watch_locked_error = 1'b0;
      expect_assertions("the lock flag stays high over the step until the loss is detected");
      drift_ps = drift_ps + 100.0;
      wait_unlock(200, wait_count);
      if (locked)
        fail("lock flag held through a 100 ps step");
      else
        $display("  lock fell %0d cycles after the step", wait_count);
      mark = cycle;
      wait_lock(200, wait_count);
      if (!locked)
        fail("no relock after loss of lock");
      else
        $display("  relocked %0d cycles later at tap %0d, fine %0d", cycle - mark, tap, fine_count);
      check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after relock");
      watch_locked_error = 1'b1;
      check_holds(3);
      end_case("loss_of_lock_relock");

      // tracking down to tap 1 at fine 0 restarts the cold start
      begin_case("coarse_end_restart");
      hold_reset();
      period_ns = 1.25;
      place_error(3, 4.0, 0.0);
      start_from(3, 4);
      tracking      = 1'b0;
      drift_rate_ps = mean_fine_step_ps() / 15.0;
      lowest_tap = 63;
      wait_count = 0;
      while (lowest_tap != 0 && wait_count < 3000) begin
        wait_cycles(1);
        wait_count++;
        if (tap < lowest_tap)
          lowest_tap = tap;
      end
      drift_rate_ps = 0.0;
      if (lowest_tap != 0)
        fail($sformatf("no restart, lowest tap %0d", lowest_tap));
      wait_lock(3000, wait_count);
      if (!locked || tap < 4)
        fail($sformatf("no lock after the restart (tap %0d)", tap));
      check_error(dead_zone_ps + fine_step_ps(), "after the restart");
      end_case("coarse_end_restart");

      // ----------------------------------------------------------------------------
      // Tracking from an override
      // ----------------------------------------------------------------------------
      // late start, four steps down, the last code 1 ps inside the zone
      begin_case("settle_late");
      hold_reset();
      place_error(20, 12.0, lead_edge_ps - 1.0);
      start_from(20, 16);
      wait_cycles(4 * MOVE_SPACING + 20);
      check_settled(4, 40);
      if (widest_spacing != MOVE_SPACING)
        fail($sformatf("steps up to %0d cycles apart, expected %0d", widest_spacing, MOVE_SPACING));
      end_case("settle_late");

      // early start, four steps up
      begin_case("settle_early");
      hold_reset();
      place_error(20, 20.0, -(lag_edge_ps - 1.0));
      start_from(20, 16);
      wait_cycles(4 * MOVE_SPACING + 20);
      check_settled(4, 40);
      if (widest_spacing != MOVE_SPACING)
        fail($sformatf("steps up to %0d cycles apart, expected %0d", widest_spacing, MOVE_SPACING));
      end_case("settle_early");

      // top of the fine range, three steps, the handoff and four steps
      begin_case("handoff_top");
      hold_reset();
      place_error(21, 36 - line_k(), -(lag_edge_ps - 1.0));
      start_from(20, 29);
      wait_cycles(7 * MOVE_SPACING + 30);
      check_settled(7, 40);
      if (handoffs_up != 1 || handoffs_down != 0)
        fail($sformatf("%0d handoffs up and %0d down, expected one up", handoffs_up, handoffs_down));
      if (tap != 21 || fine_count != 29 + 7 - line_k())
        fail($sformatf("ended at %0d/%0d", tap, fine_count));
      end_case("handoff_top");

      // bottom of the fine range
      begin_case("handoff_bottom");
      hold_reset();
      place_error(19, line_k() - 4, lead_edge_ps - 1.0);
      start_from(20, 3);
      wait_cycles(7 * MOVE_SPACING + 30);
      check_settled(7, 40);
      if (handoffs_down != 1 || handoffs_up != 0)
        fail($sformatf("%0d handoffs down and %0d up, expected one down", handoffs_down, handoffs_up));
      if (tap != 19 || fine_count != 3 - 7 + line_k())
        fail($sformatf("ended at %0d/%0d", tap, fine_count));
      end_case("handoff_bottom");

      // Lock, then a drift of one fine step every 30 cycles across three handoffs
      begin_case("lock_slow_drift");
      hold_reset();
      place_error(20, 16.0, 0.0);
      start_from(20, 16);
      wait_lock(80, wait_count);
      if (!locked)
        fail("lock flag did not rise");
      else
        $display("  locked %0d cycles after start", wait_count);
      drift_rate_ps = mean_fine_step_ps() / 30.0;
      wait_count = 0;
      while (handoffs_down < 3 && wait_count < 5000) begin
        wait_cycles(1);
        wait_count++;
        if (error_ps > dead_zone_ps + 2.0 * fine_step_ps())
          fail($sformatf("drift not tracked, error %0.1f ps", error_ps));
      end
      if (handoffs_down < 3)
        fail($sformatf("only %0d handoffs", handoffs_down));
      if (lock_falls != 0 || !locked)
        fail("lock flag fell during slow drift");
      $display("  %0d steps and %0d handoffs in %0d cycles", steps, handoffs_down, wait_count);
      end_case("lock_slow_drift");

      // fast phase ramp, one fine step every 5 cycles, then relock once it stops
      begin_case("lock_fast_ramp");
      watch_locked_error = 1'b0;
      expect_assertions("the ramp outruns tracking before the combined code has moved four steps");
      tracking           = 1'b0;
      drift_rate_ps      = mean_fine_step_ps() / 5.0;
      wait_unlock(100, wait_count);
      if (locked)
        fail("lock flag stayed high under a fast ramp");
      else
        $display("  lock fell %0d cycles into the ramp", wait_count);
      wait_cycles(200);
      drift_rate_ps = 0.0;
      wait_cycles(3);
      watch_locked_error = 1'b1;

      // A lock taken while the ramp ran can still fall as tracking catches
      // up, so the code must first rest for two windows.
      wait_count = 0;
      while (cycle - last_change <= 2 * MOVE_SPACING && wait_count < 400) begin
        wait_cycles(1);
        wait_count++;
      end
      wait_lock(400, wait_count);
      if (!locked)
        fail("no lock once the ramp stopped");
      check_holds(3);
      end_case("lock_fast_ramp");

      // ----------------------------------------------------------------------------
      // Registers
      // ----------------------------------------------------------------------------

      // register write and read back
      begin_case("register_round_trip");
      write_register(3'd0, 8'h00);
      write_register(3'd3, 8'd19);
      write_register(3'd4, 8'd7);
      write_register(3'd1, 8'd42);
      write_register(3'd2, 8'd31);
      read_register(3'd3, value);
      if (value != 8'd19) fail($sformatf("K read %0d", value));
      read_register(3'd4, value);
      if (value != 8'd7) fail($sformatf("threshold read %0d", value));
      read_register(3'd1, value);
      if (value != 8'd42) fail($sformatf("coarse override read %0d", value));
      read_register(3'd2, value);
      if (value != 8'd31) fail($sformatf("fine override read %0d", value));
      read_register(3'd0, value);
      if (value != 8'd0) fail($sformatf("control read %0d", value));
      read_register(3'd6, value);
      if (value != 8'(tap)) fail($sformatf("coarse code read %0d, tap %0d", value, tap));
      read_register(3'd7, value);
      if (value != 8'(fine_count)) fail($sformatf("fine count read %0d, code %0d", value, fine_count));
      read_register(3'd5, value);
      if (value != {5'd0, stby_ack, cal_fail, locked}) fail($sformatf("status read %0d", value));
      write_register(3'd3, 8'd21);
      write_register(3'd4, 8'd6);
      end_case("register_round_trip");

      // two accesses while the clock is gated in standby, with the loop locked
      // before the request and relocking after the wake
      begin_case("standby_access");
      hold_reset();
      place_error(20, 16.0, 0.0);
      start_from(20, 16);
      tracking = 1'b0;
      wait_lock(80, wait_count);
      if (!locked)
        fail("no lock before the request");
      mark     = tap * 64 + fine_count;
      stby_req = 1'b1;
      #200;
      if (dut.gate_en)
        fail("gate still enabled in standby");
      wait_count = cycle;
      #200;
      if (cycle != wait_count)
        fail("clk_div still running in standby");
      write_register(3'd3, 8'd22);
      #200;
      if (dut.gate_en)
        fail("gate not closed after the first access");
      if (!stby_ack)
        fail("stby_ack not raised after the first access");
      wait_count = cycle;
      #200;
      if (cycle != wait_count)
        fail("clk_div running between accesses");
      read_register(3'd3, value);
      if (value != 8'd22)
        fail($sformatf("K read %0d in standby", value));
      read_register(3'd5, value);
      if (value != 8'b100)
        fail($sformatf("status read %0d in standby", value));
      #200;
      if (dut.gate_en || reg_ack)
        fail("gate or acknowledge left high after the accesses");
      if (tap * 64 + fine_count != mark)
        fail("codes moved in standby");
      stby_req = 1'b0;
      #200;
      if (stby_ack)
        fail("stby_ack still high after wake");
      wait_lock(200, wait_count);
      if (!locked)
        fail("no lock after wake");
      write_register(3'd3, 8'd21);
      end_case("standby_access");

      // A request that arrives during an open handshake waits for it, so the
      // acknowledge never stays high behind a closed gate.
      begin_case("standby_at_access");
      hold_reset();
      place_error(20, 16.0, 0.0);
      start_from(20, 16);
      tracking = 1'b0;
      wait_lock(80, wait_count);
      #0.37;
      reg_we   = 1'b0;
      reg_addr = 3'd5;
      #1;
      reg_req = 1'b1;
      wait_ack(1'b1, timed_out);
      if (timed_out)
        fail("no acknowledge");
      stby_req = 1'b1;
      wait_cycles(8);
      if (stby_ack)
        fail("stby_ack raised during an open handshake");
      reg_req = 1'b0;
      wait_ack(1'b0, timed_out);
      if (timed_out)
        fail("acknowledge never dropped");
      #(40.0 * 8.0 * period_ns);
      if (!stby_ack)
        fail("stby_ack not raised after the handshake");
      if (dut.gate_en || reg_ack)
        fail("gate or acknowledge left high in standby");
      stby_req = 1'b0;
      wait_lock(200, wait_count);
      if (!locked)
        fail("no lock after wake");
      end_case("standby_at_access");
    end

    // ----------------------------------------------------------------------------
    // Park tie and learning of K
    // ----------------------------------------------------------------------------

    // Exact tie: f1 = 2 and K = 28 park at c - 1 with fine 30. Warming lowers
    // the fine code and brings no handoff, cooling brings one.
    if (line_set == "k28") begin
      begin_case("park_tie");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 2.0);
      cold_lock("tie", lock_cycles);
      first_point = int'(dut.u_logic.u_cold_start.first_point_q);
      if (first_point != 2 || k_register != 28)
        fail($sformatf("f1 %0d and K %0d, expected 2 and 28", first_point, k_register));
      if (tap != 13 || fine_count != 30)
        fail($sformatf("parked at %0d/%0d, expected 13/30", tap, fine_count));
      start_watch();
      ramp(DRIFT_STEP_C, 0.0, RAMP_CYCLES);
      wait_cycles(3 * MOVE_SPACING);
      $display("  fine %0d at +40 C", fine_count);
      if (handoffs_up + handoffs_down != 0)
        fail($sformatf("%0d handoffs over +40 C", handoffs_up + handoffs_down));
      if (lock_falls != 0 || !locked)
        fail("lock flag fell over +40 C");
      ramp(-DRIFT_STEP_C, 0.0, RAMP_CYCLES);
      start_watch();
      ramp(-DRIFT_STEP_C, 0.0, RAMP_CYCLES);
      wait_cycles(3 * MOVE_SPACING);
      $display("  %0d handoff up and %0d down from 0 C to -40 C, at tap %0d, fine %0d",
               handoffs_up, handoffs_down, tap, fine_count);
      if (handoffs_up != 1 || handoffs_down != 0)
        fail($sformatf("%0d handoffs up and %0d down over -40 C, expected one up", handoffs_up, handoffs_down));
      if (lock_falls != 0 || !locked)
        fail("lock flag fell over -40 C");
      check_edges("over -40 C");
      tracking = 1'b0;
      end_case("park_tie");
    end

    // One code off the tie the nearer point wins: f1 = 1 at tap 14 parks at
    // c - 1 with fine 29, f1 = 3 at tap 20 at c with fine 3. The taps are where
    // both lock points of this line's narrow zone fall on a code.
    if (line_set == "k28_narrow") begin
      for (int offset = 1; offset <= 3; offset += 2) begin
        begin_case($sformatf("park_off_tie_f%0d", offset));
        hold_reset();
        period_ns = (offset == 1) ? 1.25 : 2.5;
        park_tap  = (offset == 1) ? 13 : 20;
        place_fine(offset == 1 ? 14 : 20, real'(offset));
        cold_lock("off the tie", lock_cycles);
        first_point = int'(dut.u_logic.u_cold_start.first_point_q);
        if (first_point != offset || k_register != 28)
          fail($sformatf("f1 %0d and K %0d, expected %0d and 28", first_point, k_register, offset));
        if (tap != park_tap || fine_count != (offset == 1 ? 29 : 3))
          fail($sformatf("parked at %0d/%0d, expected %0d/%0d", tap, fine_count, park_tap, offset == 1 ? 29 : 3));
        check_holds(3);
        end_case($sformatf("park_off_tie_f%0d", offset));
      end
    end

    // Warming through handoffs on the ss-, tt- and ff-like lines, with K
    // measured at cold start and unmeasured. At f1 = 10 the search at c - 1
    // bounds K above 22, at f1 = 12 on the tt and ff lines that search does
    // not run, and at f1 = 16 it bounds K above 16. No decision bounds K from
    // above, so the flag falls at the handoff in each. Note that a line with
    // K under 22 (tt, K near 18) finds the point at c - 1 from f1 = 10 and
    // measures K, so the f10 case misses there.
    if (line_set == "tt" || line_set == "ss" || line_set == "ff") begin
      begin_case({"ramp_measured_k_", line_set});
      warm_ramp("K measured", measured_position(), 1'b1, 1'b1);
      end_case({"ramp_measured_k_", line_set});

      begin_case({"ramp_learn_k_", line_set});
      warm_ramp("K unmeasured", line_set == "ss" ? 10.0 : 12.0, 1'b0, 1'b0);
      end_case({"ramp_learn_k_", line_set});
    end

    if (line_set == "tt" || line_set == "ff") begin
      begin_case({"ramp_learn_k_", line_set, "_f10"});
      warm_ramp("K unmeasured", 10.0, 1'b0, 1'b0);
      end_case({"ramp_learn_k_", line_set, "_f10"});
    end

    if (line_set == "ss") begin
      begin_case("ramp_learn_k_ss_f16");
      warm_ramp("K unmeasured", 16.0, 1'b0, 1'b0);
      end_case("ramp_learn_k_ss_f16");
    end

    // Relock after 40 C in standby with K unmeasured, both ways, at 400 and 800 MHz
    if (line_set == "ss" || line_set == "ff") begin
      for (int frequency = 0; frequency < 2; frequency++) begin
        begin_case($sformatf("relock_unmeasured_%s_%0d", line_set, frequency == 0 ? 400 : 800));
        for (int direction = 0; direction < 2; direction++) begin
          relock_unmeasured(frequency == 0 ? 2.5 : 1.25, direction == 0 ? DRIFT_STEP_C : -DRIFT_STEP_C,
                            direction == 0 ? RAMP_LOOP_PS : -RAMP_LOOP_PS);
        end
        end_case($sformatf("relock_unmeasured_%s_%0d", line_set, frequency == 0 ? 400 : 800));
      end
    end

    // K of 29, 30 and 31 at ss, with f1 at 10 and the lock flag falling at the
    // handoff. K of 31 lies above the 30 limit, so the learned K is written
    // with cal_fail raised and the lock flag stays low.
    if (line_set == "ss_k29" || line_set == "ss_k30" || line_set == "ss_k31") begin
      begin_case({"learn_", line_set});
      learn_large_k(line_set, 10.0, 1'b0);
      end_case({"learn_", line_set});
    end

    // f1 at 16 leaves K between 17 and 30, the widest spread of the estimate,
    // so the lock flag falls at the handoff
    if (line_set == "ss_k30") begin
      begin_case("learn_ss_k30_f16");
      learn_large_k(line_set, 16.0, 1'b0);
      end_case("learn_ss_k30_f16");
    end

    // The fine range is shorter than a coarse step, so the learning run ends at
    // the end of the range. The estimate of 25 from f1 = 20 is wide, so the
    // lock flag falls at the handoff. cal_fail rises as status, tracking goes
    // on, and no output is ever unknown.
    if (line_set == "k36") begin
      begin_case("learn_k_impossible");
      hold_reset();
      period_ns = 1.25;
      place_fine(14, 20.0);
      cold_lock("K 36", lock_cycles);
      show_estimate();
      start_watch();
      tracking = 1'b0;
      ramp(DRIFT_STEP_C, RAMP_LOOP_PS, RAMP_CYCLES);
      wait_cycles(3 * MOVE_SPACING);
      $display("  after the ramp: cal_fail %0b, locked %0b, mode %0d, tap %0d, fine %0d, K %0d",
               cal_fail, locked, dut.u_logic.u_loop_control.mode_q, tap, fine_count, k_register);
      $display("  phase step at the handoff with the estimated K %0.1f ps", unmeasured_step_ps);
      if (!cal_fail || locked)
        fail($sformatf("cal_fail %0b and the lock flag %0b after the learning run", cal_fail, locked));
      if (walk_k >= 0)
        fail($sformatf("K %0d learned where the fine range is shorter than a coarse step", walk_k));
      if (learn_tap < 0)
        fail("no handoff with an unmeasured K");
      else if (handoff_locked)
        fail("lock flag high at the handoff with a wide estimate");
      if (dut.u_logic.u_loop_control.mode_q == 3'd5 || dut.u_logic.u_loop_control.mode_q == 3'd0)
        fail("loop stopped after the learning run");
      if (unknown_cycles != 0)
        fail($sformatf("%0d cycles with an unknown output", unknown_cycles));
      end_case("learn_k_impossible");
    end

    // A register write of K moves the combined code by the tap times the change.
    // The lock detector shifts its reference with it, so the flag and its count
    // of stable windows hold.
    if (line_set == "tt") begin
      begin_case("k_write_rereference");
      hold_reset();
      period_ns = 1.25;
      place_lock(14.3);
      cold_lock("typical", lock_cycles);
      check_holds(3);
      anchor_gap      = int'($signed(dut.u_logic.u_lock_detector.offset_q));
      combined_before = combined;
      write_register(3'd3, 8'(k_register + 3));
      wait_cycles(2);
      if (combined - combined_before != 3 * tap)
        fail($sformatf("combined code moved by %0d after the write, expected %0d", combined - combined_before, 3 * tap));
      wait_cycles(2 * MOVE_SPACING);
      if (int'($signed(dut.u_logic.u_lock_detector.offset_q)) != anchor_gap)
        fail($sformatf("reference %0d from the code after the write, %0d before",
                       int'($signed(dut.u_logic.u_lock_detector.offset_q)), anchor_gap));
      if (dut.u_logic.u_lock_detector.stable_q != 2'd3)
        fail($sformatf("%0d stable windows after the write", dut.u_logic.u_lock_detector.stable_q));
      if (!locked || !k_measured_now)
        fail("lock flag fell or K not counted as measured after the write");
      check_holds(3);
      end_case("k_write_rereference");
    end

    // ----------------------------------------------------------------------------
    // Corner's own line
    // ----------------------------------------------------------------------------

    // cold lock at both frequencies on the ss parameters
    if (line_set == "ss_corner") begin
      for (int frequency = 0; frequency < 2; frequency++) begin
        begin_case($sformatf("cold_start_ss_corner_%0d", frequency == 0 ? 400 : 800));
        hold_reset();
        period_ns = (frequency == 0) ? 2.5 : 1.25;
        place_fine(14, 10.0);
        cold_lock("ss corner", lock_cycles);
        check_holds(3);
        end_case($sformatf("cold_start_ss_corner_%0d", frequency == 0 ? 400 : 800));
      end

      // wake on loops of 4 and 9 periods at 800 MHz and 5 at 400 MHz
      begin_case("wake_ss_corner_800_tap15");
      wake_long_loop(1.25, 15);
      end_case("wake_ss_corner_800_tap15");

      begin_case("wake_ss_corner_800_tap59");
      wake_long_loop(1.25, 59);
      end_case("wake_ss_corner_800_tap59");

      begin_case("wake_ss_corner_400_tap59");
      wake_long_loop(2.5, 59);
      end_case("wake_ss_corner_400_tap59");
    end

    // summary
    $display("line = %s (%s)", line_set, `MODEL_CORNER);
    $display("worst relock at 400 MHz = %0.0f ns", worst_relock_ns);
    if (failed_cases != 0)
      $display("missed cases:%s", missed);
    $display("cases = %0d", cases);
    $display("failed_cases = %0d", failed_cases);
    if (failed_cases == 0 && cases > 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
    $finish(0);
  end

  // watchdog
  initial begin
    #5ms;
    $display("watchdog expired");
    $display("BENCH FAIL");
    $finish(0);
  end

endmodule
