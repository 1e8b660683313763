// -----------------------------------------------------------------------------
// detector_model.sv    Behavioural phase detector with decision latches
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module detector_model #(
    parameter real PERIOD_NS    = 1.25,
    parameter real DEAD_LEAD_NS = 0.008,
    parameter real DEAD_LAG_NS  = 0.008
) (
    input  logic ref_clock,
    input  logic fb_clock,
    input  logic clear,
    output logic lead,
    output logic lag
);

    real ref_time;
    real error_ns;
    logic clear_seen;

    initial begin
        ref_time   = 0.0;
        lead       = 1'b0;
        lag        = 1'b0;
        clear_seen = 1'b0;
    end

    always @(posedge ref_clock) ref_time = $realtime;

    // error folded into one period around zero
    always @(posedge fb_clock) begin
        error_ns = $realtime - ref_time;
        if (error_ns > PERIOD_NS / 2.0)
            error_ns = error_ns - PERIOD_NS;
        if (error_ns > DEAD_LEAD_NS)
            lead = 1'b1;
        else if (error_ns < -DEAD_LAG_NS)
            lag = 1'b1;
    end

    // every toggle of clear empties both latches
    always @(clear) begin
        lead = 1'b0;
        lag  = 1'b0;
    end

endmodule
