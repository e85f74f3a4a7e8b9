// Successive approximation over the bank code, with a last comparison of the two neighbours.
module band_search #(
  parameter int SETTLE = 8                // clk_lg cycles between a code change and its window
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,              // back to idle, code kept
  input  logic [15:0] target,             // exact count of the window
  output logic [5:0]  code,               // code on the bank
  output logic        count_start,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [15:0] count,
  output logic        done,               // one cycle, code and error valid
  output logic [15:0] error               // |count - target| of the chosen code
);
  typedef enum logic [2:0] {IDLE, SETTLE_WAIT, COUNT, NEXT, FINAL_WAIT, FINAL_COUNT} state_t;
  state_t      state;
  logic [5:0]  kept;                      // bits accepted so far
  logic [2:0]  bit_index;
  logic [3:0]  timer;
  logic [5:0]  last_code;                 // last trial of the approximation
  logic [15:0] last_count;
  logic        last_kept;

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      code        <= 6'd32;
      kept        <= '0;
      bit_index   <= '0;
      timer       <= '0;
      last_code   <= '0;
      last_count  <= '0;
      last_kept   <= 1'b0;
      count_start <= 1'b0;
      done        <= 1'b0;
      error       <= '0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (abort) state <= IDLE;
      else case (state)
        IDLE:
          if (start) begin
            kept      <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            timer     <= 4'(SETTLE - 1);
            state     <= SETTLE_WAIT;
          end
        // A window still running (a lock window left from before the search) ends first, so
        // the count read next is this code's.
        SETTLE_WAIT, FINAL_WAIT:
          if (timer == 0 && !count_busy) begin
            count_start <= 1'b1;
            if (state == SETTLE_WAIT) state <= COUNT;
            else                      state <= FINAL_COUNT;
          end else if (timer != 0)
            timer <= timer - 4'd1;
        COUNT:
          if (count_done) begin
            // A higher code adds capacitance, so a count at or above the target keeps the bit.
            if (count >= target) kept <= code;
            last_code  <= code;
            last_count <= count;
            last_kept  <= count >= target;
            state      <= NEXT;
          end
        NEXT:
          if (bit_index != 0) begin
            bit_index <= bit_index - 3'd1;
            code      <= kept | (6'd1 << (bit_index - 3'd1));
            timer     <= 4'(SETTLE - 1);
            state     <= SETTLE_WAIT;
          end else begin
            // The other neighbour of the crossing: the next code up if the last bit was kept,
            // else the code below the last trial.
            if (last_kept) code <= (last_code == 6'd63) ? 6'd62 : last_code + 6'd1;
            else           code <= last_code - 6'd1;
            timer <= 4'(SETTLE - 1);
            state <= FINAL_WAIT;
          end
        default:
          if (count_done) begin
            if (distance(count, target) < distance(last_count, target)) begin
              error <= distance(count, target);
            end else begin
              code  <= last_code;
              error <= distance(last_count, target);
            end
            done  <= 1'b1;
            state <= IDLE;
          end
      endcase
    end
endmodule
