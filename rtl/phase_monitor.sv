// Phase monitor: early/late sum and wrap count over windows of reference cycles, with its alarm.
module phase_monitor (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        clk_lg,
  input  logic        rst_lg_n,
  input  logic        run,               // tracking or locked, synchronised to clk_ref
  input  logic        early,
  input  logic        wrap,
  input  logic [3:0]  win_log2,          // window of 4 * 2**win_log2 reference cycles
  input  logic [3:0]  sum_limit,         // alarm at |sum| >= 8 * sum_limit
  input  logic [3:0]  wrap_limit,        // alarm at wraps >= wrap_limit in a window, 0 turns it off
  input  logic        track,             // clk_lg: run before its synchroniser
  input  logic        arm,               // clk_lg: locked; the alarm counts from the first lock
  input  logic        clear,             // clk_lg: clears and disarms the alarm
  output logic [31:0] phmon,             // clk_lg: {wraps since reset at the window's end, wraps, sum}
  output logic        alarm,             // clk_lg, sticky
  output logic        settled            // clk_lg: the last window of this run within both limits
);
  // WINDOWS, clk_ref
  logic signed [15:0] acc, acc_next, sum;
  logic [7:0]         wrap_acc, wrap_next, wraps, wraps_total, wraps_taken;
  logic [17:0]        cycle, last;
  logic               window_tog, run_last;

  assign last      = (18'd4 << win_log2) - 18'd1;
  assign acc_next  = acc + (early ? 16'sd1 : -16'sd1);
  assign wrap_next = (wrap && wrap_acc != 8'hff) ? wrap_acc + 8'd1 : wrap_acc;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      acc         <= '0;
      wrap_acc    <= '0;
      cycle       <= '0;
      sum         <= '0;
      wraps       <= '0;
      wraps_total <= '0;
      wraps_taken <= '0;
      window_tog  <= 1'b0;
      run_last    <= 1'b0;
    end else if (!run) begin
      // The window cut short by leaving tracking is still reported, with the slips that ended it.
      run_last <= 1'b0;
      if (run_last) begin
        sum         <= acc;
        wraps       <= wrap_acc;
        wraps_taken <= wraps_total;
        window_tog  <= !window_tog;
      end
      acc      <= '0;
      wrap_acc <= '0;
      cycle    <= '0;
    end else begin
      run_last <= 1'b1;
      if (wrap && wraps_total != 8'hff) wraps_total <= wraps_total + 8'd1;
      if (cycle == last) begin
        sum         <= acc_next;
        wraps       <= wrap_next;
        wraps_taken <= (wrap && wraps_total != 8'hff) ? wraps_total + 8'd1 : wraps_total;
        window_tog  <= !window_tog;
        acc        <= '0;
        wrap_acc   <= '0;
        cycle      <= '0;
      end else begin
        acc      <= acc_next;
        wrap_acc <= wrap_next;
        cycle    <= cycle + 18'd1;
      end
    end

  // CAPTURE AND ALARM, clk_lg
  // sum and wraps hold still until the next window ends, so they are read as they stand.
  logic        tog_lg, tog_last, armed;
  logic [15:0] magnitude;
  logic        over;

  sync_bit u_tog_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(window_tog), .q(tog_lg));

  // Each window is judged once, as it is taken.
  assign magnitude = sum[15] ? -sum : sum;
  assign over      = (sum_limit != 0 && magnitude >= {9'd0, sum_limit, 3'd0})
                  || (wrap_limit != 0 && wraps >= {4'd0, wrap_limit});

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) begin
      tog_last <= 1'b0;
      phmon    <= '0;
      armed    <= 1'b0;
      alarm    <= 1'b0;
      settled  <= 1'b0;
    end else begin
      tog_last <= tog_lg;
      if (clear) begin
        armed <= 1'b0;
        alarm <= 1'b0;
      end else begin
        if (arm) armed <= 1'b1;
        if (tog_lg != tog_last && (armed || arm) && over) alarm <= 1'b1;
      end
      if (tog_lg != tog_last) phmon <= {wraps_taken, wraps, sum};

      // A window cut short by leaving tracking is taken after track has fallen, so it never
      // counts towards the next run.
      if (!track)                  settled <= 1'b0;
      else if (tog_lg != tog_last) settled <= !over;
    end
endmodule
