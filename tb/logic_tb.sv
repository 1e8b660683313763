// ------------------------------------------------------------------------------
// logic_tb.sv    Closed-loop self-checking testbench of the loop logic
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  logic        clk_in = 1'b0;
  logic        clk_div;
  logic        rst_n = 1'b0;
  logic        lead = 1'b0;
  logic        lag = 1'b0;
  logic        stby_req = 1'b0;
  logic        pd_clear;
  logic [4:0]  even;
  logic [4:0]  odd;
  logic        use_odd;
  logic [31:0] fine;
  logic        gate_en;
  logic        locked;
  logic        cal_fail;
  logic        stby_ack;
  logic        reg_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_ack;
  logic [7:0]  reg_rdata;

  aegdel_logic dut (
    .clk_div   (clk_div),
    .rst_n     (rst_n),
    .lead      (lead),
    .lag       (lag),
    .stby_req  (stby_req),
    .pd_clear  (pd_clear),
    .even      (even),
    .odd       (odd),
    .use_odd   (use_odd),
    .fine      (fine),
    .gate_en   (gate_en),
    .locked    (locked),
    .cal_fail  (cal_fail),
    .stby_ack  (stby_ack),
    .reg_req   (reg_req),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_ack   (reg_ack),
    .reg_rdata (reg_rdata)
  );

  // ------------------------------------------------------------------------------
  // Plant: clock source, gate, divider, line, tree and detector
  // ------------------------------------------------------------------------------
  // The cases reach the plant only through the knobs, tasks and signals of this
  // section (period_ns, the line, tree_ps, drift_ps, error_ps, tap, fine_count).

  localparam real PATH_NS    = 3.0;
  localparam real DIVIDER_NS = 0.2;

  real period_ns      = 1.25;
  real fixed_ps       = 962.0;
  real coarse_step_ps = 105.0;
  real k_true         = 23.6;
  real dead_zone_ps   = 8.0;
  real tree_ps        = 400.0;
  real drift_ps       = 0.0;
  real drift_rate_ps  = 0.0;

  logic       gate_meta_q = 1'b0;
  logic       gate_open_q = 1'b0;
  logic [2:0] divider_q = 3'd0;
  real        open_ns = 0.0;
  real        line_now_ps;
  real        line_seen_ps = 0.0;
  real        loop_seen_ps;
  real        seen_error_ps;
  real        error_ps;
  int         tap;
  int         fine_count;

  function automatic real fold_ps(input real delay);
    real period_ps;
    period_ps = period_ns * 1000.0;
    return delay - period_ps * $floor(delay / period_ps + 0.5);
  endfunction

  function automatic real fine_step_ps();
    return coarse_step_ps / k_true;
  endfunction

  function automatic real line_ps(input int coarse_tap, input real fine_steps);
    return fixed_ps + coarse_tap * coarse_step_ps + fine_steps * fine_step_ps();
  endfunction

  // input clock, gate on falling edges, divider
  always #(period_ns / 2.0) clk_in = ~clk_in;

  always @(negedge clk_in) begin
    gate_meta_q <= gate_en;
    gate_open_q <= gate_meta_q;
  end

  always @(posedge gate_open_q) open_ns = $realtime;

  always @(posedge clk_in)
    if (gate_open_q)
      divider_q <= divider_q + 3'd1;

  assign #(DIVIDER_NS) clk_div = divider_q[2];

  // selected tap and line delay; a code reaches the detector a path delay later
  always @* begin
    tap         = use_odd ? 2 * odd + 1 : 2 * even;
    fine_count  = $countones(fine);
    line_now_ps = line_ps(tap, fine_count);
  end

  always @(line_now_ps)
    line_seen_ps <= #(PATH_NS) line_now_ps;

  always @* begin
    error_ps      = fold_ps(line_now_ps + tree_ps + drift_ps);
    loop_seen_ps  = line_seen_ps + tree_ps + drift_ps;
    seen_error_ps = fold_ps(loop_seen_ps);
  end

  // Decision latches, set at every gated input edge and cleared by each
  // pd_clear toggle. Until the first feedback edge after the gate opens the
  // detector sees a missing edge and reports lag. Beyond 0.4 of a period either
  // way the detector's sign is not specified, so both latches are set there,
  // which the logic reads as no vote.
  always @(posedge clk_in) begin
    drift_ps = drift_ps + drift_rate_ps / 8.0;
    if (gate_open_q) begin
      #0.05;
      if (($realtime - open_ns) * 1000.0 < loop_seen_ps) begin
        lag = 1'b1;
      end else if (seen_error_ps > 400.0 * period_ns || seen_error_ps < -400.0 * period_ns) begin
        lead = 1'b1;
        lag  = 1'b1;
      end else if (seen_error_ps > dead_zone_ps)
        lead = 1'b1;
      else if (seen_error_ps < -dead_zone_ps)
        lag = 1'b1;
    end
  end

  always @(pd_clear) begin
    lead = 1'b0;
    lag  = 1'b0;
  end

  task automatic set_line(input real fixed, input real coarse_step, input real fine_per_coarse);
    fixed_ps       = fixed;
    coarse_step_ps = coarse_step;
    k_true         = fine_per_coarse;
  endtask

  // Tree delay that puts the folded error at the given code, kept between 0.3 ns
  // and 0.3 ns plus a period
  task automatic place_error(input int coarse_tap, input real fine_steps, input real error);
    real period_ps;
    real tree;
    period_ps = period_ns * 1000.0;
    tree = error - line_ps(coarse_tap, fine_steps);
    tree = tree - period_ps * $floor((tree - 300.0) / period_ps);
    tree_ps  = tree;
    drift_ps = 0.0;
  endtask

  // lock point at a fractional tap
  task automatic place_lock(input real tap_position);
    int whole;
    whole = $rtoi($floor(tap_position));
    place_error(whole, 0.0, -(tap_position - whole) * coarse_step_ps);
  endtask

  // Line sets used by the cases, from the line bench at tt, ss and ff
  // (schematic), and the first loop's nominal line
  task automatic line_typical(input real period);
    period_ns = period;
    set_line(962.0, 105.0, 23.6);
  endtask

  task automatic line_slow(input real period);
    period_ns = period;
    set_line(1299.0, 138.0, 27.0);
  endtask

  task automatic line_fast(input real period);
    period_ns = period;
    set_line(786.0, 89.0, 23.0);
  endtask

  task automatic line_first_loop();
    period_ns = 1.25;
    set_line(962.0, 69.3, 21.0);
  endtask

  // ------------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------------
  localparam int   MOVE_SPACING    = 11;
  localparam int   HANDOFF_DELAY   = 2;
  localparam real  LOCKED_ERROR_PS = 25.0;

  int  cycle = 0;
  int  last_move = -1000;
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
  bit  was_locked = 1'b0;
  int  previous_tap = 0;
  int  previous_fine = 0;
  int  previous_combined = 0;
  logic [4:0] previous_even = 5'd0;
  logic [4:0] previous_odd = 5'd0;
  logic       previous_use_odd = 1'b0;

  task automatic fail(input string message);
    errors++;
    $display("  error at %t: %s", $time, message);
  endtask

  always @(posedge clk_div) cycle++;

  always @* begin
    k_register = int'(dut.u_register_block.k_value_q);
    combined   = tap * k_register + fine_count;
  end

  // Outputs are compared on the falling edge, after every register settled
  always @(negedge clk_div) begin
    if (rst_n) begin
      if (((33'(fine) + 33'd1) & 33'(fine)) != 33'd0)
        fail($sformatf("fine code %h is not a thermometer code", fine));

      // The idle tree must stay one tap from the selected one, otherwise the
      // select's retiming clock can stop.
      if (2 * even - (2 * odd + 1) != 1 && (2 * odd + 1) - 2 * even != 1)
        fail($sformatf("trees at taps %0d and %0d", 2 * even, 2 * odd + 1));

      if (one_tap_moves && tap != previous_tap && tap - previous_tap != 1 && previous_tap - tap != 1) begin
        tap_jumps++;
        fail($sformatf("tap jumped from %0d to %0d after lock", previous_tap, tap));
      end

      if (watch_locked_error && locked && (error_ps > LOCKED_ERROR_PS || error_ps < -LOCKED_ERROR_PS)) begin
        if (locked_error_cycles == 0)
          fail($sformatf("lock flag high at a phase error of %0.1f ps", error_ps));
        locked_error_cycles++;
      end
    end

    if (tracking && tap != previous_tap) begin
      if (tap - previous_tap != 1 && previous_tap - tap != 1)
        fail($sformatf("tap moved from %0d to %0d", previous_tap, tap));
      if (combined != previous_combined)
        fail($sformatf("handoff changed the combined code from %0d to %0d", previous_combined, combined));
      if (use_odd == previous_use_odd)
        fail("tap move did not cross trees");
      if (use_odd && odd != previous_odd)
        fail("odd tree was not set one cycle ahead of the flip");
      if (!use_odd && even != previous_even)
        fail("even tree was not set one cycle ahead of the flip");
      if (cycle - last_step != HANDOFF_DELAY)
        fail($sformatf("handoff %0d cycles after its step", cycle - last_step));
      if (tap > previous_tap)
        handoffs_up++;
      else
        handoffs_down++;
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

    if (was_locked && !locked)
      lock_falls++;

    was_locked        = locked;
    previous_tap      = tap;
    previous_fine     = fine_count;
    previous_combined = combined;
    previous_even     = even;
    previous_odd      = odd;
    previous_use_odd  = use_odd;
  end

  // mode and code trace with +trace
  bit         trace = 1'b0;
  int         trace_tap = 0;
  int         trace_fine = 0;
  logic [2:0] trace_mode = 3'd0;
  logic       trace_locked = 1'b0;

  initial trace = $test$plusargs("trace");

  always @(negedge clk_div) begin
    if (trace && (tap != trace_tap || fine_count != trace_fine || locked != trace_locked ||
                  dut.u_loop_control.mode_q != trace_mode))
      $display("  trace %t cycle %0d mode %0d tap %0d fine %0d K %0d locked %0b error %0.1f",
               $time, cycle, dut.u_loop_control.mode_q, tap, fine_count, k_register, locked, error_ps);
    trace_tap  = tap;
    trace_fine = fine_count;
    trace_mode   = dut.u_loop_control.mode_q;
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

  int cases = 0;
  int failed_cases = 0;
  int case_start_errors;
  string missed = "";

  task automatic begin_case(input string name);
    cases++;
    case_start_errors = errors;
    tracking           = 1'b0;
    one_tap_moves      = 1'b0;
    watch_locked_error = 1'b1;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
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
  task automatic check_k(input string where);
    real tolerance;
    tolerance = 2.0 * dead_zone_ps / fine_step_ps() + 1.0;
    if (k_register < k_true - tolerance || k_register > k_true + tolerance)
      fail($sformatf("K %0d %s, line has %0.1f", k_register, where, k_true));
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

  // Stops the loop, places the lock point start_error_ps from the preset code,
  // writes the line's K, then loads the code through the override and tracks
  // from it.
  task automatic start_from(input int coarse_tap, input int fine_steps, input real start_error_ps);
    tracking = 1'b0;
    write_register(3'd0, 8'h00);
    drift_rate_ps = 0.0;
    place_error(coarse_tap, fine_steps, start_error_ps);
    write_register(3'd1, 8'(coarse_tap));
    write_register(3'd2, 8'(fine_steps));
    write_register(3'd3, 8'($rtoi(k_true + 0.5)));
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

  // Standby with a drift of the loop delay while the gate is closed, then wake.
  // Returns the time from the falling request to the lock flag.
  task automatic standby_and_wake(input real drift_step_ps, input real hold_ns, output real relock_ns);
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
    if (gate_en)
      fail("gate still enabled in standby");
    if (locked)
      fail("lock flag high in standby");
    held_tap   = tap;
    held_fine  = fine_count;
    cycle_mark = cycle;
    #(hold_ns / 2.0);
    drift_ps = drift_ps + drift_step_ps;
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
  real        outside_ps;
  bit         timed_out;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #100;

    // ----------------------------------------------------------------------------
    // Cold start and calibration
    // ----------------------------------------------------------------------------

    // The point at tap 2.1 is passed over and the one at 14.1 is kept. Its fine
    // code is near 2 at tap 14 and near 26 at tap 13, where the loop must park,
    // so that a drift of 16 ps needs no handoff.
    begin_case("cold_start_800");
    line_typical(1.25);
    place_lock(14.0 + 2.5 / 23.6);
    cold_lock("800 MHz", lock_cycles);
    if (tap != 13 || fine_count < 22)
      fail($sformatf("parked at %0d/%0d, expected tap 13 near fine 26", tap, fine_count));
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

    // A lead at tap 0 continues through the wrap to the point at tap 20.95
    begin_case("cold_start_400_wrap");
    line_typical(2.5);
    place_error(0, 0.0, 300.0);
    cold_lock("400 MHz", lock_cycles);
    if (tap != 20)
      fail($sformatf("parked at tap %0d, expected 20", tap));
    if (k_register != 21)
      fail($sformatf("K %0d, expected the register value 21 (f1 + K does not fit)", k_register));
    check_holds(3);
    end_case("cold_start_400_wrap");

    // lowest bracket that is kept: lag at tap 6, lead at tap 8
    begin_case("lock_near_bottom");
    line_slow(1.25);
    place_lock(7.3);
    cold_lock("bottom", lock_cycles);
    if (tap != 7)
      fail($sformatf("parked at tap %0d, expected 7", tap));
    check_holds(3);
    end_case("lock_near_bottom");

    // a point at tap 5.2 is passed over for the one at 14.26
    begin_case("lock_bottom_passed");
    line_slow(1.25);
    place_lock(5.2);
    cold_lock("passed", lock_cycles);
    if (tap < 13)
      fail($sformatf("parked at tap %0d below the next period", tap));
    check_holds(3);
    end_case("lock_bottom_passed");

    // short coarse step: the kept point lies at tap 58.6
    begin_case("lock_near_top");
    period_ns = 2.5;
    set_line(962.0, 45.0, 23.0);
    place_lock(58.6);
    cold_lock("top", lock_cycles);
    if (tap != 58)
      fail($sformatf("parked at tap %0d, expected 58", tap));
    check_holds(3);
    end_case("lock_near_top");

    // L12: K of 28 and the first point at fine 10
    begin_case("calibration_k28_f10");
    line_slow(1.25);
    set_line(1299.0, 138.0, 28.0);
    place_lock(14.0 + 10.0 / 28.0);
    cold_lock("K 28", lock_cycles);
    if (tap != 14 || fine_count != 10)
      fail($sformatf("parked at %0d/%0d, expected 14/10", tap, fine_count));
    if (k_register != 21)
      fail($sformatf("K %0d after calibration; the search at c - 1 measured nothing", k_register));
    // drift to the first handoff, where K is learned
    tracking      = 1'b1;
    handoffs_down = 0;
    last_move     = cycle;
    steps         = 0;
    drift_rate_ps = fine_step_ps() / 60.0;
    wait_count = 0;
    while (handoffs_down < 1 && wait_count < 4000) begin
      wait_cycles(1);
      wait_count++;
    end
    if (locked)
      fail("lock flag high after a handoff with an unmeasured K");
    wait_lock(400, wait_count);
    $display("  K %0d learned at the first handoff (line has 28), lock again %0d cycles later",
             k_register, wait_count);
    if (handoffs_down < 1)
      fail("no handoff");
    if (k_register < 25 || k_register > 30)
      fail($sformatf("K %0d learned at the first handoff", k_register));
    if (!locked)
      fail("lock flag did not return after the first handoff");
    // the second handoff keeps the lock flag
    lock_falls = 0;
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
    check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after the second handoff");
    drift_rate_ps = 0.0;
    tracking      = 1'b0;
    end_case("calibration_k28_f10");

    // fine range of 0.8 coarse steps: no lock point in range at c
    begin_case("cal_fail_fine_range");
    line_typical(1.25);
    set_line(962.0, 105.0, 40.0);
    place_lock(14.0 + 36.0 / 40.0);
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
    // a write of run alone restarts the cold start
    set_line(962.0, 105.0, 23.6);
    place_lock(14.3);
    write_register(3'd0, 8'h01);
    wait_lock(3000, wait_count);
    if (!locked || cal_fail)
      fail("no lock after the restart");
    end_case("cal_fail_fine_range");

    // fine range of 3.2 coarse steps: K measured as 10
    begin_case("cal_fail_k_range");
    line_typical(1.25);
    set_line(962.0, 105.0, 10.0);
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

    // the kept point would lie at tap 61, inside the top headroom
    begin_case("cal_fail_off_end");
    period_ns = 2.5;
    set_line(962.0, 45.0, 23.0);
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

    // ----------------------------------------------------------------------------
    // Standby and wake
    // ----------------------------------------------------------------------------

    // standby during the coarse search, start-up begins again on wake
    begin_case("standby_during_start");
    line_typical(1.25);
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
    if (cycle != mark || gate_en)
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

    // Wake at 400 MHz on the fast line with no drift, +125 ps and -125 ps
    // (5 % of the loop delay, up to 32 fine steps and two handoffs)
    begin_case("wake_no_drift_400");
    line_fast(2.5);
    place_lock(20.0 + 16.0 / 23.0);
    cold_lock("fast", lock_cycles);
    check_holds(2);
    one_tap_moves = 1'b1;
    standby_and_wake(0.0, 2000.0, relock_ns);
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
    standby_and_wake(125.0, 2000.0, relock_ns);
    $display("  relock %0.0f ns after +125 ps, at tap %0d, fine %0d", relock_ns, tap, fine_count);
    if (relock_ns > RELOCK_LIMIT_NS)
      fail($sformatf("relock took %0.0f ns", relock_ns));
    if (relock_ns > worst_relock_ns)
      worst_relock_ns = relock_ns;
    check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
    check_holds(3);
    end_case("wake_drift_plus_400");

    begin_case("wake_drift_minus_400");
    one_tap_moves = 1'b1;
    standby_and_wake(-125.0, 2000.0, relock_ns);
    $display("  relock %0.0f ns after -125 ps, at tap %0d, fine %0d", relock_ns, tap, fine_count);
    if (relock_ns > RELOCK_LIMIT_NS)
      fail($sformatf("relock took %0.0f ns", relock_ns));
    if (relock_ns > worst_relock_ns)
      worst_relock_ns = relock_ns;
    check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
    check_holds(3);
    end_case("wake_drift_minus_400");

    // Sweep of the drift in standby at 400 MHz on the fast line with its own
    // 3 ps dead zone and a calibrated K, each drift undone by the next wake
    begin_case("wake_drift_sweep_400");
    line_fast(2.5);
    dead_zone_ps = 3.0;
    place_lock(20.0 + 3.0 / 23.0);
    cold_lock("sweep", lock_cycles);
    check_k("after calibration");
    one_tap_moves = 1'b1;
    sweep_worst_ns = 0.0;
    for (int point = -10; point <= 10; point++) begin
      for (int leg = 0; leg < 2; leg++) begin
        standby_and_wake((leg == 0 ? 12.5 : -12.5) * point, 200.0, relock_ns);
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
    dead_zone_ps = 8.0;
    end_case("wake_drift_sweep_400");

    begin_case("wake_drift_800");
    line_fast(1.25);
    place_lock(20.0 + 16.0 / 23.0);
    cold_lock("fast 800", lock_cycles);
    check_holds(2);
    one_tap_moves = 1'b1;
    standby_and_wake(125.0, 1000.0, relock_ns);
    $display("  relock %0.0f ns after +125 ps at 800 MHz", relock_ns);
    if (relock_ns > RELOCK_LIMIT_NS)
      fail($sformatf("relock took %0.0f ns", relock_ns));
    check_error(dead_zone_ps + 2.0 * fine_step_ps(), "after wake");
    check_holds(3);
    end_case("wake_drift_800");

    // ----------------------------------------------------------------------------
    // Tracking, handoff and loss of lock
    // ----------------------------------------------------------------------------

    // K measured at cold start (27), then slow drift across three handoffs
    begin_case("drift_across_handoffs");
    line_slow(1.25);
    place_lock(14.0 + 3.3 / 27.0);
    cold_lock("slow", lock_cycles);
    check_k("after calibration");
    tracking      = 1'b1;
    one_tap_moves = 1'b1;
    handoffs_down = 0;
    lock_falls    = 0;
    last_move     = cycle;
    drift_rate_ps = fine_step_ps() / 30.0;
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

    // a 100 ps step drops the lock flag, the wake search relocks
    begin_case("loss_of_lock_relock");
    line_typical(1.25);
    place_lock(14.3);
    cold_lock("typical", lock_cycles);
    watch_locked_error = 1'b0;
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
    line_typical(1.25);
    start_from(3, 4, 0.0);
    tracking      = 1'b0;
    drift_rate_ps = fine_step_ps() / 15.0;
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
    // Tracking from an override (first-loop cases)
    // ----------------------------------------------------------------------------
    line_first_loop();
    outside_ps = dead_zone_ps + 4.0 * fine_step_ps() - 1.0;

    // late start, four steps down
    begin_case("settle_late");
    start_from(20, 16, outside_ps);
    wait_cycles(4 * MOVE_SPACING + 20);
    check_settled(4, 40);
    if (widest_spacing != MOVE_SPACING)
      fail($sformatf("steps up to %0d cycles apart, expected %0d", widest_spacing, MOVE_SPACING));
    end_case("settle_late");

    // early start, four steps up
    begin_case("settle_early");
    start_from(20, 16, -outside_ps);
    wait_cycles(4 * MOVE_SPACING + 20);
    check_settled(4, 40);
    if (widest_spacing != MOVE_SPACING)
      fail($sformatf("steps up to %0d cycles apart, expected %0d", widest_spacing, MOVE_SPACING));
    end_case("settle_early");

    // top of the fine range
    begin_case("handoff_top");
    start_from(20, 29, -(dead_zone_ps + 7.0 * fine_step_ps() - 1.0));
    wait_cycles(7 * MOVE_SPACING + 30);
    check_settled(7, 40);
    if (handoffs_up != 1 || handoffs_down != 0)
      fail($sformatf("%0d handoffs up and %0d down, expected one up", handoffs_up, handoffs_down));
    if (tap != 21 || fine_count != 29 + 7 - 21)
      fail($sformatf("ended at %0d/%0d", tap, fine_count));
    end_case("handoff_top");

    // bottom of the fine range
    begin_case("handoff_bottom");
    start_from(20, 3, dead_zone_ps + 7.0 * fine_step_ps() - 1.0);
    wait_cycles(7 * MOVE_SPACING + 30);
    check_settled(7, 40);
    if (handoffs_down != 1 || handoffs_up != 0)
      fail($sformatf("%0d handoffs down and %0d up, expected one down", handoffs_down, handoffs_up));
    if (tap != 19 || fine_count != 3 - 7 + 21)
      fail($sformatf("ended at %0d/%0d", tap, fine_count));
    end_case("handoff_bottom");

    // Lock, then a drift of one fine step every 30 cycles across three handoffs
    begin_case("lock_slow_drift");
    start_from(20, 16, 0.0);
    wait_lock(80, wait_count);
    if (!locked)
      fail("lock flag did not rise");
    else
      $display("  locked %0d cycles after start", wait_count);
    drift_rate_ps = fine_step_ps() / 30.0;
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
    tracking           = 1'b0;
    drift_rate_ps      = fine_step_ps() / 5.0;
    wait_unlock(100, wait_count);
    if (locked)
      fail("lock flag stayed high under a fast ramp");
    else
      $display("  lock fell %0d cycles into the ramp", wait_count);
    wait_cycles(200);
    drift_rate_ps = 0.0;
    wait_cycles(3);
    watch_locked_error = 1'b1;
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
    line_first_loop();
    start_from(20, 16, 0.0);
    tracking = 1'b0;
    wait_lock(80, wait_count);
    if (!locked)
      fail("no lock before the request");
    mark     = tap * 64 + fine_count;
    stby_req = 1'b1;
    #200;
    if (gate_en)
      fail("gate still enabled in standby");
    wait_count = cycle;
    #200;
    if (cycle != wait_count)
      fail("clk_div still running in standby");
    write_register(3'd3, 8'd22);
    #200;
    if (gate_en)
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
    if (gate_en || reg_ack)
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
    start_from(20, 16, 0.0);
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
    if (gate_en || reg_ack)
      fail("gate or acknowledge left high in standby");
    stby_req = 1'b0;
    wait_lock(200, wait_count);
    if (!locked)
      fail("no lock after wake");
    end_case("standby_at_access");

    // summary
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
