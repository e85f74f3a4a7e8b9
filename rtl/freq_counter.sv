// Dual-edge frequency counter: clk_d16 half periods over a window of clk_lg cycles.
module freq_counter #(
  parameter int DONE_TIMEOUT = 16        // clk_lg cycles from the gate's fall to the done toggle
) (
  input  logic        clk_lg,
  input  logic        rst_lg_n,
  input  logic        clk_d16,
  input  logic        rst_d16_n,
  input  logic        start,             // one clk_lg cycle
  input  logic [3:0]  win_log2,          // window of 2**win_log2 clk_lg cycles
  output logic        done,              // one clk_lg cycle, count valid
  output logic [15:0] count,
  output logic        dead,              // last window had no done toggle
  output logic        busy
);
  // GATE AND READOUT, clk_lg
  typedef enum logic [1:0] {IDLE, GATE, WAIT} state_t;
  state_t      state;
  logic        gate;
  logic [15:0] timer;
  logic        done_tog, done_tog_lg, done_ref;
  logic [15:0] count_pos, count_neg;
  logic [16:0] total;

  assign busy = state != IDLE;

  sync_bit u_done_sync (.clk(clk_lg), .rst_n(rst_lg_n), .d(done_tog), .q(done_tog_lg));

  assign total = {1'b0, count_pos} + {1'b0, count_neg};

  always_ff @(posedge clk_lg or negedge rst_lg_n)
    if (!rst_lg_n) begin
      state    <= IDLE;
      gate     <= 1'b0;
      timer    <= '0;
      done     <= 1'b0;
      done_ref <= 1'b0;
      count    <= '0;
      dead     <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            gate  <= 1'b1;
            timer <= (16'd1 << win_log2) - 16'd1;
            state <= GATE;
          end
        // The toggle is taken as the gate falls, so that a late toggle of an earlier window,
        // after clk_d16 paused, is not read as this one's.
        GATE:
          if (timer == 0) begin
            gate     <= 1'b0;
            timer    <= 16'(DONE_TIMEOUT);
            done_ref <= done_tog_lg;
            state    <= WAIT;
          end else
            timer <= timer - 16'd1;
        default:
          // The counters are stopped once the toggle arrives, so the sum is read as it stands.
          if (done_tog_lg != done_ref) begin
            count <= total[16] ? 16'hffff : total[15:0];
            dead  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else if (timer == 0) begin
            count <= '0;
            dead  <= 1'b1;
            done  <= 1'b1;
            state <= IDLE;
          end else
            timer <= timer - 16'd1;
      endcase
    end

  // COUNTERS, clk_d16
  // Each counter takes the gate through its own synchroniser on its own edge, so the two
  // windows differ by half a period and their sum resolves one half period.
  logic [2:0] gate_pos, gate_neg;
  logic [1:0] fall_pos;

  always_ff @(posedge clk_d16 or negedge rst_d16_n)
    if (!rst_d16_n) begin
      gate_pos  <= '0;
      count_pos <= '0;
      fall_pos  <= '0;
      done_tog  <= 1'b0;
    end else begin
      gate_pos <= {gate_pos[1:0], gate};
      if (gate_pos[1] && !gate_pos[2]) count_pos <= 16'd1;
      else if (gate_pos[1] && count_pos != 16'hffff) count_pos <= count_pos + 16'd1;
      fall_pos <= {fall_pos[0], gate_pos[2] && !gate_pos[1]};
      if (fall_pos[1]) done_tog <= !done_tog;
    end

  always_ff @(negedge clk_d16 or negedge rst_d16_n)
    if (!rst_d16_n) begin
      gate_neg  <= '0;
      count_neg <= '0;
    end else begin
      gate_neg <= {gate_neg[1:0], gate};
      if (gate_neg[1] && !gate_neg[2]) count_neg <= 16'd1;
      else if (gate_neg[1] && count_neg != 16'hffff) count_neg <= count_neg + 16'd1;
    end
endmodule
