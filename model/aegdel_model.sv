// ------------------------------------------------------------------------------
// aegdel_model.sv    Real-number model of Aegdel around the real logic
// ------------------------------------------------------------------------------
`timescale 1ns/1fs

`ifndef MODEL_CORNER
`include "model_params.svh"
`endif

// The behavioural blocks below stamp event times, so they use blocking
// assignments on clock edges by design.
// verilator lint_off BLKSEQ
// verilator lint_off SYNCASYNCNET

module aegdel_model (
  input  logic       clk_in,
  input  logic       clk_fb,
  input  logic       rst_n,
  input  logic       stby_req,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  real        drift_c,
  output logic       clk_out,
  output logic       locked,
  output logic       cal_fail,
  output logic       stby_ack,
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  output logic [5:0] coarse,
  output logic [5:0] fine_count,
  output logic       clk_div,
  output logic       lead,
  output logic       lag,
  output real        phase_error_ps,
  output int         assertion_failures
);

  // ------------------------------------------------------------------------------
  // Parameters at the corner
  // ------------------------------------------------------------------------------
  // Each quantity is held at the corner temperature and at 40 C either side,
  // index 0 cold, 1 at the corner, 2 hot, and interpolated in drift_c.
  localparam real DRIFT_STEP_C       = 40.0;
  localparam real LOCK_LIMIT_PS      = 25.0;
  localparam real HANDSHAKE_LIMIT_NS = 2000.0;
  localparam real CAPTURE_PERIODS    = 3.0;

  // An include without curves by tap gives MODEL_FINE_NS at every tap
`ifdef MODEL_FINE_TAP_NS
  localparam int FINE_TAP_COUNT = `MODEL_FINE_TAP_COUNT;
`else
  localparam int FINE_TAP_COUNT = 1;
`endif

  real receiver_ns [0:2];
  real select_ns   [0:2];
  real buffer_ns   [0:2];
  real divider_ns  [0:2];
  real tap_ns      [0:2][0:63];
  real fine_ns     [0:2][0:32];
  int  fine_taps   [0:FINE_TAP_COUNT-1];
  real fine_tap_ns [0:FINE_TAP_COUNT-1][0:2][0:32];
  real detector_ns;
  real lead_side_ns;
  real lag_side_ns;
  real offset_ns;

  initial begin
    receiver_ns  = `MODEL_RECEIVER_NS;
    select_ns    = `MODEL_SELECT_NS;
    buffer_ns    = `MODEL_BUFFER_NS;
    divider_ns   = `MODEL_DIVIDER_NS;
    tap_ns       = `MODEL_TAP_NS;
    fine_ns      = `MODEL_FINE_NS;
    detector_ns  = `MODEL_DETECTOR_NS;
    lead_side_ns = `MODEL_LEAD_SIDE_NS;
    lag_side_ns  = `MODEL_LAG_SIDE_NS;
    offset_ns    = `MODEL_OFFSET_NS;
`ifdef MODEL_FINE_TAP_NS
    fine_taps    = `MODEL_FINE_TAPS;
    fine_tap_ns  = `MODEL_FINE_TAP_NS;
`else
    fine_taps[0] = 0;
    foreach (fine_ns[side, code])
      fine_tap_ns[0][side][code] = fine_ns[side][code];
