// ------------------------------------------------------------------------------
// aegdel_logic.sv    Loop logic top on the divided clock
// ------------------------------------------------------------------------------

module aegdel_logic (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        lead,
  input  logic        lag,
  input  logic        stby_req,
  output logic        pd_clear,
  output logic [4:0]  even,
  output logic [4:0]  odd,
  output logic        use_odd,
  output logic [31:0] fine,
  output logic        gate_en,
  output logic        locked,
  output logic        cal_fail,
  output logic        stby_ack,
  input  logic        reg_req,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic        reg_ack,
  output logic [7:0]  reg_rdata
);

  logic        reset_n;
  logic        run;
  logic        request;
  logic        load;
  logic [5:0]  override_coarse;
  logic [5:0]  override_fine;
  logic [7:0]  k_value;
  logic [3:0]  threshold;
  logic        code_move;
  logic        fresh;
  logic        lead_vote;
  logic        lag_vote;
  logic        window_done;
  logic        step_up;
  logic        step_down;
  logic [5:0]  coarse;
  logic [5:0]  fine_count;
  logic [11:0] combined;
  logic        coarse_end;
  logic        standby_sync;
  logic        stby_ack_q;
  logic        stby_ack_d;

  // reset release
  reset_sync u_reset_sync (
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  // registers
  register_block u_register_block (
    .clk_div         (clk_div),
    .rst_n           (reset_n),
    .reg_req         (reg_req),
    .reg_we          (reg_we),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .locked          (locked),
    .cal_fail        (cal_fail),
    .stby_ack        (stby_ack),
    .coarse          (coarse),
    .fine_count      (fine_count),
    .reg_ack         (reg_ack),
    .reg_rdata       (reg_rdata),
    .request         (request),
    .run             (run),
    .load            (load),
    .override_coarse (override_coarse),
    .override_fine   (override_fine),
    .k_value         (k_value),
    .threshold       (threshold)
  );

  // decisions
  decision_sync u_decision_sync (
    .clk_div   (clk_div),
    .rst_n     (reset_n),
    .lead      (lead),
    .lag       (lag),
    .code_move (code_move),
    .pd_clear  (pd_clear),
    .fresh     (fresh),
    .lead_vote (lead_vote),
    .lag_vote  (lag_vote)
  );

  // fine tracking
  vote_filter u_vote_filter (
    .clk_div     (clk_div),
    .rst_n       (reset_n),
    .enable      (run),
    .restart     (code_move),
    .fresh       (fresh),
    .lead_vote   (lead_vote),
    .lag_vote    (lag_vote),
    .threshold   (threshold),
    .window_done (window_done),
    .step_up     (step_up),
    .step_down   (step_down)
  );

  // Codes. The start-up and wake sequencers will drive load and the step
  // requests here as well; until then only the register override loads codes.
  code_control u_code_control (
    .clk_div     (clk_div),
    .rst_n       (reset_n),
    .enable      (run),
    .step_up     (step_up),
    .step_down   (step_down),
    .k_value     (k_value),
    .load        (load),
    .load_coarse (override_coarse),
    .load_fine   (override_fine),
    .code_move   (code_move),
    .coarse      (coarse),
    .fine_count  (fine_count),
    .combined    (combined),
    .coarse_end  (coarse_end),
    .even        (even),
    .odd         (odd),
    .use_odd     (use_odd),
    .fine        (fine)
  );

  // lock flag
  lock_detector u_lock_detector (
    .clk_div     (clk_div),
    .rst_n       (reset_n),
    .enable      (run),
    .window_done (window_done),
    .step_up     (step_up),
    .step_down   (step_down),
    .combined    (combined),
    .coarse_end  (coarse_end),
    .locked      (locked)
  );

  // standby request
  bit_sync u_standby_sync (
    .clk_div  (clk_div),
    .rst_n    (reset_n),
    .data_in  (stby_req),
    .data_out (standby_sync)
  );

  // The acknowledge is held off while a register request is seen, so a
  // handshake caught at standby entry still finishes with the clock running.
  assign stby_ack_d = standby_sync & ~run & ~request;

  always_ff @(posedge clk_div or negedge reset_n) begin
    if (!reset_n)
      stby_ack_q <= 1'b0;
    else
      stby_ack_q <= stby_ack_d;
  end

  // Gate enable. It is formed from the raw requests because a wake or a
  // register access must open the gate while clk_div is stopped.
  assign gate_en  = run | ~stby_req | reg_req | reg_ack;
  assign stby_ack = stby_ack_q;
  assign cal_fail = 1'b0;

endmodule
