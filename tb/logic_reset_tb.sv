// ------------------------------------------------------------------------------
// logic_reset_tb.sv    Unknown outputs during and after reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

  localparam int CHECK_CYCLES = 400;

  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        lead = 1'b0;
  logic        lag = 1'b0;
  logic        stby_req = 1'b0;
  logic        reg_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [7:0]  reg_wdata = 8'd0;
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
  logic        reg_ack;
  logic [7:0]  reg_rdata;
  logic [31:0] outputs;
  logic [31:0] unknown = '0;
  int          unknown_outputs;

  always #5 clk_div = ~clk_div;

  // Decisions that walk the cold start through its search, then a standby
  // request and a wake
  int cycle = 0;

  always @(posedge clk_div) begin
    cycle++;
    lag      <= (cycle % 23) < 9;
    lead     <= (cycle % 23) > 12;
    stby_req <= (cycle > 250) && (cycle < 300);
  end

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

  assign outputs = {pd_clear, even, odd, use_odd, fine, load, gate_en, locked, cal_fail,
                    stby_ack, reg_ack, reg_rdata};

  // Every output bit that is ever X or Z once reset has been asserted counts
  task automatic check_outputs();
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  initial begin
    #12;
    rst_n = 1'b0;
    #1;
    check_outputs();
    repeat (4) begin
      @(negedge clk_div);
      check_outputs();
    end
    rst_n = 1'b1;
    repeat (CHECK_CYCLES) begin
      @(posedge clk_div);
      #1;
      check_outputs();
      @(negedge clk_div);
      check_outputs();
    end

    unknown_outputs = $countones(unknown);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
    $finish(0);
  end

endmodule
