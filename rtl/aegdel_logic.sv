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
  output logic [5:0]  fine,
  output logic        load,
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
  logic        active;
  logic        request;
  logic        register_load;
  logic        start;
  logic        k_written;
  logic [5:0]  override_coarse;
  logic [5:0]  override_fine;
  logic [7:0]  k_value;
  logic [3:0]  threshold;
  logic        k_update;
  logic [7:0]  k_measured;
  logic        standby_sync;
  logic        code_move;
  logic        restart;
  logic        settle;
  logic        fresh;
  logic        early;
  logic        lead_vote;
  logic        lag_vote;
  logic        track;
  logic        window_done;
  logic        window_empty;
  logic        step_up;
  logic        step_down;
  logic        preset;
  logic [5:0]  preset_coarse;
  logic [5:0]  preset_fine;
  logic        move;
  logic [2:0]  move_shift;
  logic [5:0]  move_fine;
  logic        busy;
  logic        handoff;
  // Code control reports the handoff direction, which nothing reads since
  // the cold start learns K from the taps themselves.
  /* verilator lint_off UNUSEDSIGNAL */
  logic        handoff_up;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        run_off;
  logic [5:0]  k_step;
  logic [5:0]  coarse;
  logic [5:0]  fine_count;
  logic [11:0] combined_late;
  logic        coarse_end;
  logic        lock_enable;
  logic        set_lock;
  logic        lost;
  logic        launch_start;
  logic        start_active;
  logic        start_load;
  logic        start_move;
  logic [2:0]  start_shift;
  logic [5:0]  start_fine;
  logic        start_done;
  logic        start_fail;
  logic        start_k_update;
  logic [7:0]  start_k_measured;
  logic        start_k_estimated;
  logic        launch_wake;
  logic        wake_active;
  logic        wake_move;
  logic [2:0]  wake_shift;
  logic [5:0]  wake_fine;
  logic        wake_pending;
  logic        wake_done;
  logic        wake_run_off;
  logic        codes_changed;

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
    .k_update        (k_update),
    .k_measured      (k_measured),
    .reg_ack         (reg_ack),
    .reg_rdata       (reg_rdata),
    .request         (request),
    .run             (run),
    .load            (register_load),
    .start           (start),
    .k_written       (k_written),
    .override_coarse (override_coarse),
    .override_fine   (override_fine),
    .k_value         (k_value),
    .k_step          (k_step),
    .threshold       (threshold)
  );

  // standby request
  bit_sync u_standby_sync (
    .clk_div  (clk_div),
    .rst_n    (reset_n),
    .data_in  (stby_req),
    .data_out (standby_sync)
  );

  // modes, standby and wake
  loop_control u_loop_control (
    .clk_div             (clk_div),
    .rst_n               (reset_n),
    .run                 (run),
    .load                (register_load),
    .start               (start),
    .standby             (standby_sync),
    .request             (request),
    .reg_ack             (reg_ack),
    .k_written           (k_written),
    .start_done          (start_done),
    .start_fail          (start_fail),
    .start_k_update      (start_k_update),
    .start_k_measured    (start_k_measured),
    .start_k_estimated   (start_k_estimated),
    .wake_done           (wake_done),
    .wake_run_off        (wake_run_off),
    .wake_pending        (wake_pending),
    .busy                (busy),
    .code_move           (code_move),
    .move                (move),
    .handoff             (handoff),
    .run_off             (run_off),
    .window_empty        (window_empty),
    .locked              (locked),
    .lost                (lost),
    .launch_start        (launch_start),
    .start_active        (start_active),
    .launch_wake         (launch_wake),
    .wake_active         (wake_active),
    .track               (track),
    .lock_enable         (lock_enable),
    .set_lock            (set_lock),
    .restart             (restart),
    .k_update            (k_update),
    .k_measured          (k_measured),
    .active              (active),
    .stby_ack            (stby_ack),
    .cal_fail            (cal_fail)
  );

  // Decisions. Leaving standby blanks the decisions like a code move, because
  // the latches hold whatever the reopened gate produced first.
  assign settle = code_move | restart;

  decision_sync u_decision_sync (
    .clk_div   (clk_div),
    .rst_n     (reset_n),
    .lead      (lead),
    .lag       (lag),
    .code_move (settle),
    .pd_clear  (pd_clear),
    .fresh     (fresh),
    .early     (early),
    .lead_vote (lead_vote),
    .lag_vote  (lag_vote)
  );

  // cold start
  cold_start u_cold_start (
    .clk_div       (clk_div),
    .rst_n         (reset_n),
    .launch        (launch_start),
    .active        (start_active),
    .fresh         (fresh),
    .lead_vote     (lead_vote),
    .lag_vote      (lag_vote),
    .busy          (busy),
    .coarse        (coarse),
    .fine_count    (fine_count),
    .k_value       (k_value),
    .load          (start_load),
    .move          (start_move),
    .move_shift    (start_shift),
    .move_fine     (start_fine),
    .done          (start_done),
    .fail          (start_fail),
    .k_update      (start_k_update),
    .k_measured    (start_k_measured),
    .k_estimated   (start_k_estimated)
  );

  // wake search; its candidate moves are stale after any change of the codes or K
  assign codes_changed = code_move | k_written | k_update;

  wake_search u_wake_search (
    .clk_div       (clk_div),
    .rst_n         (reset_n),
    .launch        (launch_wake),
    .active        (wake_active),
    .fresh         (fresh),
    .early         (early),
    .lead_vote     (lead_vote),
    .lag_vote      (lag_vote),
    .busy          (busy),
    .codes_changed (codes_changed),
    .coarse        (coarse),
    .fine_count    (fine_count),
    .k_step        (k_step),
    .move          (wake_move),
    .move_shift    (wake_shift),
    .move_fine     (wake_fine),
    .pending       (wake_pending),
    .done          (wake_done),
    .run_off       (wake_run_off)
  );

  // fine tracking
  vote_filter u_vote_filter (
    .clk_div      (clk_div),
    .rst_n        (reset_n),
    .enable       (track),
    .restart      (settle),
    .fresh        (fresh),
    .lead_vote    (lead_vote),
    .lag_vote     (lag_vote),
    .threshold    (threshold),
    .window_done  (window_done),
    .window_empty (window_empty),
    .step_up      (step_up),
    .step_down    (step_down)
  );

  // code requests; the register override wins over the cold start's reset
  assign preset        = register_load | start_load;
  assign preset_coarse = register_load ? override_coarse : 6'd0;
  assign preset_fine   = register_load ? override_fine : 6'd0;
  assign move          = start_move | wake_move;
  assign move_shift    = wake_active ? wake_shift : start_shift;
  assign move_fine     = wake_active ? wake_fine : start_fine;

  // codes
  code_control u_code_control (
    .clk_div       (clk_div),
    .rst_n         (reset_n),
    .track         (track),
    .step_up       (step_up),
    .step_down     (step_down),
    .k_step        (k_step),
    .wake          (restart),
    .preset        (preset),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .move          (move),
    .move_shift    (move_shift),
    .move_fine     (move_fine),
    .code_move     (code_move),
    .busy          (busy),
    .handoff       (handoff),
    .handoff_up    (handoff_up),
    .run_off       (run_off),
    .coarse        (coarse),
    .fine_count    (fine_count),
    .combined_late (combined_late),
    .coarse_end    (coarse_end),
    .even          (even),
    .odd           (odd),
    .use_odd       (use_odd),
    .fine          (fine),
    .load          (load)
  );

  // lock flag
  lock_detector u_lock_detector (
    .clk_div     (clk_div),
    .rst_n       (reset_n),
    .enable      (lock_enable),
    .set_lock    (set_lock),
    .window_done (window_done),
    .step_up     (step_up),
    .step_down   (step_down),
    .combined_late (combined_late),
    .coarse_end  (coarse_end),
    .locked      (locked),
    .lost        (lost)
  );

  // Gate enable. It is formed from the raw requests because a wake or a
  // register access must open the gate while clk_div is stopped. The loop's
  // own term falls on the edge that raises stby_ack.
  assign gate_en = active | ~stby_req | reg_req | reg_ack;

