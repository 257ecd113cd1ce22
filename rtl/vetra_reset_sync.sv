// Reset release synchroniser: asserts with rst_n, releases on the second clock edge
module vetra_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic synced_n
);

  logic first_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_n  <= 1'b0;
      synced_n <= 1'b0;
    end else begin
      first_n  <= 1'b1;
      synced_n <= first_n;
    end
  end

endmodule
