// -----------------------------------------------------------------------------
// divider_model.sv    Behavioural divide-by-8 with static hold
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module divider_model (
    input  logic clk,
    input  logic hold,
    output logic clk_div
);

    logic [2:0] count_q;

    initial count_q = 3'd0;

    always @(posedge clk)
        if (!hold)
            count_q <= count_q + 3'd1;

    assign clk_div = count_q[2];

endmodule