`ifndef SYNTHESIS
  // ------------------------------------------------------------------------------
  // Assertions on the code bus
  // ------------------------------------------------------------------------------
  // Each edge checks what the edge before it launched. A model or testbench
  // reads assertion_failures, because an immediate assertion only prints. The
  // checks count with blocking assignments, so that two failures on one edge
  // both count.
  // verilator lint_off BLKSEQ
  // verilator lint_off UNUSEDSIGNAL
  int          assertion_failures;
  // verilator lint_on UNUSEDSIGNAL
  int          edge_failures;
  int          between_failures;
  logic        launched_q;
  logic        first_q;
  logic        wake_q;
  logic        load_before_q;
  logic [6:0]  bus_before_q;
  logic        load_toggled;
  logic        bus_changed;
  realtime     edge_time;

  initial begin
    edge_failures    = 0;
    between_failures = 0;
    edge_time        = 0.0;
  end

  assign assertion_failures = edge_failures + between_failures;
  assign load_toggled       = (load != load_before_q);
  assign bus_changed        = ({use_odd, fine} != bus_before_q);

  // A reset_n that is still unknown counts as reset.
  always @(posedge clk_div or negedge reset_n) begin
    edge_time = $realtime;
    if (reset_n !== 1'b1) begin
      launched_q <= 1'b0;
    end else begin
      // code 32 is the only code with bit 5 set
      assert (!fine[5] || fine[4:0] == 5'b11111)
      else begin
        edge_failures++;
        $error("aegdel_logic: fine bus %b is not a code", fine);
      end

      // a new bus comes with a toggle
      assert (!launched_q || !bus_changed || load_toggled)
      else begin
        edge_failures++;
        $error("aegdel_logic: code bus changed without a load toggle");
      end

      // a toggle comes with a new bus, after reset or on wake
      assert (!launched_q || !load_toggled || bus_changed || first_q || wake_q)
      else begin
        edge_failures++;
        $error("aegdel_logic: load toggled with no new bus");
      end

      launched_q    <= 1'b1;
      first_q       <= ~launched_q;
      wake_q        <= restart;
      load_before_q <= load;
      bus_before_q  <= {use_odd, fine};
    end
  end

  // The bus must hold from the toggle's edge to the next one, so it changes
  // only at an edge of clk_div or when reset is asserted.
  always @(use_odd or fine) begin
    assert ($realtime == edge_time)
    else begin
      between_failures++;
      $error("aegdel_logic: code bus changed between clk_div edges");
    end
  end
  // verilator lint_on BLKSEQ
`endif

endmodule
