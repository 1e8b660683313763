// ------------------------------------------------------------------------------
// logic_tb.sv    Closed-loop self-checking testbench of the loop logic
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  // ------------------------------------------------------------------------------
  // Model of the line and detector
  // ------------------------------------------------------------------------------
  localparam real CLK_IN_HALF_NS = 0.625;
  localparam real DIVIDER_NS     = 0.2;
  localparam real PATH_NS        = 3.0;
  localparam real FINE_STEP_PS   = 3.3;
  localparam real COARSE_STEP_PS = 69.3;
  localparam real DEAD_ZONE_PS   = 8.0;
  localparam int  K_NOMINAL      = 21;
  localparam int  MOVE_SPACING   = 11;
  localparam int  HANDOFF_DELAY  = 2;

  logic        clk_in = 1'b0;
  logic        gate_meta_q = 1'b0;
  logic        gate_open_q = 1'b0;
  logic [2:0]  divider_q = 3'd0;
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

  real target_ps = 0.0;
  real drift_ps = 0.0;
  real drift_ps_per_cycle = 0.0;
  real line_ps;
  real seen_ps = 0.0;
  real error_ps;

  int  tap;
  int  fine_count;
  int  combined;

  // input clock, gate and divider
  always #(CLK_IN_HALF_NS) clk_in = ~clk_in;

  always @(negedge clk_in) begin
    gate_meta_q <= gate_en;
    gate_open_q <= gate_meta_q;
  end

  always @(posedge clk_in)
    if (gate_open_q)
      divider_q <= divider_q + 3'd1;

  assign #(DIVIDER_NS) clk_div = divider_q[2];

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

  // selected tap and fine count
  always @* begin
    tap        = use_odd ? 2 * odd + 1 : 2 * even;
    fine_count = $countones(fine);
    combined   = tap * K_NOMINAL + fine_count;
    line_ps    = tap * COARSE_STEP_PS + fine_count * FINE_STEP_PS;
  end

  // A code reaches the detector a full path delay after it changes
  always @(line_ps)
    seen_ps <= #(PATH_NS) line_ps;

  always @* error_ps = seen_ps - target_ps + drift_ps;

  // Decision latches, set at every input edge and cleared by each pd_clear toggle
  always @(posedge clk_in) begin
    drift_ps = drift_ps + drift_ps_per_cycle / 8.0;
    #0.05;
    if (error_ps > DEAD_ZONE_PS)
      lead = 1'b1;
    else if (error_ps < -DEAD_ZONE_PS)
      lag = 1'b1;
  end

  always @(pd_clear) begin
    lead = 1'b0;
    lag  = 1'b0;
  end

  // ------------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------------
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
  bit  tracking = 1'b0;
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

  // Outputs are compared on the falling edge, after every register settled
  always @(negedge clk_div) begin
    if (((33'(fine) + 33'd1) & 33'(fine)) != 33'd0)
      fail($sformatf("fine code %h is not a thermometer code", fine));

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

    if (tracking && was_locked && !locked)
      lock_falls++;

    was_locked        = locked;
    previous_tap      = tap;
    previous_fine     = fine_count;
    previous_combined = combined;
    previous_even     = even;
    previous_odd      = odd;
    previous_use_odd  = use_odd;
  end

  // ------------------------------------------------------------------------------
  // Register host
  // ------------------------------------------------------------------------------
  localparam int ACK_TIMEOUT_NS = 400;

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
  int cases = 0;
  int failed_cases = 0;
  int case_start_errors;

  task automatic begin_case(input string name);
    cases++;
    case_start_errors = errors;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    if (errors != case_start_errors) begin
      failed_cases++;
      $display("case %s FAIL", name);
    end else begin
      $display("case %s PASS", name);
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_div);
  endtask

  function automatic real delay_of(input int coarse_tap, input int fine_steps);
    return coarse_tap * COARSE_STEP_PS + fine_steps * FINE_STEP_PS;
  endfunction

  // Stops tracking, sets the line model so that the preset code sits
  // start_error_ps from the lock point, then loads the code and runs.
  task automatic start_from(input int coarse_tap, input int fine_steps, input real start_error_ps);
    tracking = 1'b0;
    write_register(3'd0, 8'h00);
    drift_ps           = 0.0;
    drift_ps_per_cycle = 0.0;
    target_ps          = delay_of(coarse_tap, fine_steps) - start_error_ps;
    write_register(3'd1, 8'(coarse_tap));
    write_register(3'd2, 8'(fine_steps));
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
    if (error_ps > DEAD_ZONE_PS || error_ps < -DEAD_ZONE_PS)
      fail($sformatf("phase error %0.1f ps outside the dead zone", error_ps));
    if (expected_steps >= 0 && steps != expected_steps)
      fail($sformatf("%0d steps, expected %0d", steps, expected_steps));
    steps_before = steps;
    wait_cycles(quiet_cycles);
    if (steps != steps_before)
      fail("code kept moving inside the dead zone");
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  localparam real OUTSIDE_PS = DEAD_ZONE_PS + 4.0 * FINE_STEP_PS - 1.0;

  logic [7:0] value;
  int         wait_count;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #100;
    @(negedge clk_div);
    rst_n = 1'b1;
    wait_cycles(4);

    // late start, four steps down
    begin_case("settle_late");
    start_from(20, 16, OUTSIDE_PS);
    wait_cycles(4 * MOVE_SPACING + 20);
    check_settled(4, 40);
    if (widest_spacing != MOVE_SPACING)
      fail($sformatf("steps up to %0d cycles apart, expected %0d", widest_spacing, MOVE_SPACING));
    end_case("settle_late");

    // early start, four steps up
    begin_case("settle_early");
    start_from(20, 16, -OUTSIDE_PS);
    wait_cycles(4 * MOVE_SPACING + 20);
    check_settled(4, 40);
    if (widest_spacing != MOVE_SPACING)
      fail($sformatf("steps up to %0d cycles apart, expected %0d", widest_spacing, MOVE_SPACING));
    end_case("settle_early");

    // top of the fine range
    begin_case("handoff_top");
    start_from(20, 29, -(DEAD_ZONE_PS + 7.0 * FINE_STEP_PS - 1.0));
    wait_cycles(7 * MOVE_SPACING + 30);
    check_settled(7, 40);
    if (handoffs_up != 1 || handoffs_down != 0)
      fail($sformatf("%0d handoffs up and %0d down, expected one up", handoffs_up, handoffs_down));
    if (tap != 21 || fine_count != 29 + 7 - K_NOMINAL)
      fail($sformatf("ended at %0d/%0d", tap, fine_count));
    end_case("handoff_top");

    // bottom of the fine range
    begin_case("handoff_bottom");
    start_from(20, 3, DEAD_ZONE_PS + 7.0 * FINE_STEP_PS - 1.0);
    wait_cycles(7 * MOVE_SPACING + 30);
    check_settled(7, 40);
    if (handoffs_down != 1 || handoffs_up != 0)
      fail($sformatf("%0d handoffs down and %0d up, expected one down", handoffs_down, handoffs_up));
    if (tap != 19 || fine_count != 3 - 7 + K_NOMINAL)
      fail($sformatf("ended at %0d/%0d", tap, fine_count));
    end_case("handoff_bottom");

    // Lock, then a drift of one fine step every 30 cycles across three handoffs
    begin_case("lock_slow_drift");
    start_from(20, 16, 0.0);
    wait_count = 0;
    while (!locked && wait_count < 80) begin
      wait_cycles(1);
      wait_count++;
    end
    if (!locked)
      fail("lock flag did not rise");
    else
      $display("  locked %0d cycles after start", wait_count);
    drift_ps_per_cycle = FINE_STEP_PS / 30.0;
    wait_count = 0;
    while (handoffs_down < 3 && wait_count < 5000) begin
      wait_cycles(1);
      wait_count++;
      if (error_ps > DEAD_ZONE_PS + 2.0 * FINE_STEP_PS)
        fail($sformatf("drift not tracked, error %0.1f ps", error_ps));
    end
    if (handoffs_down < 3)
      fail($sformatf("only %0d handoffs", handoffs_down));
    if (lock_falls != 0 || !locked)
      fail("lock flag fell during slow drift");
    $display("  %0d steps and %0d handoffs in %0d cycles", steps, handoffs_down, wait_count);
    end_case("lock_slow_drift");

    // fast phase ramp, one fine step every 5 cycles
    begin_case("lock_fast_ramp");
    drift_ps_per_cycle = FINE_STEP_PS / 5.0;
    wait_count = 0;
    while (locked && wait_count < 100) begin
      wait_cycles(1);
      wait_count++;
    end
    if (locked)
      fail("lock flag stayed high under a fast ramp");
    else
      $display("  lock fell %0d cycles into the ramp", wait_count);
    drift_ps_per_cycle = 0.0;
    end_case("lock_fast_ramp");

    // register write and read back
    begin_case("register_round_trip");
    write_register(3'd0, 8'h00);
    tracking = 1'b0;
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
    write_register(3'd3, 8'(K_NOMINAL));
    write_register(3'd4, 8'd6);
    end_case("register_round_trip");

    // two accesses while the clock is gated in standby
    begin_case("standby_access");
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
    #200;
    if (gate_en || reg_ack)
      fail("gate or acknowledge left high after the second access");
    stby_req = 1'b0;
    #200;
    if (stby_ack)
      fail("stby_ack still high after wake");
    write_register(3'd3, 8'(K_NOMINAL));
    end_case("standby_access");

    // summary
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
    #2ms;
    $display("watchdog expired");
    $display("BENCH FAIL");
    $finish(0);
  end

endmodule
