// Predriver and output stage

module drv (
    input  bit  tick,
    input  bit  rest,
    input  real step,
    input  real pre_current,
    input  real pre_resistance,
    input  real pre_gain,
    input  real pre_tz,
    input  real pre_rc,
    input  real pre_lc,
    input  real out_current,
    input  real out_resistance,
    input  real out_gain,
    input  real out_tz,
    input  real out_rc,
    input  real out_lc,
    input  real offset,
    input  real x,
    output real y
);
  real pre_limited, pre_loaded, out_limited, out_loaded;

  // predriver
  limiter pre_limit (
      .current(pre_current),
      .resistance(pre_resistance),
      .gain(pre_gain),
      .x(x),
      .y(pre_limited)
  );

  peaked_load pre_load (
      .tick(tick),
      .rest(rest),
      .step(step),
      .tz(pre_tz),
      .rc(pre_rc),
      .lc(pre_lc),
      .x(pre_limited),
      .y(pre_loaded)
  );

  // output stage
  limiter out_limit (
      .current(out_current),
      .resistance(out_resistance),
      .gain(out_gain),
      .x(pre_loaded),
      .y(out_limited)
  );

  peaked_load out_load (
      .tick(tick),
      .rest(rest),
      .step(step),
      .tz(out_tz),
      .rc(out_rc),
      .lc(out_lc),
      .x(out_limited),
      .y(out_loaded)
  );

  assign y = out_loaded + offset;
endmodule
