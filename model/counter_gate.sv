// clk_d16 at the counter's flops: the route's skew and the divider's jitter, with divider slips.
`timescale 1ps/1fs
module counter_gate (
  input  logic d16,
  input  int   slip_edges,               // edges a slip adds: 1 flips d16, 2 adds a short pulse
  input  logic slip_evt,                 // toggles with each slip
  output logic d16_gate
);
  import model_params::get;

  // PARAMETERS
  real skew;                             // s, d16 edge to its arrival at the counter
  real jitter;                           // s rms, independent at each edge
  integer seed;

  logic flip;

  initial begin
    skew     = get("gate_skew_s");
    jitter   = get("gate_jitter_s");
    seed     = $rtoi(get("gate_seed"));
    flip     = 1'b0;
    d16_gate = 1'b0;
    assert (skew + 4.0 * jitter >= 0.0) else $error("counter_gate: skew less jitter is negative");
  end

  real late;

  always @(d16) begin
    late = skew + jitter * $dist_normal(seed, 0, 1000000) / 1.0e6;
    d16_gate <= #((late > 0.0 ? late : 0.0) * 1e12) d16 ^ flip;
  end

  always @(slip_evt)
    if (slip_edges == 1) begin
      flip     = !flip;
      d16_gate = !d16_gate;
    end else if (slip_edges == 2) begin
      d16_gate = !d16_gate;
      #20 d16_gate = !d16_gate;
    end
endmodule
