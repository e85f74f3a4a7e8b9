// Lock detector: consecutive count windows within tolerance and no wrap across them.
module lock_detector #(
  parameter int WINDOWS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,                // tracking or locked
  input  logic        count_done,
  input  logic [15:0] count,
  input  logic        count_dead,
  input  logic [15:0] exact,
  input  logic [1:0]  tolerance,          // accepted count error
  input  logic        wrap,               // a slip seen since the last clock
  output logic        qualified,          // WINDOWS good windows in a row
  output logic        bad                 // one cycle: a window out of tolerance or a wrap
);
  logic [2:0]  good;
  logic [15:0] error;
  logic        window_bad;

  assign error      = (count > exact) ? count - exact : exact - count;
  assign window_bad = count_dead || error > {14'd0, tolerance};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      good      <= '0;
      qualified <= 1'b0;
      bad       <= 1'b0;
    end else if (!run) begin
      good      <= '0;
      qualified <= 1'b0;
      bad       <= 1'b0;
    end else begin
      bad <= wrap || (count_done && window_bad);
      if (wrap || (count_done && window_bad)) begin
        good      <= '0;
        qualified <= 1'b0;
      end else if (count_done && good != 3'(WINDOWS)) begin
        good <= good + 3'd1;
        if (good == 3'(WINDOWS - 1)) qualified <= 1'b1;
      end
    end
endmodule
