// -----------------------------------------------------------------------------
// line_fit_model.sv    Forward path fitted to open-loop runs of the line
// -----------------------------------------------------------------------------
// The path delay comes from line_fit.svh, which the loop bench writes at each
// corner: measured on the whole transistor path at the codes of the phase
// step, fitted at every other code. The input edges are the clock source's
// own, so no threshold crossing is detected in the model. The tap select
// captures use_odd and the fine code two or three input periods after the
// load toggle, so both act a fixed three periods after they change. The tree
// indices are not latched and act at once.
`timescale 1ns/1ps

`ifndef FIT_PERIOD_NS
`include "line_fit.svh"
`endif

module line_fit_model (
    input  logic [4:0]  even,
    input  logic [4:0]  odd,
    input  logic        use_odd,
    input  logic [5:0]  fine,
    output logic        clk_out
);

    localparam real CAPTURE_NS = 3.0 * `FIT_PERIOD_NS;

    logic       line_use_odd;
    logic [5:0] line_fine;
    integer     tap;
    integer     fine_count;
    real        delay_ns;
    real        edge_ns;

    always @(use_odd) line_use_odd <= #(CAPTURE_NS) use_odd;

    always @(fine) line_fine <= #(CAPTURE_NS) fine;

    // fine bus weights 1, 2, 4, 8, 16 and 1
    always @* begin
        tap        = line_use_odd ? 2 * odd + 1 : 2 * even;
        fine_count = line_fine[4:0] + line_fine[5];
        delay_ns   = `FIT_PATH_NS(tap, fine_count);
    end

    // source edges and one scheduled assignment for each
    initial begin
        clk_out = 1'b0;
        edge_ns = `FIT_EDGE0_NS;
        #(edge_ns);
        forever begin
            clk_out <= #(delay_ns) 1'b1;
            #(`FIT_PERIOD_NS / 2.0);
            clk_out <= #(delay_ns) 1'b0;
            #(`FIT_PERIOD_NS / 2.0);
        end
    end

endmodule
