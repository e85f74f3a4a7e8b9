// Divider chain on the tank: div2_cml and tspc_div8, an edge of d16 every eight tank cycles.
`timescale 1ps/1fs
module tank_divider (
  input  real  phase,
  input  real  stamp,
  input  real  freq,
  input  logic running,
  input  logic changed,
  output logic d16
);
  import model_params::get;

  // PARAMETERS
  real offset;                           // tank cycles from a rising crossing to an edge of d16
  real delay;                            // s, tank crossing to d16 edge

  integer next_edge;                     // index of the next edge, at phase 8 * next_edge + offset
  integer booking;
  integer fired;
  logic   level;

  initial begin
    offset    = get("div_offset_cycles");
    delay     = get("div_delay_s");
    next_edge = 0;
    booking   = 0;
    level     = 1'b0;
    d16       = 1'b0;
  end

  function automatic real crossing_time(input integer edge_index);
    return stamp + (8.0 * edge_index + offset - phase) / freq * 1e12;
  endfunction

  // A phase step can put the next crossing in the past; it then fires at once.
  task automatic book_next();
    booking = booking + 1;
    fired <= #(crossing_time(next_edge) > $realtime ? crossing_time(next_edge) - $realtime : 0.0) booking;
  endtask

  // Every renewal of the tank's state books the next edge again from the new state.
  // A pulse can step the phase back across an edge that has already fired, so the edge count
  // restarts only with the tank.
  logic was_running = 1'b0;

  always @(changed) begin
    if (running && !was_running) next_edge = $rtoi($floor((phase - offset) / 8.0)) + 1;
    was_running = running;
    if (running) book_next();
    else booking = booking + 1;
  end

  always @(fired)
    if (fired == booking && running) begin
      level = !level;
      d16 <= #(delay * 1e12) level;
      next_edge = next_edge + 1;
      book_next();
    end
endmodule
