// Early sampler: sign of the tank voltage a fixed share of a period before the centroid.
`timescale 1ps/1fs
module early_sampler (
  input  real  theta,
  input  real  freq,
  input  logic pulse_evt,
  output logic sign_e                    // 1: tank above its crossing at the early edge
);
  import model_params::get;

  // PARAMETERS
  real early;                            // tank periods from the early edge to the centroid
  real offset;                           // s, sampler offset referred to time
  real decide;                           // s, centroid to the latched decision

  initial begin
    early  = get("early_periods");
    offset = get("early_offset_s");
    decide = get("early_decide_s");
    sign_e = 1'b0;
    assert (early >= 0.12 && early <= 0.43)
      else $error("early_sampler: early edge %g of a period outside 0.12 to 0.43", early);
  end

  logic decision;

  always @(pulse_evt) begin
    decision = $sin(2.0 * 3.14159265358979 * (theta - early - offset * freq)) > 0.0;
    sign_e <= #(decide * 1e12) decision;
  end
endmodule
