// Retiming latches

module retime (
    input  bit  tick,
    input  real t,
    input  real tck0,
    input  real ui,
    input  real m_delay,
    input  real d0_landing,
    input  real d1_landing,
    input  real swing,
    input  real edge_time,
    input  bit  bits       [],
    output real d0,
    output real d1
);
  real width, period, first0, first1;
  int last0, last1, next0, next1;

  assign width = edge_time / 0.6;
  assign period = 2.0 * ui;

  // D0' takes bit 2 j after the M rise that follows clock edge 2 j + 2, D1' bit 2 j + 1 after the M fall
  // that follows clock edge 2 j + 3
  assign first0 = tck0 + 2.0 * ui + m_delay + d0_landing;
  assign first1 = tck0 + 3.0 * ui + m_delay + d1_landing;
  assign last0 = (bits.size() - 1) / 2;
  assign last1 = (bits.size() - 2) / 2;

  function automatic real bit_level(input int index);
    return bits[index] ? swing : -swing;
  endfunction

  // A stream takes its bit j at first + j period and holds bit 0 before. Ramps add up, so that the
  // stream is right even where edge_time / 0.6 exceeds 2 ui and they overlap.
  function automatic real level(input real now, input real first, input int parity, input int last,
                                input int unfinished);
    real value;
    int start;

    start = unfinished < 1 ? 1 : unfinished;
    if (start > last + 1) start = last + 1;
    value = bit_level(2 * start - 2 + parity);
    for (int index = start; index <= last && now - first - index * period >= -width / 2.0; index++)
      value += (bit_level(2 * index + parity) - bit_level(2 * index - 2 + parity))
          * shapes_pkg::ramp(now - first - index * period, width);
    return value;
  endfunction

  assign d0 = level(t, first0, 0, last0, next0);
  assign d1 = level(t, first1, 1, last1, next1);

  // pass each bit once its ramp has finished
  always_ff @(edge tick) begin
    if (next0 <= last0 && t - first0 - next0 * period >= width / 2.0) next0 <= next0 + 1;
    if (next1 <= last1 && t - first1 - next1 * period >= width / 2.0) next1 <= next1 + 1;
  end
endmodule
