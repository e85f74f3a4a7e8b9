// Start-up sequencer: power-up wait, band search, acquisition, tracking and monitoring.
module sequencer #(
  parameter int POWERUP_WAIT = 32,       // clk_lg cycles for the tank to start and settle
  parameter int ACQ_TIMEOUT  = 4096,     // clk_lg cycles of acquisition before a try fails
  parameter int ACQ_RETRIES  = 4,        // returns from tracking to acquisition in one try
  parameter int TRACK_LIMIT  = 512,      // clk_lg cycles of tracking without lock before a return
  parameter int TRIES        = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       auto_recal,
  input  logic       band_override,
  input  logic       restart,            // one cycle
  input  logic       lol_clear,          // one cycle
  input  logic       override,           // an injection or pump override is set
  input  logic [3:0] cal_tolerance,      // counts
  // band search
  output logic       search_start,
  input  logic       search_done,
  input  logic [15:0] search_error,
  // acquisition
  input  logic       acq_done,           // synchronised
  // monitoring
  input  logic       qualified,
  input  logic       settled,            // the phase monitor's last window within its limits
  input  logic       bad,
  input  logic       osc_dead,           // last count window had no done toggle
  input  logic       ref_dead,           // synchronised from the watchdog
  output logic [3:0] state_code,
  output logic [1:0] tries,              // failed tries since the last lock
  output logic       run_windows,        // lock windows run, so both watchdogs stay current
  output logic       track,              // tracking or locked, for the lock detector
  output logic       inj_en,
  output logic       cp_en,
  output logic       pre,
  output logic       acq,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);
  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    POWERUP = 4'd1,
    SEARCH  = 4'd2,
    ACQUIRE = 4'd3,
    TRACK   = 4'd4,
    LOCKED  = 4'd5,
    HOLD    = 4'd6,
    FAIL    = 4'd7
  } state_t;

  state_t      state;
  logic [12:0] timer;
  logic [2:0]  retries;
  logic        armed;                    // acq_done seen low since acquisition began
  logic        was_locked;               // locked since the last restart or enable
  logic        watchdog;
  logic        fail_now;
  logic        retreat;                  // tracking goes back to acquisition

  assign state_code  = state;
  assign watchdog    = osc_dead || ref_dead;
  assign retreat     = bad || timer == 0;
  assign track       = (state == TRACK || state == LOCKED) && !override;
  assign run_windows = state != SEARCH;

  always_comb begin
    inj_en   = state == ACQUIRE || state == TRACK || state == LOCKED;
    cp_en    = inj_en;
    pre      = !inj_en;
    acq      = state == ACQUIRE;
    locked   = state == LOCKED && !override;
    cal_fail = state == FAIL;
  end

  // A try fails on a search error, an acquisition that times out, or too many returns from tracking.
  always_comb
    case (state)
      SEARCH:  fail_now = !ref_dead && search_done && search_error > {12'd0, cal_tolerance};
      ACQUIRE: fail_now = !watchdog && !override && !(armed && acq_done) && timer == 0;
      TRACK:   fail_now = !watchdog && !override && !(qualified && settled) && retreat
                          && retries == 3'(ACQ_RETRIES - 1);
      default: fail_now = 1'b0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      tries        <= '0;
      retries      <= '0;
      armed        <= 1'b0;
      was_locked   <= 1'b0;
      lol          <= 1'b0;
      search_start <= 1'b0;
    end else begin
      search_start <= 1'b0;

      if (restart || !enable) begin
        state      <= IDLE;
        tries      <= '0;
        was_locked <= 1'b0;
        lol        <= 1'b0;
      end else begin
        // A loss of lock set in the same cycle as a clear wins, so no event is lost.
        if (lol_clear) lol <= 1'b0;
        if (ref_dead)  lol <= 1'b1;

        case (state)
          IDLE: begin
            timer <= 13'(POWERUP_WAIT - 1);
            state <= POWERUP;
          end

          // A reference stop here or in the search goes to HOLD, and HOLD comes back here once
          // the reference returns, so every stop before lock gives a fresh start.
          POWERUP:
            if (ref_dead) state <= HOLD;
            else if (timer != 0) timer <= timer - 13'd1;
            else if (band_override) begin
              state <= ACQUIRE;
              timer <= 13'(ACQ_TIMEOUT - 1);
              armed <= 1'b0;
            end else begin
              search_start <= 1'b1;
              state        <= SEARCH;
            end

          // A dead oscillator reads as zero counts here, so the try fails on its error.
          SEARCH:
            if (ref_dead) state <= HOLD;
            else if (search_done && !fail_now) begin
              state   <= ACQUIRE;
              timer   <= 13'(ACQ_TIMEOUT - 1);
              armed   <= 1'b0;
              retries <= '0;
            end

          // An override holds acquisition at its start: the timer waits and acq_done must fall
          // again, so a tank left free-running by the override is never handed over.
          ACQUIRE:
            if (watchdog) begin
              state <= HOLD;
              lol   <= 1'b1;
            end else if (override) begin
              timer <= 13'(ACQ_TIMEOUT - 1);
              armed <= 1'b0;
            end else if (armed && acq_done) begin
              state <= TRACK;
              timer <= 13'(TRACK_LIMIT - 1);
            end else if (timer != 0) begin
              timer <= timer - 13'd1;
              if (!acq_done) armed <= 1'b1;
            end

          // A window out of tolerance or a wrap before lock returns to acquisition. Lock also
          // waits for a settled phase, because a tank handed over with no wrap can still be
          // pulling in while its counts are already exact. A phase that has not settled by
          // TRACK_LIMIT returns as well, so a tank held by injection alone ends in cal_fail.
          TRACK:
            if (watchdog) begin
              state <= HOLD;
              lol   <= 1'b1;
            end else if (override) begin
              state <= ACQUIRE;
              timer <= 13'(ACQ_TIMEOUT - 1);
              armed <= 1'b0;
            end else if (qualified && settled) begin
              state      <= LOCKED;
              tries      <= '0;
              retries    <= '0;
              was_locked <= 1'b1;
            end else if (retreat && !fail_now) begin
              retries <= retries + 3'd1;
              state   <= ACQUIRE;
              timer   <= 13'(ACQ_TIMEOUT - 1);
              armed   <= 1'b0;
            end else
              timer <= timer - 13'd1;

          // An override in lock is a command, not a loss, so it returns to acquisition without lol.
          LOCKED:
            if (watchdog) begin
              state <= HOLD;
              lol   <= 1'b1;
            end else if (override) begin
              state <= ACQUIRE;
              timer <= 13'(ACQ_TIMEOUT - 1);
              armed <= 1'b0;
            end else if (bad) begin
              lol <= 1'b1;
              if (auto_recal) begin
                state <= POWERUP;
                timer <= '0;
              end else begin
                state <= TRACK;
                timer <= 13'(TRACK_LIMIT - 1);
              end
            end

          // Injection and pump stay off until both clocks run again. After a lock, recalibration
          // runs only if it is enabled; before the first lock the start-up runs again.
          HOLD:
            if (!watchdog && (auto_recal || !was_locked)) begin
              state <= POWERUP;
              timer <= '0;
            end

          default: ;
        endcase

        if (fail_now) begin
          tries <= tries + 2'd1;
          if (tries == 2'(TRIES - 1)) state <= FAIL;
          else begin
            search_start <= !band_override;
            if (band_override) state <= ACQUIRE;
            else               state <= SEARCH;
            timer        <= 13'(ACQ_TIMEOUT - 1);
            armed        <= 1'b0;
            retries      <= '0;
          end
        end
      end
    end
endmodule
