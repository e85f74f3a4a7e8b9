// Self-checking testbench: altinject_ctrl closed around the block models, one case a run.
`timescale 1ps/1fs
module logic_tb;
  // STIMULUS
  real    ref_hz;
  logic   ref_clk = 1'b0;
  logic   ref_run = 1'b1;
  logic   power = 1'b0;
  logic   osc_stop = 1'b0;
  logic   rst_n;
  logic   sclk = 1'b0, cs_n, mosi = 1'b0;
  int     slip_edges = 0;
  logic   slip_evt = 1'b0;

  // NETS
  logic [5:0] band;
  logic inj_en, cp_en, pre, acq, up_acq, dn_acq, locked, lol, cal_fail, miso;
  logic sign_c, sign_e, d16, d16_gate, lg;
  logic kick_evt, pulse_evt, running, changed;
  real  vt, kick, theta, phase, stamp, freq;

  altinject_ctrl dut (
    .rst_n, .refo(ref_clk), .clk_lg(lg), .clk_d16(d16_gate), .sign_c, .sign_e,
    .band, .inj_en, .cp_en, .pre, .acq, .up_acq, .dn_acq, .locked, .lol, .cal_fail,
    .sclk, .cs_n, .mosi, .miso
  );

  osc_model       u_osc   (.power, .stop(osc_stop), .band, .vt, .kick, .kick_evt,
                           .phase, .stamp, .freq, .running, .changed);
  injection_model u_inj   (.ref_clk, .inj_en, .phase, .stamp, .freq, .running,
                           .kick, .kick_evt, .theta, .pulse_evt);
  window_detector u_win   (.theta, .freq, .pulse_evt, .sign_c);
  early_sampler   u_early (.theta, .freq, .pulse_evt, .sign_e);
  pump_filter     u_pump  (.sc(sign_c), .se(sign_e), .up_acq, .dn_acq, .acq, .cp_en, .pre, .vt);
  tank_divider    u_div16 (.phase, .stamp, .freq, .running, .changed, .d16);
  counter_gate    u_gate  (.d16, .slip_edges, .slip_evt, .d16_gate);
  ref_divider     u_div4  (.ref_clk, .lg);

  // REFERENCE
  always begin
    if (ref_run) begin
      ref_clk = 1'b1;
      #(0.5e12 / ref_hz);
      ref_clk = 1'b0;
      #(0.5e12 / ref_hz);
    end else
      #1000;
  end

  // RECORD
  real    t_locked, t_lol;
  logic   inj_seen, locked_seen, lol_seen;
  int     failed;
  string  name;

  initial begin
    t_locked    = -1.0;
    t_lol       = -1.0;
    inj_seen    = 1'b0;
    locked_seen = 1'b0;
    lol_seen    = 1'b0;
    failed      = 0;
  end

  always @(posedge locked) if (t_locked < 0) begin t_locked = $realtime; locked_seen = 1'b1; end
  always @(posedge lol) if (t_lol < 0) begin t_lol = $realtime; lol_seen = 1'b1; end
  always @(posedge inj_en) inj_seen = 1'b1;

  // TANK SLIPS
  // A slip moves the tank's phase at the pulse to the next crossing. It is counted on the phase
  // unwrapped from pulse to pulse, which starts again whenever the pulses pause.
  real    unwrapped, theta_last, t_pulse, t_slip, t_pending;
  int     crossing, slips, slow_falls, false_locks;
  logic   pending;                       // a slip in lock, locked not yet fallen

  initial begin
    t_pulse     = -1.0;
    t_slip      = -1.0;
    slips       = 0;
    slow_falls  = 0;
    false_locks = 0;
    pending     = 1'b0;
  end

  always @(pulse_evt) begin
    if (t_pulse < 0.0 || $realtime - t_pulse > 2e12 / ref_hz) begin
      unwrapped = theta;
      crossing  = $rtoi($floor(2.0 * theta + 0.5));
    end else begin
      unwrapped = unwrapped + (theta - theta_last) - $floor(theta - theta_last + 0.5);
      if ($rtoi($floor(2.0 * unwrapped + 0.5)) != crossing) begin
        crossing = $rtoi($floor(2.0 * unwrapped + 0.5));
        slips++;
        t_slip = $realtime;
        if (locked === 1'b1 && !pending) begin
          pending   = 1'b1;
          t_pending = $realtime;
        end
      end
    end
    theta_last = theta;
    t_pulse    = $realtime;
    if (pending && $realtime - t_pending > 64e12 / ref_hz) begin
      slow_falls++;
      pending = 1'b0;
      $display("slip at %.3f us: locked still high 64 reference cycles later", us(t_pending));
    end
  end

  always @(negedge locked) pending = 1'b0;

  // Wraps the frequency detector reads, taken half a cycle after each clk_ref edge.
  int  wraps_read = 0, handovers = 0;
  real handover_lead;

  always @(negedge dut.clk_ref) if (dut.wrap === 1'b1) wraps_read++;
  always @(negedge acq)
    if (inj_seen) begin
      handover_lead = lead_ps();
      handovers++;
    end

  // Four lock windows are 512 reference cycles.
  always @(posedge locked)
    if (t_slip >= 0.0 && $realtime - t_slip < 512e12 / ref_hz) begin
      false_locks++;
      $display("locked at %.3f us: %.3f us after a slip, inside its four lock windows",
               us($realtime), us($realtime - t_slip));
    end

  // SEARCH RECORD
  // Each count the search takes is read half a clk_lg cycle before the edge that takes it, in the
  // approximation's and the final comparison's count states (2 and 5 of band_search).
  int  searches = 0, results = 0, count_high = 0;
  real t_search = -1.0;

  always @(posedge dut.search_start) begin
    searches++;
    t_search = $realtime;
  end
  always @(posedge dut.search_done) results++;

  always @(negedge lg)
    if (dut.u_search.count_done === 1'b1 && dut.u_search.abort === 1'b0
        && (dut.u_search.state == 2 || dut.u_search.state == 5) && dut.u_search.count > count_high)
      count_high = dut.u_search.count;

  // OVERRIDES
  // locked is judged 1 ps after any change, so that outputs moving on the same edge agree first.
  int  locks_off = 0, tracks_overridden = 0;
  real t_lock_off = -1.0;

  always @(locked, inj_en, cp_en)
    #1 if (locked === 1'b1 && (inj_en !== 1'b1 || cp_en !== 1'b1)) begin
      if (locks_off == 0) t_lock_off = $realtime;
      locks_off++;
    end

  always @(negedge lg)
    if (dut.track === 1'b1 && (dut.inj_override === 1'b1 || dut.cp_override === 1'b1)) tracks_overridden++;

  // TRACE, every 20 ns: time, vt, tank against 16 times the reference, state
  initial begin : trace
    string path;
    integer fd;
    if ($value$plusargs("trace=%s", path)) begin
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "logic_tb: cannot write %s", path);
      $fdisplay(fd, "# time_us vt_v offset_ppm state locked");
      forever begin
        #20000;
        $fdisplay(fd, "%.3f %.5f %.1f %0d %0d", us($realtime), vt,
                  running ? (freq / (16.0 * ref_hz) - 1.0) * 1e6 : 0.0, dut.state, locked);
      end
    end
  end

  // Lock windows read while tracking, and those one count off the exact 256.
  int windows = 0, windows_off = 0;

  always @(posedge dut.count_done)
    if (dut.track && !dut.searching) begin
      windows++;
      if (dut.count == 16'd255 || dut.count == 16'd257) windows_off++;
    end

  function automatic real us(input real t);
    return t * 1e-6;
  endfunction

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failed++;
      $display("check failed: %s: %s at %.3f us", name, what, us($realtime));
    end
  endtask

  // SPI HOST, mode 0, 10 MHz
  task automatic spi(input logic read, input logic [6:0] address, input logic [31:0] data,
                     output logic [31:0] got);
    logic [39:0] frame;
    frame = {read, address, data};
    got   = '0;
    cs_n  = 1'b0;
    #50000;
    for (int i = 39; i >= 0; i--) begin
      mosi = frame[i];
      #50000 sclk = 1'b1;
      if (i < 32) got[i] = miso;
      #50000 sclk = 1'b0;
    end
    #50000 cs_n = 1'b1;
    #100000;
  endtask

  task automatic write_reg(input logic [6:0] address, input logic [31:0] data);
    logic [31:0] unused;
    spi(1'b0, address, data, unused);
  endtask

  task automatic read_reg(input logic [6:0] address, output logic [31:0] data);
    spi(1'b1, address, 32'd0, data);
  endtask

  // HELPERS
  localparam logic [31:0] CTRL_RESET = 32'h0000_0101;
  localparam logic [31:0] CFG_RESET  = 32'h1C80_0D57;

  // Reset is asserted with the supply, so every domain resets before its clock runs.
  task automatic power_up();
    #1 rst_n = 1'b0;
    cs_n = 1'b1;
    #10000 power = 1'b1;
    #40000 rst_n = 1'b1;
  endtask

  typedef enum {LOCK_UP, LOCK_DOWN, CAL_FAIL_UP, ACQ_UP} status_t;

  // Waits for one status output to reach its level, at most limit_us.
  task automatic wait_status(input status_t status, input real limit_us);
    fork
      case (status)
        LOCK_UP:     wait (locked === 1'b1);
        LOCK_DOWN:   wait (locked === 1'b0);
        CAL_FAIL_UP: wait (cal_fail === 1'b1);
        ACQ_UP:      wait (acq === 1'b1);
      endcase
      #(limit_us * 1e6);
    join_any
    disable fork;
  endtask

  task automatic wait_locked(input real limit_us);
    wait_status(LOCK_UP, limit_us);
  endtask

  task automatic wait_cal_fail(input real limit_us);
    wait_status(CAL_FAIL_UP, limit_us);
  endtask

  // Clear every override and wait for the lock that follows.
  task automatic clear_overrides(output real cleared);
    write_reg(7'd0, CTRL_RESET);
    cleared     = $realtime;
    t_locked    = -1.0;
    locked_seen = 1'b0;
    wait_locked(20.0);
    check(locked_seen && us(t_locked - cleared) <= 20.0, "locked within 20 us of the clear");
  endtask

  function automatic real band_freq(input int code);
    return u_osc.band_hz[code < 0 ? 0 : code > 63 ? 63 : code];
  endfunction

  // Bound of the search: half the larger step beside the code plus one count.
  function automatic real search_bound(input int code);
    real step;
    step = code == 0 ? band_freq(0) - band_freq(1)
         : code == 63 ? band_freq(62) - band_freq(63)
         : ((band_freq(code - 1) - band_freq(code)) > (band_freq(code) - band_freq(code + 1))
            ? band_freq(code - 1) - band_freq(code) : band_freq(code) - band_freq(code + 1));
    return 0.5 * step + 16.0 * ref_hz / 1024.0;
  endfunction

  // The nearest code, or one that the counter cannot tell from it: within one count more.
  task automatic check_band();
    real target, nearest;
    target  = 16.0 * ref_hz;
    nearest = $abs(band_freq(0) - target);
    for (int code = 1; code < 64; code++)
      if ($abs(band_freq(code) - target) < nearest) nearest = $abs(band_freq(code) - target);
    check($abs(band_freq(band) - target) <= search_bound(band),
          $sformatf("band %0d at %.4f %% from the target within half a step and a count",
                    band, 100.0 * (band_freq(band) - target) / target));
    check($abs(band_freq(band) - target) <= nearest + target / 1024.0,
          $sformatf("band %0d the nearest code to within one count", band));
  endtask

  task automatic check_cold(input real limit_us);
    check(locked_seen && us(t_locked) <= limit_us, $sformatf("locked within %.0f us", limit_us));
    check_band();
  endtask

  task automatic hold_lock(input real span_us);
    logic lost;
    lost = 1'b0;
    fork
      @(negedge locked) lost = 1'b1;
      @(posedge lol) lost = 1'b1;
      #(span_us * 1e6);
    join_any
    disable fork;
    check(!lost && locked === 1'b1 && lol === 1'b0, $sformatf("lock held for %.0f us", span_us));
    check(dut.phase_alarm === 1'b0, "no phase alarm in lock");
  endtask

  // Lock held with no slip of the tank, lol aside.
  task automatic hold_still(input real span_us);
    logic lost;
    int   slips_before;
    lost         = 1'b0;
    slips_before = slips;
    fork
      @(negedge locked) lost = 1'b1;
      #(span_us * 1e6);
    join_any
    disable fork;
    check(!lost && locked === 1'b1 && slips == slips_before,
          $sformatf("lock held for %.0f us with no slip", span_us));
  endtask

  // Lead of the nearer tank crossing on the centroid at the last pulse, ps.
  function automatic real lead_ps();
    return (theta - $floor(2.0 * theta + 0.5) / 2.0) / freq * 1e12;
  endfunction

  // CASES
  initial begin : cases
    logic [31:0] value, previous;
    real target, limit_us;
    string lead_text;

    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("ref_hz=%f", ref_hz)) ref_hz = 400e6;
    limit_us = 20.0;

    if (name == "cold_392" || name == "cold_400" || name == "cold_408" || name == "midway"
        || name == "on_band_043" || name.substr(0, 6) == "in_hold") begin
      power_up();
      wait_locked(40.0);
      check_cold(limit_us);
      $display("result %s: ref %.3f MHz, locked at %.2f us, band %0d, vt %.3f V",
               name, ref_hz * 1e-6, us(t_locked), band, vt);
      if (name == "on_band_043" || name.substr(0, 6) == "in_hold") begin
        if (handovers == 0) lead_text = "none";
        else lead_text = $sformatf("%+.1f ps", handover_lead);
        $display("result %s: %0d wraps read and %0d tank slips by %.2f us, lead at the last hand-over %s",
                 name, wraps_read, slips, us($realtime), lead_text);
      end
      hold_lock(2.0);
    end

    else if (name == "out_of_reach") begin
      power_up();
      wait_cal_fail(60);
      check(cal_fail === 1'b1, "cal_fail set");
      t_lol = $realtime;
      check(!inj_seen, "injection never enabled");
      check(!locked_seen, "never locked");
      read_reg(7'd2, value);
      check(value[17:16] == 2'd3 && value[2] == 1'b1, $sformatf("STATUS shows three tries and cal_fail (0x%08x)", value));
      #2e6;
      check(inj_en === 1'b0 && pre === 1'b1 && cal_fail === 1'b1, "injection stays off");
      $display("result %s: ref %.3f MHz, cal_fail at %.2f us, band %0d", name, ref_hz * 1e-6, us(t_lol), band);
    end

    else if (name == "vt_at_floor") begin
      // The pump cannot take vt down to the 0.554 V this reference needs on band 27, so only
      // injection holds the tank, at a phase that tracking never brings to the null.
      power_up();
      wait_cal_fail(180);
      t_lol = $realtime;
      check(cal_fail === 1'b1, "cal_fail set");
      #1;
      check(inj_en === 1'b0 && pre === 1'b1, "injection off at cal_fail");
      #1e6;
      check(!locked_seen, "never locked");
      check(inj_en === 1'b0 && pre === 1'b1, "injection still off 1 us later");
      $display("result %s: ref %.4f MHz, cal_fail at %.2f us, band %0d, %0d tank slips",
               name, ref_hz * 1e-6, us(t_lol), band, slips);
    end

    else if (name == "ref_stops" || name == "osc_stops") begin
      power_up();
      wait_locked(40.0);
      check(locked_seen, "locked before the stop");
      #1e6;
      if (name == "ref_stops") ref_run = 1'b0;
      else osc_stop = 1'b1;
      #1e6;
      check(locked === 1'b0, "locked cleared");
      check(inj_en === 1'b0 && cp_en === 1'b0, "inj_en and cp_en dropped");
      check(pre === 1'b1, "pre asserted");
      check(lol === 1'b1, "lol set");
      if (name == "ref_stops") begin
        read_reg(7'd2, value);
        check(value[0] == 1'b0 && value[1] == 1'b1 && value[13] == 1'b0,
              $sformatf("STATUS shows no lock, lol and the reference stopped while it is stopped (0x%08x)", value));
      end
      if (name == "osc_stops") begin
        read_reg(7'd3, value);
        check(value[16] == 1'b0, $sformatf("FCOUNT shows no self-test pass (0x%08x)", value));
        read_reg(7'd2, value);
        check(value[14] == 1'b0, "STATUS shows the oscillator stopped");
      end else begin
        ref_run = 1'b1;
        #2e6;
        check(inj_en === 1'b0 && pre === 1'b1 && lol === 1'b1, "held off with lol after the reference returns");
        read_reg(7'd2, value);
        check(value[1] == 1'b1 && value[13] == 1'b1, $sformatf("STATUS shows lol and the reference alive (0x%08x)", value));
      end
      $display("result %s: locked at %.2f us, stopped at %.2f us", name, us(t_locked), us(t_locked) + 1.0);
    end

    else if (name == "gate_jitter") begin : gate_jitter
      // Place clk_d16 at the counter so that its rising edge meets the gate's launching edge
      // of clk_lg, once acquisition has set the tank's phase.
      real d16_at, lg_at, period;
      power_up();
      wait (acq === 1'b1);
      @(negedge acq);
      @(posedge lg) lg_at = $realtime;
      @(posedge d16) d16_at = $realtime;
      period = 1e12 / ref_hz;
      u_gate.skew = (period - (d16_at - lg_at)) * 1e-12;
      while (u_gate.skew < 0.0) u_gate.skew = u_gate.skew + period * 1e-12;
      wait_locked(40.0);
      check_cold(limit_us);
      hold_lock(3.0);
      check(windows_off > 0, "some lock windows read one count off, so the gate meets the edge");
      $display("result %s: gate skew %.1f ps, jitter %.1f ps rms, locked at %.2f us, %0d of %0d lock windows one count off",
               name, u_gate.skew * 1e12, u_gate.jitter * 1e12, us(t_locked), windows_off, windows);
    end

    else if (name == "phase_slip" || name == "recalibrate") begin
      power_up();
      if (name == "recalibrate") write_reg(7'd0, CTRL_RESET | 32'd2);
      wait_locked(40.0);
      check(locked_seen, "locked before the slip");
      #1e6;
      ref_hz = ref_hz * 1.005;
      #0.3e6;
      ref_hz = ref_hz / 1.005;
      #0.5e6;
      check(lol === 1'b1, "lol set by the slip");
      if (name == "recalibrate") begin
        check(dut.state == 4'd2 || dut.state == 4'd1, "recalibration started");
        t_locked = -1.0;
        wait_locked(25.0);
        check(locked === 1'b1, "locked again after recalibration");
        check_band();
      end else begin
        wait_locked(10.0);
        #3e6;
        check(lol === 1'b1, "lol sticky");
        read_reg(7'd4, value);
        check(value[31:24] >= 8'd1, $sformatf("PHMON counts the wraps (0x%08x)", value));
      end
      read_reg(7'd2, value);
      check(value[1] == 1'b1, $sformatf("STATUS shows lol (0x%08x)", value));
      check(value[15] == 1'b1, $sformatf("STATUS shows the phase monitor's alarm (0x%08x)", value));
      $display("result %s: locked at %.2f us, lol at %.2f us, locked at the end %0d",
               name, us(t_locked), us(t_lol), locked);
    end

    else if (name == "lead_012" || name == "lag_012" || name == "lead_043" || name == "lag_043") begin : handover
      // The target sits 0.7 of a step below code 26, so 26 leaves the tank leading and 27 lagging.
      int code;
      real handover_ps;
      code   = name.substr(0, 2) == "lea" ? 26 : 27;
      target = band_freq(26) - 0.7 * (band_freq(26) - band_freq(27));
      ref_hz = target / 16.0;
      power_up();
      write_reg(7'd0, (CTRL_RESET & ~32'h1f8) | 32'd4 | (32'(code) << 3) | (32'd1 << 13));
      wait (acq === 1'b1);
      @(negedge acq);
      handover_ps = lead_ps();
      wait_locked(20.0);
      check(locked_seen, "locked");
      check($abs(handover_ps) <= 5.0, $sformatf("handed over within 5 ps of a crossing (%.1f ps)", handover_ps));
      $display("result %s: early edge %.2f of a period, free-running %+.3f %%, lead at hand-over %+.1f ps, locked at %.2f us",
               name, u_early.early, 100.0 * (band_freq(code) - target) / target, handover_ps, us(t_locked));
      hold_lock(4.0);
      $display("result %s: lead in lock %+.2f ps", name, lead_ps());
    end

    else if (name == "slip_one" || name == "slip_two") begin
      power_up();
      wait_locked(40.0);
      #1e6;
      slip_edges = name == "slip_one" ? 1 : 2;
      slip_evt = !slip_evt;
      #1.5e6;
      if (name == "slip_one") check(lol === 1'b0 && locked === 1'b1, "a count error of one is accepted");
      else check(lol === 1'b1, "a count error of two sets lol");
      $display("result %s: lol %0d, locked %0d", name, lol, locked);
    end

    else if (name == "reference_steps") begin : reference_steps
      // Auto-recalibration is off, so each relock comes from a new acquisition on the same code.
      int   steps;
      real  percent, t_step, t_fell, t_acquired;
      int   slips_at_step;
      if (!$value$plusargs("steps=%d", steps)) $fatal(1, "logic_tb: no +steps=N");
      power_up();
      wait_locked(40.0);
      check(locked_seen, "locked before the first step");
      for (int index = 0; index < steps; index++) begin
        if (!$value$plusargs($sformatf("step%0d=%%f", index), percent))
          $fatal(1, "logic_tb: no +step%0d=PERCENT", index);
        hold_still(1.0);
        t_step        = $realtime;
        slips_at_step = slips;
        ref_hz        = ref_hz * (1.0 + percent / 100.0);

        wait_status(LOCK_DOWN, 5.0);
        t_fell   = $realtime;
        t_locked = -1.0;
        check(locked === 1'b0 && slips > slips_at_step,
              $sformatf("step %+.2f %%: the tank slips and locked falls", percent));

        wait_status(ACQ_UP, 20.0);
        t_acquired = $realtime;
        check(acq === 1'b1, $sformatf("step %+.2f %%: a new acquisition", percent));
        check(t_locked < 0.0, $sformatf("step %+.2f %%: no lock before the new acquisition (locked at %.2f us)",
                                        percent, us(t_locked)));

        t_locked = -1.0;
        wait_locked(30.0 - us($realtime - t_step));
        check(locked === 1'b1 && t_locked > 0.0 && us(t_locked - t_step) <= 20.0,
              $sformatf("step %+.2f %%: locked again within 20 us", percent));
        $display("result %s: step %+.2f %% at %.2f us to %.4f MHz, locked fell %.3f us later, acquisition at %.2f us, locked again at %.2f us, %0d slips, vt %.3f V",
                 name, percent, us(t_step), ref_hz * 1e-6, us(t_fell - t_step), us(t_acquired),
                 us(t_locked), slips - slips_at_step, vt);
      end
      hold_still(1.0);
      check(lol === 1'b1, "lol set by the steps");
      $display("result %s: band %0d throughout", name, band);
    end

    else if (name == "reset_in_search") begin
      power_up();
      #4e6;
      check(dut.state == 4'd2, "searching when reset is asserted");
      rst_n = 1'b0;
      #1000;
      check(inj_en === 1'b0 && cp_en === 1'b0 && pre === 1'b1 && locked === 1'b0
            && lol === 1'b0 && cal_fail === 1'b0 && band == 6'd32, "outputs at their reset values");
      #200000 rst_n = 1'b1;
      t_locked = -1.0;
      locked_seen = 1'b0;
      begin : released_block
        real released;
        released = $realtime;
        wait_locked(40.0);
        check(locked_seen && us(t_locked - released) <= limit_us, "locked within 20 us of the release");
        $display("result %s: locked %.2f us after the release", name, us(t_locked - released));
      end
    end

    else if (name.substr(0, 10) == "search_stop") begin : search_stop
      string point;
      real   stop_us, into_us, t_stop, t_back, remaining;
      int    searches_at_stop, results_at_stop;
      logic  placed;
      if (!$value$plusargs("stop_at=%s", point)) $fatal(1, "logic_tb: no +stop_at=POINT");
      if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "logic_tb: no +stop_us=US");
      power_up();

      // Place the stop
      if (point == "after") begin
        @(posedge dut.search_done);
        #100000;
        placed = dut.state == 4'd3;
      end else begin
        into_us = point == "early" ? 0.3 : point == "middle" ? 0.64 : point == "last" ? 1.0 : -1.0;
        if (into_us < 0.0) $fatal(1, "logic_tb: unknown stop point %s", point);
        do begin
          @(posedge dut.u_search.count_start);
          #1;
        end while (!(point == "early" && dut.u_search.state == 2 && dut.u_search.bit_index == 5)
                  && !(point == "middle" && dut.u_search.state == 2 && dut.u_search.bit_index == 2)
                  && !(point == "last" && dut.u_search.state == 5));
        #(into_us * 1e6);
        placed = dut.state == 4'd2 && dut.u_search.count_busy
                 && (point == "last" ? dut.u_search.state == 5 : dut.u_search.state == 2);
      end
      check(placed, $sformatf("stop placed %s (sequencer state %0d)", point, dut.state));

      // Stop and return
      searches_at_stop = searches;
      results_at_stop  = results;
      t_stop  = $realtime;
      ref_run = 1'b0;
      #(stop_us * 1e6);
      check(locked === 1'b0 && inj_en === 1'b0 && cp_en === 1'b0 && pre === 1'b1 && lol === 1'b1,
            "stopped: no lock, injection and pump off, pre and lol set");
      ref_run = 1'b1;
      t_back  = $realtime;
      t_locked    = -1.0;
      locked_seen = 1'b0;
      fork
        @(posedge dut.search_start);
        #20e6;
      join_any
      disable fork;
      check(searches > searches_at_stop, "a fresh search once the reference returns");
      check(results == results_at_stop, "no search result between the stop and the fresh search");

      remaining = 20.0 - us($realtime - t_back);
      wait_locked(remaining > 0.001 ? remaining : 0.001);
      check(locked === 1'b1 && us(t_locked - t_back) <= 20.0, "locked within 20 us of the reference's return");
      check_band();
      check(count_high <= 1280, $sformatf("every count taken by the search within 25 %% of 1024 (largest %0d)", count_high));

      // lol sticky, then cleared through CTRL
      check(lol === 1'b1, "lol still set in lock after the stop");
      read_reg(7'd2, value);
      check(value[0] == 1'b1 && value[1] == 1'b1, $sformatf("STATUS shows lock and lol (0x%08x)", value));
      write_reg(7'd0, CTRL_RESET | (32'd1 << 14));
      check(lol === 1'b0 && locked === 1'b1, "lol cleared by CTRL bit 14, lock kept");
      read_reg(7'd2, value);
      check(value[0] == 1'b1 && value[1] == 1'b0, $sformatf("STATUS shows lock and no lol after the clear (0x%08x)", value));
      read_reg(7'd0, value);
      check(value == CTRL_RESET, $sformatf("the clear reads back as zero (0x%08x)", value));
      $display("result %s: ref %.3f MHz, stopped at %.2f us (%s) for %.1f us, %0d searches, locked %.2f us after the return, band %0d, largest count taken %0d",
               name, ref_hz * 1e-6, us(t_stop), point, stop_us, searches, us(t_locked - t_back), band, count_high);
      hold_lock(1.0);
    end

    else if (name == "inj_override" || name == "pump_override") begin : override
      // Injection override (bit 9) or pump override (bit 11), each with its value 0
      logic [31:0] forced;
      real t_set, t_clear;
      forced = CTRL_RESET | (name == "inj_override" ? 32'd1 << 9 : 32'd1 << 11);
      power_up();
      wait_status(ACQ_UP, 20.0);
      check(acq === 1'b1, "acquisition reached");
      #500000;
      write_reg(7'd0, forced);
      t_set = $realtime;
      check(name == "inj_override" ? inj_en === 1'b0 : cp_en === 1'b0, "the override reaches its output");
      #10e6;
      read_reg(7'd2, value);
      check(value[0] == 1'b0 && value[6:3] != 4'd4 && value[6:3] != 4'd5,
            $sformatf("STATUS shows neither tracking nor lock under the override (0x%08x)", value));
      clear_overrides(t_clear);
      check_band();
      check(lol === 1'b0, "no lol");
      $display("result %s: override from %.2f to %.2f us, locked %.2f us after the clear, band %0d",
               name, us(t_set), us(t_clear), us(t_locked - t_clear), band);
      hold_lock(2.0);
    end

    else if (name == "override_in_lock") begin : override_in_lock
      real t_clear;
      power_up();
      wait_locked(40.0);
      check(locked_seen, "locked before the override");
      #1e6;
      write_reg(7'd0, CTRL_RESET | (32'd1 << 9));
      check(locked === 1'b0 && inj_en === 1'b0, "locked falls with the injection override");
      #3e6;
      clear_overrides(t_clear);
      check(lol === 1'b0, "no lol from an override");
      $display("result %s: override cleared at %.2f us, locked %.2f us later, band %0d",
               name, us(t_clear), us(t_locked - t_clear), band);
      hold_lock(2.0);
    end

    else if (name == "registers") begin
      power_up();
      read_reg(7'd0, value);
      check(value == CTRL_RESET, $sformatf("CTRL reset value (0x%08x)", value));
      read_reg(7'd1, value);
      check(value == CFG_RESET, $sformatf("CFG reset value (0x%08x)", value));
      write_reg(7'd0, 32'h0000_0ff6);
      read_reg(7'd0, value);
      check(value == 32'h0000_0ff6, $sformatf("CTRL reads back (0x%08x)", value));
      write_reg(7'd1, 32'h2345_6789);
      read_reg(7'd1, value);
      check(value == 32'h2345_6789, $sformatf("CFG reads back (0x%08x)", value));
      #1e6;
      read_reg(7'd2, value);
      check(value[6:3] == 4'd0 && value[12:7] == 6'd62, $sformatf("STATUS shows idle and the band override (0x%08x)", value));
      check(band == 6'd62 && inj_en === 1'b1 && cp_en === 1'b0, "overrides reach the outputs");
      // FCOUNT keeps counting while idle, so it is only required to ignore the write.
      for (int address = 2; address <= 4; address++) begin
        read_reg(address[6:0], previous);
        write_reg(address[6:0], ~previous);
        read_reg(address[6:0], value);
        check(value != ~previous && (address == 3 || value == previous),
              $sformatf("register %0d is read-only (0x%08x, then 0x%08x)", address, previous, value));
      end
      write_reg(7'd1, CFG_RESET);
      write_reg(7'd0, CTRL_RESET);
      wait_locked(40.0);
      check(locked_seen, "locked once enabled");
      #1e6;
      begin : restart_alone
        real restarted;
        write_reg(7'd0, CTRL_RESET | (32'd1 << 13));
        restarted = $realtime;
        check(locked === 1'b0 && (dut.state == 4'd1 || dut.state == 4'd2), "restart alone starts a new search");
        read_reg(7'd0, value);
        check(value == CTRL_RESET, $sformatf("restart reads back as zero (0x%08x)", value));
        t_locked = -1.0;
        locked_seen = 1'b0;
        wait_locked(40.0);
        check(locked_seen, "locked after the restart");
        $display("result %s: locked %.2f us after the restart", name, us(t_locked - restarted));
      end
      #1e6;
      read_reg(7'd3, value);
      check(value[16] == 1'b1 && value[20:17] == 4'd5 && value[15:0] >= 16'd255 && value[15:0] <= 16'd257,
            $sformatf("FCOUNT shows a passing lock window (0x%08x)", value));
      read_reg(7'd4, value);
      check(value[23:16] == 8'd0, $sformatf("PHMON shows no wraps in lock (0x%08x)", value));
      read_reg(7'd2, value);
      check(value[0] == 1'b1 && value[6:3] == 4'd5 && value[13] && value[14],
            $sformatf("STATUS shows lock and both clocks alive (0x%08x)", value));
    end

    else
      $fatal(1, "logic_tb: unknown case %s", name);

    // Every case: no lock on a slipping tank, none with injection or the pump off, and no
    // tracking under an override.
    check(false_locks == 0,
          $sformatf("no lock with a slip inside its four lock windows (%0d such locks)", false_locks));
    check(slow_falls == 0,
          $sformatf("locked falls within 64 reference cycles of a slip (%0d slips in lock)", slow_falls));
    check(locks_off == 0, $sformatf("no lock with inj_en or cp_en low (%0d times, first at %.2f us)",
                                    locks_off, us(t_lock_off)));
    check(tracks_overridden == 0,
          $sformatf("no tracking or lock under an override (%0d clk_lg cycles)", tracks_overridden));

    $display("checks failed %0d", failed);
    $display("case %s: %s", name, failed == 0 ? "pass" : "miss");
    $finish;
  end

  // Hard stop, so that a case that hangs still ends.
  initial begin
    #200e6;
    $display("check failed: %s: simulation limit of 200 us reached", name);
    $display("checks failed %0d", failed + 1);
    $display("case %s: miss", name);
    $finish;
  end
endmodule
