// Shunt-peaked load

module peaked_load (
    input  bit  tick,
    input  bit  rest,
    input  real step,
    input  real tz,
    input  real rc,
    input  real lc,
    input  real x,
    output real y
);
  real k, n0, n1, n2, d0, d1, d2;
  real b0, b1, b2, a1, a2;
  real s1, s2;

  // H(s) = (1 + s tz) / (1 + s rc + s^2 lc) with s = k (1 - 1/z) / (1 + 1/z), k = 2 / step,
  // times (1 + 1/z)^2 over itself gives (n0 + n1/z + n2/z^2) / (d0 + d1/z + d2/z^2)
  assign k = 2.0 / step;
  assign n0 = 1.0 + tz * k;
  assign n1 = 2.0;
  assign n2 = 1.0 - tz * k;
  assign d0 = 1.0 + rc * k + lc * k * k;
  assign d1 = 2.0 - 2.0 * lc * k * k;
  assign d2 = 1.0 - rc * k + lc * k * k;

  // pass the input through while at rest, so that a load downstream starts from its own rest
  assign y = rest ? x : b0 * x + s1;

  // Take the normalised coefficients while at rest, because Verilator would otherwise divide at every
  // step. The rest state is the transposed direct form II holding y = x.
  always_ff @(edge tick) begin
    if (rest) begin
      b0 <= n0 / d0;
      b1 <= n1 / d0;
      b2 <= n2 / d0;
      a1 <= d1 / d0;
      a2 <= d2 / d0;
      s1 <= (d0 - n0) / d0 * x;
      s2 <= (n2 - d2) / d0 * x;
    end else begin
      s1 <= b1 * x - a1 * y + s2;
      s2 <= b2 * x - a2 * y;
    end
  end
endmodule
