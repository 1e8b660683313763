// ------------------------------------------------------------------------------
// bit_sync.sv    Two-flop synchroniser for one asynchronous bit
// ------------------------------------------------------------------------------

module bit_sync (
  input  logic clk_div,
  input  logic rst_n,
  input  logic data_in,
  output logic data_out
);

  logic meta_q;
  logic sync_q;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      meta_q <= 1'b0;
      sync_q <= 1'b0;
    end else begin
      meta_q <= data_in;
      sync_q <= meta_q;
    end
  end

  assign data_out = sync_q;

endmodule
