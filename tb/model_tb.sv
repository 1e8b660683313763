// ------------------------------------------------------------------------------
// model_tb.sv    Cold lock, relock and phase step around the model
// ------------------------------------------------------------------------------
`timescale 1ns/1fs

module model_tb;

  // ------------------------------------------------------------------------------
  // Case settings
  // ------------------------------------------------------------------------------
  // Plusargs: scenario (cold, restart, relock or step), period_ns, tree_ns with
  // tree_cold_ns and tree_hot_ns at 40 C either side, and for relock and step
  // the preset tap, fine and k; relock takes drift_c, step takes stop_ns.
  logic [8*8-1:0] scenario;
  real   period_ns;
  real   tree_ns;
  real   tree_cold_ns;
  real   tree_hot_ns;
  real   stop_ns;
  real   drift_target;
  int    preset_tap;
  int    preset_fine;
  int    preset_k;

  localparam real RESET_NS      = 100.0;
  localparam real COLD_LIMIT_US = 40.0;
  localparam real LOCK_LIMIT_US = 40.0;
  localparam real STANDBY_NS    = 2000.0;
  localparam real WAKE_LIMIT_NS = 5000.0;
  localparam int  IDLE_CYCLES   = 8;

  // ------------------------------------------------------------------------------
  // Model and tree
  // ------------------------------------------------------------------------------
  logic       clk_in;
  logic       clk_fb;
  logic       rst_n;
  logic       stby_req;
  logic       reg_req;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  real        drift_c;
  logic       clk_out;
  logic       locked;
  logic       cal_fail;
  logic       stby_ack;
  logic       reg_ack;
  logic [7:0] reg_rdata;
  logic [5:0] coarse;
  logic [5:0] fine_count;
  logic       clk_div;
  logic       lead;
  logic       lag;
  real        phase_error_ps;
  int         assertion_failures;
  real        tree_delay;

  aegdel_model u_model (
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
    .fine_count         (fine_count),
    .clk_div            (clk_div),
    .lead               (lead),
    .lag                (lag),
    .phase_error_ps     (phase_error_ps),
    .assertion_failures (assertion_failures)
  );

  // The tree drifts with the die, linearly on each side of the corner
  always @* begin
    if (drift_c >= 0.0)
      tree_delay = tree_ns + (tree_hot_ns - tree_ns) * drift_c / 40.0;
    else
      tree_delay = tree_ns + (tree_ns - tree_cold_ns) * drift_c / 40.0;
  end

  initial clk_fb = 1'b0;

  always @(clk_out) clk_fb <= #(tree_delay) clk_out;

  // input clock
  initial begin
    clk_in = 1'b0;
    forever begin
      #(period_ns / 2.0) clk_in = 1'b1;
      #(period_ns / 2.0) clk_in = 1'b0;
    end
  end

  // ------------------------------------------------------------------------------
  // Host
  // ------------------------------------------------------------------------------
  real load_ns;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk_div);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    reg_req   = 1'b1;
    wait (reg_ack === 1'b1);
    load_ns = $realtime;
    @(negedge clk_div);
    reg_req = 1'b0;
    wait (reg_ack === 1'b0);
  endtask

  // Preset as the co-simulated logic does it: deposit the override registers
  // once the logic's reset has been released, then one write of run and
  // override loads the codes.
  task automatic preset_codes();
    repeat (3) @(negedge clk_div);
    u_model.u_logic.u_register_block.override_coarse_q = 6'(preset_tap);
    u_model.u_logic.u_register_block.override_fine_q   = 6'(preset_fine);
    u_model.u_logic.u_register_block.k_value_q         = 8'(preset_k);
    write_register(3'd0, 8'd3);
  endtask

  // ------------------------------------------------------------------------------
  // Records
  // ------------------------------------------------------------------------------
  logic recording;

  initial recording = 1'b0;

  always @(coarse or fine_count)
    if (recording)
      $display("move %0.4f %0d %0d", $realtime - load_ns, coarse, fine_count);

  always @(posedge clk_fb) begin
    #0;
    if (recording)
      $display("phase %0.4f %0.3f", $realtime - load_ns, phase_error_ps);
  end

  // The wait that a case's figure stands at when it does not lock, or locks
  // with a model assertion failing.
  task automatic finish_case();
    if (scenario == "cold" || scenario == "restart")
      $display("case_wait = %0.1f us", COLD_LIMIT_US);
    else if (scenario == "relock")
      $display("case_wait = %0.0f ns", WAKE_LIMIT_NS);
    $display("assertion_failures = %0d", assertion_failures);
    $display("cal_fail = %0d", cal_fail);
    $finish;
  endtask

  task automatic wait_lock(input real limit_ns, output real found_ns);
    found_ns = -1.0;
    fork
      begin
        @(posedge locked);
        found_ns = $realtime;
      end
      #(limit_ns);
    join_any
    disable fork;
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  real lock_ns;
  real wake_ns;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 1.25;
    if (!$value$plusargs("tree_ns=%f", tree_ns)) tree_ns = 0.7;
    if (!$value$plusargs("tree_cold_ns=%f", tree_cold_ns)) tree_cold_ns = tree_ns;
    if (!$value$plusargs("tree_hot_ns=%f", tree_hot_ns)) tree_hot_ns = tree_ns;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 2000.0;
    if (!$value$plusargs("drift_c=%f", drift_target)) drift_target = 0.0;
    if (!$value$plusargs("tap=%d", preset_tap)) preset_tap = 20;
    if (!$value$plusargs("fine=%d", preset_fine)) preset_fine = 16;
    if (!$value$plusargs("k=%d", preset_k)) preset_k = 21;

    rst_n     = 1'b0;
    stby_req  = 1'b0;
    reg_req   = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    drift_c   = 0.0;
    load_ns   = 0.0;
    #(RESET_NS) rst_n = 1'b1;

    // cold lock from reset, no register access
    if (scenario == "cold") begin
      wait_lock(COLD_LIMIT_US * 1000.0, lock_ns);
      if (lock_ns < 0.0)
        $display("cold_lock: no lock flag within %0.1f us, coarse %0d fine %0d", COLD_LIMIT_US,
                 coarse, fine_count);
      else
        $display("cold_lock_us = %0.4f coarse %0d fine %0d", (lock_ns - RESET_NS) / 1000.0,
                 coarse, fine_count);
    end

    // cold lock, then run written low and high again, which restarts the
    // cold start from tap 0
    else if (scenario == "restart") begin
      wait_lock(COLD_LIMIT_US * 1000.0, lock_ns);
      if (lock_ns < 0.0) begin
        $display("restart: no first lock flag within %0.1f us", COLD_LIMIT_US);
        finish_case();
      end
      $display("restart: first lock at coarse %0d fine %0d", coarse, fine_count);
      write_register(3'd0, 8'd0);
      repeat (IDLE_CYCLES) @(negedge clk_div);
      write_register(3'd0, 8'd1);
      wake_ns = load_ns;
      wait_lock(COLD_LIMIT_US * 1000.0, lock_ns);
      if (lock_ns < 0.0)
        $display("cold_lock: no lock flag within %0.1f us of the restart, coarse %0d fine %0d",
                 COLD_LIMIT_US, coarse, fine_count);
      else
        $display("cold_lock_us = %0.4f coarse %0d fine %0d after the restart",
                 (lock_ns - wake_ns) / 1000.0, coarse, fine_count);
    end

    // lock at the preset, standby, drift, wake
    else if (scenario == "relock") begin
      preset_codes();
      wait_lock(LOCK_LIMIT_US * 1000.0, lock_ns);
      if (lock_ns < 0.0) begin
        $display("relock: no lock flag within %0.0f ns of the preset, coarse %0d fine %0d",
                 LOCK_LIMIT_US * 1000.0, coarse, fine_count);
        finish_case();
      end
      $display("relock: locked at coarse %0d fine %0d, %0.1f ps at the pins", coarse, fine_count,
               phase_error_ps);
      repeat (4) @(posedge clk_div);
      stby_req = 1'b1;
      fork
        wait (stby_ack === 1'b1);
        #(WAKE_LIMIT_NS);
      join_any
      disable fork;
      if (stby_ack !== 1'b1) begin
        $display("relock: no standby acknowledge");
        finish_case();
      end
      #(STANDBY_NS / 2.0) drift_c = drift_target;
      #(STANDBY_NS / 2.0);
      if (locked === 1'b1)
        $display("relock: lock flag held through standby");
      stby_req = 1'b0;
      wake_ns  = $realtime;
      wait_lock(WAKE_LIMIT_NS, lock_ns);
      if (lock_ns < 0.0)
        $display("relock: no lock flag within %0.0f ns of wake, coarse %0d fine %0d",
                 WAKE_LIMIT_NS, coarse, fine_count);
      else begin
        #(20.0 * period_ns);
        $display("relock_ns = %0.2f coarse %0d fine %0d, %0.1f ps at the pins", lock_ns - wake_ns,
                 coarse, fine_count, phase_error_ps);
      end
    end

    // phase step from the preset, with every move and phase recorded
    else if (scenario == "step") begin
      preset_codes();
      recording = 1'b1;
      $display("move %0.4f %0d %0d", 0.0, coarse, fine_count);
      #(stop_ns);
      recording = 1'b0;
      $display("step_done = 1");
    end

    else
      $display("model_tb: unknown scenario %0s", scenario);

    finish_case();
  end

endmodule
