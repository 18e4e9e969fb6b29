// Limiter and peaked load bench

module block_bench;
  localparam real STEP = 0.25e-12;

  real tz, rc, lc, current, resistance, gain, span;
  int steps, record;
  bit tick, started;
  int elapsed;
  real held, loaded, swept, limited;

  function automatic real number(input string name);
    string word;

    if (!$value$plusargs({name, "=%s"}, word)) $fatal(1, "no +%s= on the command line", name);
    return word.atoreal();
  endfunction

  // the load sees a unit step right after its rest at 0, the limiter a sweep from -span to +span
  assign held = started ? 1.0 : 0.0;
  assign swept = span * (2.0 * elapsed / (steps - 1) - 1.0);

  peaked_load load (
      .tick(tick),
      .rest(!started),
      .step(STEP),
      .tz(tz),
      .rc(rc),
      .lc(lc),
      .x(held),
      .y(loaded)
  );

  limiter limit (
      .current(current),
      .resistance(resistance),
      .gain(gain),
      .x(swept),
      .y(limited)
  );

  initial begin
    string path;

    tz = number("tz");
    rc = number("rc");
    lc = number("lc");
    current = number("current");
    resistance = number("resistance");
    gain = number("gain");
    span = number("span");
    steps = $rtoi(number("steps"));
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out= on the command line");
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot write %s", path);
    $fwrite(record, "time load x limited\n");
  end

  always #1 tick = !tick;

  always_ff @(edge tick) begin
    if (started) elapsed <= elapsed + 1;
    started <= 1;
  end

  // write each settled step, and stop after the last
  always @(edge tick) begin
    if (started) $fwrite(record, "%.17e %.17e %.17e %.17e\n", elapsed * STEP, loaded, swept, limited);
    if (started && elapsed == steps - 1) begin
      $fclose(record);
      $finish;
    end
  end
endmodule
