// ------------------------------------------------------------------------------
// settling_cosim.sv    Logic with the fitted line and divider models
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef FIT_PERIOD_NS
`include "line_fit.svh"
`endif

module settling_cosim (
  input  logic [4:0]  in_bits,
  output logic [15:0] out_control,
  output logic [6:0]  out_bus,
  output logic [17:0] out_code,
  output logic [1:0]  out_clock
);

  logic clk_out;
  logic clk_div;

  // divider on the bridged clk_gated, as the TSPC stages run
  divider_model #(
    .DELAY_NS (`FIT_DIVIDER_NS),
    .EDGE     (1'(`FIT_DIVIDER_EDGE))
  ) u_divider (
    .clk     (in_bits[0]),
    .hold    (1'b0),
    .clk_div (clk_div)
  );

  line_fit_model u_line (
    .even    (out_control[5:1]),
    .odd     (out_control[10:6]),
    .use_odd (out_control[11]),
    .fine    (out_bus[5:0]),
    .clk_out (clk_out)
  );

  logic_cosim u_logic (
    .in_bits     ({in_bits[4], in_bits[3], in_bits[2], in_bits[1], clk_div}),
    .out_control (out_control),
    .out_bus     (out_bus),
    .out_code    (out_code)
  );

  assign out_clock = {clk_div, clk_out};

endmodule
