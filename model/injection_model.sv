// Injection: the pulse a fixed latency after each reference edge and the pair's pull on the tank.
`timescale 1ps/1fs
module injection_model (
  input  logic ref_clk,
  input  logic inj_en,
  input  real  phase,
  input  real  stamp,
  input  real  freq,
  input  logic running,
  output real  kick,                     // phase step of this pulse, cycles
  output logic kick_evt,
  output real  theta,                    // tank phase at the conduction centroid, cycles, -0.5 to 0.5
  output logic pulse_evt                 // toggles at each pulse, theta valid
);
  import model_params::get;

  // PARAMETERS
  real latency;                          // s, reference edge to the pair's conduction centroid
  real beta;                             // share of the phase error a pulse removes near a crossing
  real kick_delay;                       // s, constant delay of the tank by each pulse

  initial begin
    latency    = get("inj_latency_s");
    beta       = get("beta");
    kick_delay = get("kick_s");
    kick       = 0.0;
    kick_evt   = 1'b0;
    theta      = 0.0;
    pulse_evt  = 1'b0;
    assert (beta > 0.0 && beta < 1.0) else $error("injection_model: beta %g outside 0 to 1", beta);
  end

  // The pair shorts the tank, so it pulls the phase towards the nearer of the two crossings:
  // a step of -beta/(4 pi) sin(4 pi theta), which is -beta theta near either crossing.
  real here;

  always @(posedge ref_clk)
    if (inj_en === 1'b1) begin
      #(latency * 1e12);
      if (running) begin
        here      = phase + freq * ($realtime - stamp) * 1e-12;
        theta     = here - $floor(here + 0.5);
        pulse_evt <= !pulse_evt;
        kick      = -beta / (4.0 * 3.14159265358979) * $sin(4.0 * 3.14159265358979 * theta)
                    - kick_delay * freq;
        kick_evt  <= !kick_evt;
      end
    end
endmodule
