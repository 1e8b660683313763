// ------------------------------------------------------------------------------
// loop_steps_cosim.sv    Logic with behavioural blocks for the loop steps
// ------------------------------------------------------------------------------
//
// Used while the loop was closed on behavioural blocks and the blocks were
// swapped for transistors one at a time. line_model always runs, and its
// clk_out drives the tree only in a deck without the transistor IP. Each
// define below keeps that block behavioural; without it the block's signals
// come from the transistors.
//
//   DETECTOR_MODEL  lead and lag from detector_model
//   DIVIDER_MODEL   clk_div from divider_model
//
//   Vector          Bits     Signal
//   in_bits         0        clk_div (transistor divider)
//                   1        rst_n
//                   2        lead (transistor detector)
//                   3        lag (transistor detector)
//                   4        stby_req
//                   5        clk_in
//                   6        clk_fb
//   out_control     as logic_cosim
//   out_fine        as logic_cosim
//   out_code        as logic_cosim
//   out_clock       0        clk_out from line_model
//                   1        clk_div in use
//
// The models take clk_in at the pin as the gated clock, and the detector
// model takes clk_fb at the pin, because the two receivers are alike.

`timescale 1ns/1ps

module loop_steps_cosim (
  input  logic [6:0]  in_bits,
  output logic [15:0] out_control,
  output logic [31:0] out_fine,
  output logic [17:0] out_code,
  output logic [1:0]  out_clock
);

  logic clk_gated;
  logic clk_out;
  logic clk_div;
  logic lead;
  logic lag;
  logic model_lead;
  logic model_lag;
  logic model_clk_div;

  // gate
  assign clk_gated = in_bits[5];

  // line
  line_model u_line (
    .clk_gated (clk_gated),
    .even      (out_control[5:1]),
    .odd       (out_control[10:6]),
    .use_odd   (out_control[11]),
    .fine      (out_fine),
    .clk_out   (clk_out)
  );

  // detector
  detector_model u_detector (
    .ref_clock (clk_gated),
    .fb_clock  (in_bits[6]),
    .clear     (out_control[0]),
    .lead      (model_lead),
    .lag       (model_lag)
  );

`ifdef DETECTOR_MODEL
  assign lead = model_lead;
  assign lag  = model_lag;
`else
  assign lead = in_bits[2];
  assign lag  = in_bits[3];
`endif

  // divider
  divider_model u_divider (
    .clk     (clk_gated),
    .hold    (1'b0),
    .clk_div (model_clk_div)
  );

`ifdef DIVIDER_MODEL
  assign clk_div = model_clk_div;
`else
  assign clk_div = in_bits[0];
`endif

  // logic and preset host
  logic_cosim u_logic (
    .in_bits     ({in_bits[4], lag, lead, in_bits[1], clk_div}),
    .out_control (out_control),
    .out_fine    (out_fine),
    .out_code    (out_code)
  );

  assign out_clock = {clk_div, clk_out};

endmodule
