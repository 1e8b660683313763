// -----------------------------------------------------------------------------
// line_model.sv    Behavioural delay line from clk_gated to clk_out
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module line_model #(
    parameter real FIXED_NS       = 0.70,
    parameter real COARSE_STEP_NS = 0.070,
    parameter real FINE_STEP_NS   = 0.0033
) (
    input  logic        clk_gated,
    input  logic [4:0]  even,
    input  logic [4:0]  odd,
    input  logic        use_odd,
    input  logic [31:0] fine,
    output logic        clk_out
);

    // present delay
    integer tap;
    integer fine_count;
    real    delay_ns;

    always @* begin
        tap = use_odd ? 2 * odd + 1 : 2 * even;
        fine_count = $countones(fine);
        delay_ns = FIXED_NS + tap * COARSE_STEP_NS + fine_count * FINE_STEP_NS;
    end

    // transport delay, one scheduled assignment for each edge
    initial clk_out = 1'b0;

    always @(posedge clk_gated) clk_out <= #(delay_ns) 1'b1;
    always @(negedge clk_gated) clk_out <= #(delay_ns) 1'b0;

endmodule
