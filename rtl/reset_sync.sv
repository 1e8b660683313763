// ------------------------------------------------------------------------------
// reset_sync.sv    Asynchronous assert, synchronous release of reset
// ------------------------------------------------------------------------------

module reset_sync (
  input  logic clk_div,
  input  logic rst_n,
  output logic reset_n
);

  logic stage_q;
  logic release_q;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      stage_q   <= 1'b0;
      release_q <= 1'b0;
    end else begin
      stage_q   <= 1'b1;
      release_q <= stage_q;
    end
  end

  assign reset_n = release_q;

endmodule
