// Reset test: every output of altinject_ctrl is known at each clock from reset to the search.
`timescale 1ps/1fs
module reset_tb;
  logic rst_n;
  logic refo = 1'b0, clk_lg = 1'b0, clk_d16 = 1'b0;
  logic sign_c = 1'bx, sign_e = 1'bx;     // the latches hold no decision before injection
  logic sclk = 1'b0, cs_n, mosi = 1'b0;

  logic [5:0] band;
  logic inj_en, cp_en, pre, acq, up_acq, dn_acq, locked, lol, cal_fail, miso;

  altinject_ctrl dut (
    .rst_n, .refo, .clk_lg, .clk_d16, .sign_c, .sign_e,
    .band, .inj_en, .cp_en, .pre, .acq, .up_acq, .dn_acq, .locked, .lol, .cal_fail,
    .sclk, .cs_n, .mosi, .miso
  );

  // CLOCKS: reference 400 MHz, clk_lg a quarter of it, d16 free-running at 415 MHz
  always #1250 refo = !refo;
  logic half = 1'b0;

  always @(posedge refo) begin
    half = !half;
    if (half) clk_lg <= #80 !clk_lg;
  end
  initial begin
    #137;
    forever #1205 clk_d16 = !clk_d16;
  end

  // CHECK
  localparam int OUTPUTS = 16;
  logic [OUTPUTS-1:0] seen_unknown = '0;
  logic [OUTPUTS-1:0] outputs;
  string names [OUTPUTS] = '{"band[0]", "band[1]", "band[2]", "band[3]", "band[4]", "band[5]",
                             "inj_en", "cp_en", "pre", "acq", "up_acq", "dn_acq",
                             "locked", "lol", "cal_fail", "miso"};
  int checks = 0;

  assign outputs = {miso, cal_fail, lol, locked, dn_acq, up_acq, acq, pre, cp_en, inj_en, band};

  task automatic sample();
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen_unknown[i] = 1'b1;
    checks++;
  endtask

  always @(negedge refo or negedge clk_lg or negedge clk_d16) if (rst_n !== 1'bx) sample();

  initial begin
    int unknown;
    #1 rst_n = 1'b0;
    cs_n = 1'b1;
    #100000 rst_n = 1'b1;
    fork
      wait (dut.state == 4'd2);
      #2e6;
    join_any
    disable fork;
    // one more clk_lg cycle into the search
    @(posedge clk_lg);
    @(negedge clk_lg);
    unknown = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (seen_unknown[i]) begin
        unknown++;
        $display("unknown output: %s", names[i]);
      end
    if (dut.state != 4'd2) $display("reset test: the search did not start within 2 us");
    $display("reset test: %0d samples from reset to the search, search started %0d", checks, dut.state == 4'd2);
    $display("unknown outputs %0d", unknown + (dut.state != 4'd2));
    $finish;
  end
endmodule
