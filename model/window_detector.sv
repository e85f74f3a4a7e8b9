// Centre detector: sign of the hold nodes' difference over the pair's conduction window.
`timescale 1ps/1fs
module window_detector (
  input  real  theta,
  input  real  freq,
  input  logic pulse_evt,
  output logic sign_c                    // 1: tank early of the null at a rising crossing
);
  import model_params::get;

  // PARAMETERS
  real null_lead;                        // s, lead of the tank's crossing on the centroid at the null
  real offset;                           // s, comparator and window switch offset, referred to time
  real decide;                           // s, centroid to the latched decision

  initial begin
    null_lead = get("window_null_s");
    offset    = get("window_offset_s");
    decide    = get("window_decide_s");
    sign_c    = 1'b0;
  end

  logic decision;

  always @(pulse_evt) begin
    decision = $sin(2.0 * 3.14159265358979 * (theta - (null_lead + offset) * freq)) > 0.0;
    sign_c <= #(decide * 1e12) decision;
  end
endmodule
