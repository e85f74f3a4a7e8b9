// Oscillator: band table, varactor gain and start-up delay, as the tank's phase in cycles.
`timescale 1ps/1fs
module osc_model (
  input  logic       power,              // supply up
  input  logic       stop,               // tank held dead
  input  logic [5:0] band,
  input  real        vt,
  input  real        kick,               // phase step of the last pulse, cycles
  input  logic       kick_evt,           // toggles with each pulse
  output real        phase,              // tank phase at stamp, cycles; 0 is a rising crossing
  output real        stamp,              // ps
  output real        freq,               // Hz
  output logic       running,
  output logic       changed             // toggles whenever phase, stamp or freq are renewed
);
  import model_params::get;

  // PARAMETERS
  real band_hz [64];                     // Hz, free-running frequency of each code at vt = vt_mid
  real kvco;                             // Hz/V, slope at the tuning voltage
  real vt_mid;                           // V, preset tuning voltage
  real start_delay;                      // s, from supply or release of stop to a settled tank

  integer starts;

  function automatic real frequency();
    return band_hz[band] + kvco * (vt - vt_mid);
  endfunction

  task automatic renew(input real step);
    phase   = phase + freq * ($realtime - stamp) * 1e-12 + step;
    stamp   = $realtime;
    freq    = frequency();
    changed <= !changed;
    assert (freq > 4e9 && freq < 9e9) else $error("osc_model: frequency %g Hz out of the model's range", freq);
  endtask

  initial begin
    for (int code = 0; code < 64; code++) band_hz[code] = get($sformatf("band_hz.%0d", code));
    kvco        = get("kvco_hz_per_v");
    vt_mid      = get("vt_mid_v");
    start_delay = get("osc_start_s");
    running = 1'b0;
    changed = 1'b0;
    phase   = 0.0;
    stamp   = 0.0;
    freq    = 0.0;
    starts  = 0;
  end

  // START AND STOP
  // Each change of power or stop books a start; only the newest booking may start the tank.
  integer booked;

  always @(power or stop) begin
    starts = starts + 1;
    if (running) begin
      running = 1'b0;
      changed <= !changed;
    end
    if (power === 1'b1 && stop === 1'b0) booked <= #(start_delay * 1e12) starts;
  end

  always @(booked)
    if (booked == starts) begin
      phase   = 0.0;
      stamp   = $realtime;
      freq    = frequency();
      running = 1'b1;
      changed <= !changed;
    end

  // TUNING AND PULSES
  always @(band or vt)
    if (running) begin
      assert (!$isunknown(band)) else $error("osc_model: band unknown");
      renew(0.0);
    end

  always @(kick_evt)
    if (running) renew(kick);
endmodule
