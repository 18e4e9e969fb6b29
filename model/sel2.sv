// Selector

module sel2 (
    input  bit  tick,
    input  bit  rest,
    input  real step,
    input  real current,
    input  real resistance,
    input  real gain,
    input  real select_gain,
    input  real tz,
    input  real rc,
    input  real lc,
    input  real a,
    input  real b,
    input  real m,
    output real y
);
  real limited_a, limited_b, share, mixed;

  limiter limit_a (
      .current(current),
      .resistance(resistance),
      .gain(gain),
      .x(a),
      .y(limited_a)
  );

  limiter limit_b (
      .current(current),
      .resistance(resistance),
      .gain(gain),
      .x(b),
      .y(limited_b)
  );

  // weigh input A while M is negative
  assign share = (1.0 - shapes_pkg::tanh(select_gain * m)) / 2.0;
  assign mixed = share * limited_a + (1.0 - share) * limited_b;

  peaked_load load (
      .tick(tick),
      .rest(rest),
      .step(step),
      .tz(tz),
      .rc(rc),
      .lc(lc),
      .x(mixed),
      .y(y)
  );
endmodule
