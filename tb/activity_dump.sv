// ------------------------------------------------------------------------------
// activity_dump.sv    Switching activity of the reset bench's logic
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module activity_dump;

  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(0, logic_reset_tb.dut);
  end

endmodule
