// Reference watchdog in clk_d16: flags a clk_lg toggle that stops moving.
module watchdog #(
  parameter int LIMIT   = 32,             // clk_d16 cycles without a toggle edge, 8 clk_lg cycles
  parameter int RECOVER = 16              // toggle edges seen before the flag clears
) (
  input  logic clk_d16,
  input  logic rst_n,
  input  logic lg_tog,                    // flips every clk_lg cycle
  output logic ref_dead
);
  logic       tog_sync, tog_last;
  logic [7:0] quiet, alive;

  sync_bit u_sync (.clk(clk_d16), .rst_n(rst_n), .d(lg_tog), .q(tog_sync));

  // The flag is held for RECOVER clk_lg cycles after the reference returns, so that clk_lg,
  // which has just restarted, samples it.
  always_ff @(posedge clk_d16 or negedge rst_n)
    if (!rst_n) begin
      tog_last <= 1'b0;
      quiet    <= '0;
      alive    <= '0;
      ref_dead <= 1'b0;
    end else begin
      tog_last <= tog_sync;
      if (tog_sync != tog_last) begin
        quiet <= '0;
        if (alive != 8'(RECOVER)) alive <= alive + 8'd1;
      end else if (quiet != 8'(LIMIT)) begin
        quiet <= quiet + 8'd1;
      end
      if (quiet == 8'(LIMIT)) begin
        ref_dead <= 1'b1;
        alive    <= '0;
      end else if (alive == 8'(RECOVER)) begin
        ref_dead <= 1'b0;
      end
    end
endmodule
