// Rotational frequency detector on the centre and early signs, at the reference rate.
module freq_detector (
  input  logic       clk_ref,            // falling edge of refo, inverted outside
  input  logic       rst_n,
  input  logic       sign_c,
  input  logic       sign_e,
  input  logic       active,             // injection on, signs valid
  input  logic       acq,                // acquisition: drive the pump
  input  logic [9:0] handover,           // pump steps after the last wrap
  output logic       wrap,               // one clk_ref cycle per three quadrant steps of slip
  output logic       wrap_tog,           // flips at each wrap, for clk_lg
  output logic       early,              // centre sign xor early sign
  output logic       up_acq,             // raises vt, which lowers the frequency
  output logic       dn_acq,
  output logic       acq_done
);
  logic [1:0] sc_meta, se_meta;
  logic       sc, se;
  logic [1:0] quadrant, quadrant_last, turn;
  logic [1:0] valid;
  logic signed [2:0] position;           // quadrants moved since the last wrap
  logic       fast, last_fast;
  logic [9:0] steps;
  logic [7:0] quiet;

  assign sc    = sc_meta[1];
  assign se    = se_meta[1];
  assign early = sc ^ se;

  // Quadrants in the order the phase at the pulse takes when the tank runs fast:
  // (sc, se) = 10, 11, 01, 00. A wrap is three steps the same way. A locked tank crosses at
  // most the two boundaries next to its crossing, which with the early edge at 0.43 of a period
  // both lie inside the hold range, so hand-over steps and tracking dither never make one.
  assign quadrant = {~sc, sc ~^ se};
  assign turn     = quadrant - quadrant_last;
  assign wrap     = active && valid == 2'b11 &&
                    ((turn == 2'd1 && position == 3'sd2) || (turn == 2'd3 && position == -3'sd2));
  assign fast     = turn == 2'd1;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      sc_meta   <= '0;
      se_meta   <= '0;
      quadrant_last <= '0;
      position  <= '0;
      valid     <= '0;
      last_fast <= 1'b0;
      steps     <= '0;
      quiet     <= '0;
      up_acq    <= 1'b0;
      dn_acq    <= 1'b0;
      acq_done  <= 1'b0;
      wrap_tog  <= 1'b0;
    end else begin
      if (wrap) wrap_tog <= !wrap_tog;

      sc_meta <= {sc_meta[0], sign_c};
      se_meta <= {se_meta[0], sign_e};
      quadrant_last <= quadrant;
      valid   <= active ? {valid[0], 1'b1} : 2'b00;
      if (valid != 2'b11 || wrap) position <= '0;
      else if (turn == 2'd1)      position <= position + 3'sd1;
      else if (turn == 2'd3)      position <= position - 3'sd1;

      // PUMP STEPS
      if (!acq) begin
        steps    <= '0;
        quiet    <= '0;
        up_acq   <= 1'b0;
        dn_acq   <= 1'b0;
        acq_done <= 1'b0;
      end else begin
        if (wrap) begin
          last_fast <= fast;
          steps     <= handover;
          quiet     <= '0;
        end else begin
          if (steps != 0) steps <= steps - 10'd1;
          if (quiet != 8'hff) quiet <= quiet + 8'd1;
        end
        up_acq   <= wrap ? fast : (steps != 0 && last_fast);
        dn_acq   <= wrap ? !fast : (steps != 0 && !last_fast);
        acq_done <= !wrap && steps == 0 && quiet[7];
      end
    end
endmodule
