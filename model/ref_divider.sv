// tspc_div4 on the reference: clk_lg, a quarter of the reference rate.
`timescale 1ps/1fs
module ref_divider (
  input  logic ref_clk,
  output logic lg
);
  import model_params::get;

  // PARAMETERS
  real delay;                            // s, reference edge to clk_lg edge

  logic state;

  initial begin
    delay = get("div4_delay_s");
    state = 1'b0;
    lg    = 1'b0;
  end

  always @(posedge ref_clk) begin
    state = !state;
    if (state) lg <= #(delay * 1e12) !lg;
  end
endmodule
