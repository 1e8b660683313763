// -----------------------------------------------------------------------------
// divider_model.sv    Behavioural divide-by-8 with delay and hold
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module divider_model #(
    parameter real DELAY_NS = 0.0,
    parameter bit  EDGE     = 1'b1
) (
    input  logic clk,
    input  logic hold,
    output logic clk_div
);

    logic [2:0] count_q;

    initial begin
        count_q = 3'd0;
        clk_div = 1'b0;
    end

    // count on the clk edge the TSPC stages run on
    always @(clk)
        if (clk === EDGE && !hold) begin
            count_q = count_q + 3'd1;
            clk_div <= #(DELAY_NS) count_q[2];
        end

endmodule
