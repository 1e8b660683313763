// ------------------------------------------------------------------------------
// register_block.sv    Four-phase register bus and control registers
// ------------------------------------------------------------------------------

module register_block (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       stby_ack,
  input  logic [5:0] coarse,
  input  logic [5:0] fine_count,
  input  logic       k_update,
  input  logic [7:0] k_measured,
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  output logic       request,
  output logic       run,
  output logic       load,
  output logic       start,
  output logic       k_written,
  output logic [5:0] override_coarse,
  output logic [5:0] override_fine,
  output logic [7:0] k_value,
  output logic [5:0] k_step,
  output logic [3:0] threshold
);

  // register map
  localparam logic [2:0] ADDR_CONTROL   = 3'd0;
  localparam logic [2:0] ADDR_COARSE    = 3'd1;
  localparam logic [2:0] ADDR_FINE      = 3'd2;
  localparam logic [2:0] ADDR_K         = 3'd3;
  localparam logic [2:0] ADDR_THRESHOLD = 3'd4;
  localparam logic [2:0] ADDR_STATUS    = 3'd5;
  localparam logic [2:0] ADDR_CODE      = 3'd6;
  localparam logic [2:0] ADDR_COUNT     = 3'd7;

  localparam logic [7:0] K_RESET         = 8'd21;
  localparam logic [3:0] THRESHOLD_RESET = 4'd6;
  localparam logic [5:0] FINE_MAX        = 6'd32;

  logic       request_sync;
  logic       access;
  logic       finish;
  logic       ack_q;
  logic       ack_d;
  logic [7:0] rdata_q;
  logic [7:0] rdata_d;
  logic       run_q;
  logic       run_d;
  logic       override_q;
  logic       override_d;
  logic [5:0] override_coarse_q;
  logic [5:0] override_coarse_d;
  logic [5:0] override_fine_q;
  logic [5:0] override_fine_d;
  logic [7:0] k_value_q;
  logic [7:0] k_value_d;
  logic [5:0] k_step_q;
  logic [5:0] k_step_d;
  logic [5:0] k_step_written;
  logic [5:0] k_step_measured;
  logic [3:0] threshold_q;
  logic [3:0] threshold_d;
  logic       write;
  logic       write_run;
  logic       write_override;
  logic [5:0] write_code;
  logic [3:0] write_threshold;

  // request synchroniser
  bit_sync u_request_sync (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .data_in  (reg_req),
    .data_out (request_sync)
  );

  // handshake
  assign access = request_sync & ~ack_q;
  assign finish = ~request_sync & ack_q;
  assign write  = access & reg_we;

  // write fields
  assign write_run       = reg_wdata[0];
  assign write_override  = reg_wdata[1];
  assign write_code      = reg_wdata[5:0];
  assign write_threshold = reg_wdata[3:0];

  always_comb begin
    if (access)
      ack_d = 1'b1;
    else if (finish)
      ack_d = 1'b0;
    else
      ack_d = ack_q;
  end

  // read data
  always_comb begin
    rdata_d = rdata_q;
    if (access) begin
      case (reg_addr)
        ADDR_CONTROL:   rdata_d = {6'd0, override_q, run_q};
        ADDR_COARSE:    rdata_d = {2'd0, override_coarse_q};
        ADDR_FINE:      rdata_d = {2'd0, override_fine_q};
        ADDR_K:         rdata_d = k_value_q;
        ADDR_THRESHOLD: rdata_d = {4'd0, threshold_q};
        ADDR_STATUS:    rdata_d = {5'd0, stby_ack, cal_fail, locked};
        ADDR_CODE:      rdata_d = {2'd0, coarse};
        ADDR_COUNT:     rdata_d = {2'd0, fine_count};
        default:        rdata_d = 8'd0;
      endcase
    end
  end

  // writes
  always_comb begin
    run_d             = run_q;
    override_d        = override_q;
    override_coarse_d = override_coarse_q;
    override_fine_d   = override_fine_q;
    k_value_d         = k_value_q;
    threshold_d       = threshold_q;
    if (write) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          run_d      = write_run;
          override_d = write_override;
        end
        ADDR_COARSE:    override_coarse_d = write_code;
        ADDR_FINE:      override_fine_d   = write_code;
        ADDR_K:         k_value_d         = reg_wdata;
        ADDR_THRESHOLD: threshold_d       = write_threshold;
        default: ;
      endcase
    end else if (k_update) begin
      k_value_d = k_measured;
    end
  end

  // Handoff step, clamped so that the fine code stays inside 0 to 32. It is
  // kept in a register of its own, written with K, because the clamp would
  // otherwise sit in front of the code arithmetic. Each source is clamped
  // before the select to keep the clamp off the end of the measurement.
  function automatic logic [5:0] clamp_step(input logic [7:0] value);
    if (value > {2'd0, FINE_MAX})
      return FINE_MAX;
    else if (value[5:0] == 6'd0)
      return 6'd1;
    else
      return value[5:0];
  endfunction

  assign k_step_written  = clamp_step(reg_wdata);
  assign k_step_measured = clamp_step(k_measured);

  always_comb begin
    if (write && reg_addr == ADDR_K)
      k_step_d = k_step_written;
    else if (!write && k_update)
      k_step_d = k_step_measured;
    else
      k_step_d = k_step_q;
  end

  // Run resets high, so the cold start begins after reset with no register
  // write.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      ack_q             <= 1'b0;
      rdata_q           <= 8'd0;
      run_q             <= 1'b1;
      override_q        <= 1'b0;
      override_coarse_q <= 6'd0;
      override_fine_q   <= 6'd16;
      k_value_q         <= K_RESET;
      k_step_q          <= K_RESET[5:0];
      threshold_q       <= THRESHOLD_RESET;
    end else begin
      ack_q             <= ack_d;
      rdata_q           <= rdata_d;
      run_q             <= run_d;
      override_q        <= override_d;
      override_coarse_q <= override_coarse_d;
      override_fine_q   <= override_fine_d;
      k_value_q         <= k_value_d;
      k_step_q          <= k_step_d;
      threshold_q       <= threshold_d;
    end
  end

  // Run written together with the override bit loads the override codes and
  // skips the cold start. Run written alone restarts a stopped or failed loop.
  assign load      = write && (reg_addr == ADDR_CONTROL) && write_run && write_override;
  assign start     = write && (reg_addr == ADDR_CONTROL) && write_run && !write_override;
  assign k_written = write && (reg_addr == ADDR_K);

  // outputs
  assign reg_ack         = ack_q;
  assign reg_rdata       = rdata_q;
  assign request         = request_sync;
  assign run             = run_q;
  assign override_coarse = override_coarse_q;
  assign override_fine   = override_fine_q;
  assign k_value         = k_value_q;
  assign k_step          = k_step_q;
  assign threshold       = threshold_q;

endmodule