`endif
  end

  // Linear in drift between the corner and the measured point on its side
  function automatic real at_drift(input real cold, input real nominal, input real hot,
                                   input real drift);
    if (drift >= 0.0)
      return nominal + (hot - nominal) * drift / DRIFT_STEP_C;
    else
      return nominal + (nominal - cold) * drift / DRIFT_STEP_C;
  endfunction

  // Fine curve at a tap, linear between the taps measured and held at the
  // nearest one outside them
  function automatic real fine_at(input int tap, input int code, input int side);
    int  upper;
    real weight;
    if (tap <= fine_taps[0])
      return fine_tap_ns[0][side][code];
    if (tap >= fine_taps[FINE_TAP_COUNT-1])
      return fine_tap_ns[FINE_TAP_COUNT-1][side][code];
    upper = 1;
    while (fine_taps[upper] < tap)
      upper = upper + 1;
    weight = real'(tap - fine_taps[upper-1]) / real'(fine_taps[upper] - fine_taps[upper-1]);
    return fine_tap_ns[upper-1][side][code] * (1.0 - weight)
           + fine_tap_ns[upper][side][code] * weight;
  endfunction

  // ------------------------------------------------------------------------------
  // Logic
  // ------------------------------------------------------------------------------
  logic        pd_clear;
  logic [4:0]  even;
  logic [4:0]  odd;
  logic        use_odd;
  logic [5:0]  fine;
  logic        load;
  logic        gate_en;

  aegdel_logic u_logic (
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
    .load      (load),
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

  // codes as the logic drives them; fine bus weights 1, 2, 4, 8, 16 and 1
  assign coarse     = use_odd ? {odd, 1'b1} : {even, 1'b0};
  assign fine_count = {1'b0, fine[4:0]} + {5'd0, fine[5]};

  // ------------------------------------------------------------------------------
  // Receivers and clock gate
  // ------------------------------------------------------------------------------
  // The enable passes two flops on clk_in's falling edge, so the gate only
  // changes while clk_in is low.
  logic enable_sync;
  logic gate_open;
  logic clk_pass;
  logic clk_gated;
  real  receiver_delay;
  real  period_ns;

  initial begin
    enable_sync = 1'b0;
    gate_open   = 1'b0;
    clk_gated   = 1'b0;
  end

  always @(negedge clk_in) begin
    enable_sync <= gate_en;
    gate_open   <= enable_sync;
  end

  assign clk_pass = clk_in & gate_open;

  always @* receiver_delay = at_drift(receiver_ns[0], receiver_ns[1], receiver_ns[2], drift_c);

  always @(clk_pass) clk_gated <= #(receiver_delay) clk_pass;

  // ------------------------------------------------------------------------------
  // Line, fine stage and output buffer
  // ------------------------------------------------------------------------------
  // The tap select captures use_odd and the fine code on a retiming edge two
  // or three input periods after the load toggle, so both reach the line a
  // fixed three periods after the clk_div edge that changes them. The tree
  // indices are not latched and act at once.
  logic       line_use_odd;
  logic [5:0] line_fine_count;
  logic [5:0] line_coarse;
  real        capture_ns;

  always @* capture_ns = CAPTURE_PERIODS * period_ns;

  always @(use_odd) line_use_odd <= #(capture_ns) use_odd;

  always @(fine_count) line_fine_count <= #(capture_ns) fine_count;

  always @* line_coarse = line_use_odd ? {odd, 1'b1} : {even, 1'b0};

  // Delay from clk_gated to clk_out: tap node, select with the fine stage at
  // code 0, the fine curve at the tap and the buffer. Each edge takes the
  // codes present at the line when it enters.
  real line_delay;

  always @* begin
    line_delay = at_drift(tap_ns[0][line_coarse], tap_ns[1][line_coarse], tap_ns[2][line_coarse],
                          drift_c)
               + at_drift(select_ns[0], select_ns[1], select_ns[2], drift_c)
               + at_drift(fine_at(line_coarse, line_fine_count, 0),
                          fine_at(line_coarse, line_fine_count, 1),
                          fine_at(line_coarse, line_fine_count, 2), drift_c)
               + at_drift(buffer_ns[0], buffer_ns[1], buffer_ns[2], drift_c);
  end

  initial clk_out = 1'b0;

  always @(clk_gated) clk_out <= #(line_delay) clk_gated;

  // ------------------------------------------------------------------------------
  // Divider
  // ------------------------------------------------------------------------------
  // TSPC divide-by-8, counting on the clk_gated edge that the divider runs on
  logic [2:0] divide_count;
  real        divider_delay;

  initial begin
    divide_count = 3'd0;
    clk_div      = 1'b0;
  end

  always @* divider_delay = at_drift(divider_ns[0], divider_ns[1], divider_ns[2], drift_c);

  always @(clk_gated) begin
    if (clk_gated === 1'(`MODEL_DIVIDER_EDGE)) begin
      divide_count = divide_count + 3'd1;
      clk_div <= #(divider_delay) divide_count[2];
    end
  end

  // ------------------------------------------------------------------------------
  // Detector at the pins
  // ------------------------------------------------------------------------------
  // Error of each feedback edge against the last input edge that passed the
  // gate, folded into one period, so its sign flips at half a period as a
  // precharge detector's does.
  real input_edge_ns;
  real last_input_ns;
  real error_ns;

  initial begin
    input_edge_ns  = -1.0;
    last_input_ns  = -1.0;
    period_ns      = 0.0;
    phase_error_ps = 0.0;
    lead           = 1'b0;
    lag            = 1'b0;
  end

  always @(posedge clk_in) begin
    if (last_input_ns >= 0.0)
      period_ns = $realtime - last_input_ns;
    last_input_ns = $realtime;
    if (gate_open)
      input_edge_ns = $realtime;
  end

  always @(posedge clk_fb) begin
    if (input_edge_ns >= 0.0 && period_ns > 0.0) begin
      error_ns = $realtime - input_edge_ns;
      while (error_ns > period_ns / 2.0)
        error_ns = error_ns - period_ns;
      phase_error_ps = error_ns * 1000.0;
      if (error_ns > offset_ns + lead_side_ns)
        lead <= #(detector_ns) 1'b1;
      else if (error_ns < offset_ns - lag_side_ns)
        lag <= #(detector_ns) 1'b1;
    end
  end

  // every toggle of pd_clear empties both latches
  always @(pd_clear) begin
    lead = 1'b0;
    lag  = 1'b0;
  end

  // ------------------------------------------------------------------------------
  // Assertions
  // ------------------------------------------------------------------------------
  // The logic's own assertions on the code bus count with the model's.
  int         model_failures;
  logic       first_lock_seen;
  logic [5:0] last_coarse;
  real        request_since;
  real        release_since;

  assign assertion_failures = model_failures + u_logic.assertion_failures;

  initial begin
    model_failures     = 0;
    first_lock_seen    = 1'b0;
    last_coarse        = 6'd0;
    request_since      = -1.0;
    release_since      = -1.0;
  end

  // Codes in range. The check is on the code that the logic holds for the
  // line, because the fine bus carries codes 33 to 63 as 32, and the bus must
  // carry exactly that code. It runs between clk_div edges, once the bus and
  // the logic's code have both settled.
  always @(negedge clk_div) begin
    if (rst_n === 1'b1 && u_logic.reset_n === 1'b1) begin
      assert ((^{even, odd, use_odd, fine, load}) !== 1'bx && u_logic.fine_count <= 6'd32
              && (!fine[5] || fine[4:0] == 5'b11111) && fine_count == u_logic.fine_count
              && coarse == u_logic.coarse)
      else begin
        model_failures = model_failures + 1;
        $error("model: code out of range or off the bus, coarse %0d fine %0d, bus coarse %0d fine %b",
               u_logic.coarse, u_logic.fine_count, coarse, fine);
      end
    end
  end

  // One tap at a time once locked. Each cold start disarms the check until
  // the next lock, since its search moves in strides from tap 0.
  always @(posedge locked) first_lock_seen = 1'b1;

  always @(negedge rst_n) first_lock_seen = 1'b0;

  always @(posedge clk_div) begin
    if (u_logic.launch_start === 1'b1)
      first_lock_seen = 1'b0;
  end

  always @(coarse) begin
    if (first_lock_seen && (^coarse) !== 1'bx) begin
      assert (int'(coarse) - int'(last_coarse) <= 1 && int'(last_coarse) - int'(coarse) <= 1)
      else begin
        model_failures = model_failures + 1;
        $error("model: coarse moved from %0d to %0d after the lock", last_coarse, coarse);
      end
    end
    last_coarse = coarse;
  end

  // lock flag only inside the limit at the pins
  always @(posedge clk_fb) begin
    #0;
    if (locked === 1'b1) begin
      assert (phase_error_ps <= LOCK_LIMIT_PS && phase_error_ps >= -LOCK_LIMIT_PS)
      else begin
        model_failures = model_failures + 1;
        $error("model: lock flag high with %0.1f ps at the pins", phase_error_ps);
      end
    end
  end

  // Register handshake. Each phase must be answered within the limit, whether
  // or not clk_div is running.
  always @(reg_req or reg_ack) begin
    request_since = (reg_req === 1'b1 && reg_ack !== 1'b1) ? $realtime : -1.0;
    release_since = (reg_req !== 1'b1 && reg_ack === 1'b1) ? $realtime : -1.0;
  end

  always #(HANDSHAKE_LIMIT_NS / 4.0) begin
    if ((request_since >= 0.0 && $realtime - request_since > HANDSHAKE_LIMIT_NS)
        || (release_since >= 0.0 && $realtime - release_since > HANDSHAKE_LIMIT_NS)) begin
      model_failures = model_failures + 1;
      $error("model: register handshake open for over %0.0f ns", HANDSHAKE_LIMIT_NS);
      request_since = -1.0;
      release_since = -1.0;
    end
  end

endmodule
// verilator lint_on SYNCASYNCNET
// verilator lint_on BLKSEQ
