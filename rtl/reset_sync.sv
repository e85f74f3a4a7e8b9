// Reset synchroniser: asserts at once, releases on the second clock edge.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  sync_bit u_sync (.clk, .rst_n, .d(1'b1), .q(rst_sync_n));
endmodule
