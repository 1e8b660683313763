// ------------------------------------------------------------------------------
// logic_cosim.sv    Loop logic and preset host for ngspice d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

`ifdef PRESET_FILE
`include `PRESET_FILE
`else
`include "preset_default.svh"
`endif

// The d_cosim shims map each port bit to one node and pass no port wider
// than 32 bits, so the outputs are split into three vectors. A deck lists
// each vector's nodes MSB first.
module logic_cosim (
  input  logic [4:0]  in_bits,
  output logic [15:0] out_control,
  output logic [6:0]  out_bus,
  output logic [17:0] out_code
);

  localparam int STEPS = 1;

  logic        clk_div;
  logic        rst_n;
  logic        pd_clear;
  logic [4:0]  even;
  logic [4:0]  odd;
  logic        use_odd;
  logic [5:0]  fine;
  logic        load;
  logic        gate_en;
  logic        locked;
  logic        cal_fail;
  logic        stby_ack;
  logic        reg_req;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_ack;
  logic [2:0]  step_q;
  logic [2:0]  step_d;
  logic        request_q;
  logic        request_d;
  logic [5:0]  coarse;
  logic [5:0]  fine_count;
  logic [11:0] combined;

  assign clk_div = in_bits[0];
  assign rst_n   = in_bits[1];

  // The host only writes, so the read data is left open
  // verilator lint_off PINCONNECTEMPTY
  aegdel_logic u_logic (
    .clk_div   (clk_div),
    .rst_n     (rst_n),
    .lead      (in_bits[2]),
    .lag       (in_bits[3]),
    .stby_req  (in_bits[4]),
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
    .reg_rdata ()
  );
  // verilator lint_on PINCONNECTEMPTY

  // The override registers are deposited once the logic's own reset has
  // been released (third falling edge after rst_n), because three register
  // writes cost 17 divided cycles of the transistor run. One write of run and
  // override then loads the codes.
  logic       deposited;
  logic [1:0] released;

  initial begin
    deposited = 1'b0;
    released  = 2'd0;
  end

  always @(negedge clk_div)
    if (!rst_n)
      released = 2'd0;
    else if (released != 2'd3)
      released = released + 2'd1;
    else if (!deposited) begin
      u_logic.u_register_block.override_coarse_q = 6'(`PRESET_COARSE);
      u_logic.u_register_block.override_fine_q   = 6'(`PRESET_FINE);
      u_logic.u_register_block.k_value_q         = 8'(`PRESET_K);
      deposited = 1'b1;
    end

  assign reg_addr  = 3'd0;
  assign reg_wdata = 8'd3;

  // Host handshake, one write per request. It runs on clk_div's falling
  // edge, half a cycle away from the logic's sampling edge.
  always_comb begin
    request_d = request_q;
    step_d    = step_q;
    if (step_q != 3'(STEPS)) begin
      if (!request_q && !reg_ack && deposited)
        request_d = 1'b1;
      else if (request_q && reg_ack) begin
        request_d = 1'b0;
        step_d    = step_q + 3'd1;
      end
    end
  end

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      request_q <= 1'b0;
      step_q    <= 3'd0;
    end else begin
      request_q <= request_d;
      step_q    <= step_d;
    end
  end

  assign reg_req = request_q;
  assign reg_we  = 1'b1;

  // observability; fine bus weights 1, 2, 4, 8, 16 and 1
  assign coarse     = use_odd ? {odd, 1'b1} : {even, 1'b0};
  assign fine_count = {1'b0, fine[4:0]} + {5'd0, fine[5]};
  assign combined   = {6'd0, coarse} * 12'(`PRESET_K) + {6'd0, fine_count};

  // vectors for the deck
  assign out_control = {stby_ack, cal_fail, locked, gate_en, use_odd, odd, even, pd_clear};
  assign out_bus     = {load, fine};
  assign out_code    = {combined, coarse};

endmodule
