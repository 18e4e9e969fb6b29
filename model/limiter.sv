// Limiter

module limiter (
    input  real current,
    input  real resistance,
    input  real gain,
    input  real x,
    output real y
);
  real swing;

  assign swing = current * resistance;
  assign y = swing * shapes_pkg::tanh(gain * x / swing);
endmodule
