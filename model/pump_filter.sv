// cp_lpf: early/late gates, mode mux, bang-bang pump and the series RC filter onto vt.
`timescale 1ps/1fs
module pump_filter (
  input  logic sc,
  input  logic se,
  input  logic up_acq,
  input  logic dn_acq,
  input  logic acq,
  input  logic cp_en,
  input  logic pre,
  output real  vt
);
  import model_params::get;

  // PARAMETERS
  real current;                          // A, pump current either way
  real resistance;                       // ohm, filter series resistor
  real capacitance;                      // F, filter capacitor
  real preset_resistance;                // ohm, preset switch onto the filter capacitor
  real vt_mid;                           // V, preset voltage
  real vt_low, vt_high;                  // V, where the pump's sources leave saturation
  real tick;                             // s, update interval of vt

  real    vc;                            // V on the filter capacitor
  real    last;                          // ps
  integer drive;                         // +1 up, -1 down, 0 off

  initial begin
    current           = get("pump_a");
    resistance        = get("filter_ohm");
    capacitance       = get("filter_f");
    preset_resistance = get("preset_ohm");
    vt_mid            = get("vt_mid_v");
    vt_low            = get("vt_low_v");
    vt_high           = get("vt_high_v");
    tick              = get("pump_tick_s");
    vc    = vt_mid;
    vt    = vt_mid;
    last  = 0.0;
    drive = 0;
  end

  real span;

  task advance();
    span = ($realtime - last) * 1e-12;
    if (pre === 1'b1)
      vc = vt_mid + (vc - vt_mid) * $exp(-span / (preset_resistance * capacitance));
    else
      vc = vc + drive * current * span / capacitance;
    if (vc > vt_high) vc = vt_high;
    if (vc < vt_low) vc = vt_low;
    last = $realtime;
  endtask

  // VT
  always @(sc or se or up_acq or dn_acq or acq or cp_en or pre) begin
    advance();
    if (cp_en !== 1'b1 || pre === 1'b1) drive = 0;
    else if (acq === 1'b1) drive = (up_acq === 1'b1) - (dn_acq === 1'b1);
    else begin
      // early = sc xor se, taken here rather than from a net so that it is never a step stale
      assert ((sc === 1'b0 || sc === 1'b1) && (se === 1'b0 || se === 1'b1)) else $error("pump_filter: detector signs unknown while tracking");
      drive = (sc ^ se) ? 1 : -1;
    end
    vt = vc + drive * current * resistance;
  end

  always begin
    #(tick * 1e12);
    advance();
    vt = vc + drive * current * resistance;
  end
endmodule
