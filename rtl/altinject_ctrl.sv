// Control logic of the clock multiplier: band search, acquisition, lock, self-test and registers.
module altinject_ctrl (
  input  logic       rst_n,
  input  logic       refo,               // buffered reference; clk_ref is its falling edge
  input  logic       clk_lg,             // reference / 4
  input  logic       clk_d16,            // oscillator / 16
  input  logic       sign_c,
  input  logic       sign_e,
  output logic [5:0] band,
  output logic       inj_en,
  output logic       cp_en,
  output logic       pre,
  output logic       acq,
  output logic       up_acq,
  output logic       dn_acq,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  input  logic       sclk,
  input  logic       cs_n,
  input  logic       mosi,
  output logic       miso
);
  // CLOCKS AND RESETS
  logic clk_ref;
  logic rst_ref_n, rst_lg_n, rst_d16_n;

  assign clk_ref = !refo;

  reset_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync u_rst_lg  (.clk(clk_lg),  .rst_n(rst_n), .rst_sync_n(rst_lg_n));
  reset_sync u_rst_d16 (.clk(clk_d16), .rst_n(rst_n), .rst_sync_n(rst_d16_n));

  logic lg_tog, ref_dead, ref_dead_lg;
  logic seq_inj, seq_cp, seq_pre, seq_locked, seq_lol, seq_cal_fail;

  // REGISTERS
  logic [31:0] ctrl, cfg, status, fcount, phmon;
  logic        restart, lol_clear;

  logic       enable, auto_recal, band_override, inj_override, inj_value, cp_override, cp_value;
  logic       override;
  logic [5:0] band_value;
  logic [3:0] search_log2, lock_log2, cal_tolerance, sum_limit, wrap_limit;
  logic [1:0] lock_tolerance;
  logic [9:0] handover;

  assign enable         = ctrl[0];
  assign auto_recal     = ctrl[1];
  assign band_override  = ctrl[2];
  assign band_value     = ctrl[8:3];
  assign inj_override   = ctrl[9];
  assign inj_value      = ctrl[10];
  assign cp_override    = ctrl[11];
  assign cp_value       = ctrl[12];
  assign override       = inj_override || cp_override;
  assign search_log2    = cfg[3:0];
  assign lock_log2      = cfg[7:4];
  assign lock_tolerance = cfg[9:8];
  assign cal_tolerance  = cfg[13:10];
  assign handover       = cfg[23:14];
  assign sum_limit      = cfg[27:24];
  assign wrap_limit     = cfg[31:28];

  spi_regs u_regs (
    .rst_n, .sclk, .cs_n, .mosi, .miso,
    .clk_lg, .rst_lg_n,
    .status, .fcount, .phmon, .ref_dead,
    .ctrl, .cfg, .restart, .lol_clear
  );

  // WATCHDOG

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) lg_tog <= 1'b0;
    else           lg_tog <= !lg_tog;

  watchdog u_watchdog (.clk_d16, .rst_n(rst_d16_n), .lg_tog, .ref_dead);
  sync_bit u_ref_dead_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(ref_dead), .q(ref_dead_lg));

  // COUNTER
  logic [3:0]  state;
  logic        count_start, count_done, count_dead, count_busy;
  logic [15:0] count;
  logic [3:0]  count_log2;
  logic        search_count_start, run_windows;
  logic        searching;

  assign count_log2  = searching ? search_log2 : lock_log2;
  assign count_start = run_windows ? !count_busy : search_count_start;

  freq_counter u_counter (
    .clk_lg, .rst_lg_n, .clk_d16, .rst_d16_n,
    .start(count_start), .win_log2(count_log2),
    .done(count_done), .count, .dead(count_dead), .busy(count_busy)
  );

  // BAND SEARCH
  // The search takes each count two clk_lg cycles late. A window that was open while the
  // reference stopped ends only after clk_lg restarts, and by the time its count arrives the
  // watchdog's synchroniser has aborted the search. The counter reads as busy until then, so
  // a late count never lands in the next trial.
  logic        search_start, search_done;
  logic [15:0] search_error;
  logic [5:0]  search_code;
  logic [1:0]  search_late;

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) search_late <= '0;
    else           search_late <= {search_late[0], count_done && searching};

  band_search u_search (
    .clk(clk_lg), .rst_n(rst_lg_n),
    .start(search_start), .abort(!searching || ref_dead_lg), .target(16'd8 << search_log2),
    .code(search_code),
    .count_start(search_count_start), .count_busy(count_busy || count_done || search_late != 2'b00),
    .count_done(search_late[1]), .count,
    .done(search_done), .error(search_error)
  );

  // FREQUENCY DETECTOR AND PHASE MONITOR, clk_ref
  logic inj_ref, acq_ref, track_ref;
  logic wrap, wrap_tog, early, fd_up, fd_dn, acq_done;
  logic seq_acq, track;

  // The detector sees no acquisition under an override, so the pump takes no steps and
  // acq_done starts again from zero once the override clears.
  logic fd_acq;

  assign fd_acq = acq && !override;

  sync_bit u_inj_sync   (.clk(clk_ref), .rst_n(rst_ref_n), .d(inj_en), .q(inj_ref));
  sync_bit u_acq_sync   (.clk(clk_ref), .rst_n(rst_ref_n), .d(fd_acq), .q(acq_ref));
  sync_bit u_track_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(track),  .q(track_ref));

  freq_detector u_fd (
    .clk_ref, .rst_n(rst_ref_n), .sign_c, .sign_e,
    .active(inj_ref), .acq(acq_ref), .handover,
    .wrap, .wrap_tog, .early, .up_acq(fd_up), .dn_acq(fd_dn), .acq_done
  );

  logic phase_alarm, settled;

  phase_monitor u_monitor (
    .clk_ref, .rst_ref_n, .clk_lg, .rst_lg_n,
    .run(track_ref), .early, .wrap, .win_log2(lock_log2),
    .sum_limit, .wrap_limit, .track, .arm(seq_locked), .clear(restart || !enable),
    .phmon, .alarm(phase_alarm), .settled
  );

  // LOCK DETECTOR
  // Each wrap flips the toggle, so wraps a few reference cycles apart are each seen; two inside
  // one clk_lg cycle cancel, which a slipping tank cannot repeat in every cycle.
  logic wrap_lg, wrap_last, acq_done_lg, qualified, bad;

  sync_bit u_wrap_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(wrap_tog), .q(wrap_lg));
  sync_bit u_done_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(acq_done),  .q(acq_done_lg));

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) wrap_last <= 1'b0;
    else           wrap_last <= wrap_lg;

  lock_detector u_lock (
    .clk(clk_lg), .rst_n(rst_lg_n), .run(track),
    .count_done(count_done && !searching), .count, .count_dead,
    .exact(16'd8 << lock_log2), .tolerance(lock_tolerance),
    .wrap(wrap_lg != wrap_last),
    .qualified, .bad
  );

  // SEQUENCER
  logic [1:0] tries;

  sequencer u_seq (
    .clk(clk_lg), .rst_n(rst_lg_n),
    .enable, .auto_recal, .band_override, .restart, .lol_clear, .override, .cal_tolerance,
    .search_start, .search_done, .search_error,
    .acq_done(acq_done_lg), .qualified, .settled, .bad,
    .osc_dead(count_dead), .ref_dead(ref_dead_lg),
    .state_code(state), .tries, .run_windows, .track,
    .inj_en(seq_inj), .cp_en(seq_cp), .pre(seq_pre), .acq(seq_acq),
    .locked(seq_locked), .lol(seq_lol), .cal_fail(seq_cal_fail)
  );

  assign searching = state == 4'd2;

  // SELF-TEST COUNT
  logic [15:0] count_exact, count_error;

  assign count_exact = 16'd8 << count_log2;
  assign count_error = (count > count_exact) ? count - count_exact : count_exact - count;

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) fcount <= '0;
    else if (count_done)
      fcount <= {11'd0, count_log2, !count_dead && count_error <= {14'd0, lock_tolerance}, count};

  assign status = {14'd0, tries, phase_alarm, !count_dead, !ref_dead_lg, band, state,
                   seq_cal_fail, seq_lol, seq_locked};

  // OUTPUTS
  // Either watchdog stops injection and the pump and presets vt at once; the reference
  // watchdog runs on clk_d16, so this path does not wait for clk_lg.
  logic stopped;

  assign stopped  = ref_dead || count_dead;
  assign band     = band_override ? band_value : search_code;
  assign inj_en   = !stopped && (inj_override ? inj_value : seq_inj);
  assign cp_en    = !stopped && (cp_override ? cp_value : seq_cp);
  assign pre      = stopped || seq_pre;
  assign acq      = !stopped && seq_acq;
  assign up_acq   = !stopped && fd_up;
  assign dn_acq   = !stopped && fd_dn;
  assign locked   = !stopped && seq_locked;
  assign lol      = seq_lol || ref_dead;
  assign cal_fail = seq_cal_fail;
endmodule
