// Divider output M

module div2 (
    input  bit  tick,
    input  real t,
    input  real tck0,
    input  real ui,
    input  real delay,
    input  real swing,
    input  real edge_time,
    output real m
);
  real width;
  int next;

  assign width = edge_time / 0.6;

  function automatic real crossing(input int index);
    return tck0 + index * ui + delay;
  endfunction

  // M crosses zero at each crossing, rising for even index and falling for odd index, and starts low.
  // Ramps add up, so that M is right even where edge_time / 0.6 exceeds ui and they overlap.
  function automatic real level(input real now, input int unfinished);
    real value;

    value = unfinished % 2 == 0 ? -swing : swing;
    for (int index = unfinished; now - crossing(index) >= -width / 2.0; index++)
      value += (index % 2 == 0 ? 2.0 : -2.0) * swing * shapes_pkg::ramp(now - crossing(index), width);
    return value;
  endfunction

  assign m = level(t, next);

  // pass each crossing once its ramp has finished
  always_ff @(edge tick)
    if (t - crossing(next) >= width / 2.0) next <= next + 1;
endmodule
