// bayside-mux behavioural model

module bayside_mux_model;
  localparam int STEP_FS = 250;
  localparam real STEP = STEP_FS * 1e-15;
  localparam int TRIM_CODES = 32;

  typedef string word_list[$];

  string names[$] = '{
      "rate_hz", "tck0", "divides", "m_swing", "m_edge", "m_delay", "d0_landing", "d1_landing",
      "data_swing", "data_edge",
      "sel_i", "sel_r", "sel_gain", "sel_select_gain", "sel_tz", "sel_rc", "sel_lc",
      "pre_i", "pre_r", "pre_gain", "pre_tz", "pre_rc", "pre_lc",
      "out_i", "out_r", "out_gain", "out_tz", "out_rc", "out_lc",
      "trim_code"
  };
  real value[string];

  real rate_hz, ui, tck0, m_swing, m_edge, m_delay, d0_landing, d1_landing, data_swing, data_edge;
  real sel_i, sel_r, sel_gain, sel_select_gain, sel_tz, sel_rc, sel_lc;
  real pre_i, pre_r, pre_gain, pre_tz, pre_rc, pre_lc;
  real out_i, out_r, out_gain, out_tz, out_rc, out_lc;
  real offset;
  int trim_code;

  bit bits[];
  string params_path, bits_path, out_path;
  real record_step, stop;
  int decimation;
  int last_step;
  int record;

  bit tick, rest;
  bit started;
  int elapsed;
  real t, m, d0_retimed, d1_retimed, selected, out;

  // Every edge of tick is one model step, which halves the events that the scheduler handles. Time
  // moves on with the loads' update, so that every block evaluates once a step. The first edge leaves
  // time at 0 and puts every load at rest on its input there.
  always_ff @(edge tick) begin
    if (started) elapsed <= elapsed + 1;
    started <= 1;
  end

  assign rest = !started;
  assign t = elapsed * STEP;

  // blocks
  div2 divider (
      .tick(tick),
      .t(t),
      .tck0(tck0),
      .ui(ui),
      .delay(m_delay),
      .swing(m_swing),
      .edge_time(m_edge),
      .m(m)
  );

  retime latches (
      .tick(tick),
      .t(t),
      .tck0(tck0),
      .ui(ui),
      .m_delay(m_delay),
      .d0_landing(d0_landing),
      .d1_landing(d1_landing),
      .swing(data_swing),
      .edge_time(data_edge),
      .bits(bits),
      .d0(d0_retimed),
      .d1(d1_retimed)
  );

  sel2 selector (
      .tick(tick),
      .rest(rest),
      .step(STEP),
      .current(sel_i),
      .resistance(sel_r),
      .gain(sel_gain),
      .select_gain(sel_select_gain),
      .tz(sel_tz),
      .rc(sel_rc),
      .lc(sel_lc),
      .a(d0_retimed),
      .b(d1_retimed),
      .m(m),
      .y(selected)
  );

  drv driver (
      .tick(tick),
      .rest(rest),
      .step(STEP),
      .pre_current(pre_i),
      .pre_resistance(pre_r),
      .pre_gain(pre_gain),
      .pre_tz(pre_tz),
      .pre_rc(pre_rc),
      .pre_lc(pre_lc),
      .out_current(out_i),
      .out_resistance(out_r),
      .out_gain(out_gain),
      .out_tz(out_tz),
      .out_rc(out_rc),
      .out_lc(out_lc),
      .offset(offset),
      .x(selected),
      .y(out)
  );

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic word_list split(input string line);
    word_list words;
    int start;

    start = -1;
    for (int index = 0; index <= line.len(); index++) begin
      if (index == line.len() || is_space(line[index])) begin
        if (start >= 0) words.push_back(line.substr(start, index - 1));
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
    return words;
  endfunction

  // accept a plain decimal number with an optional exponent, and nothing else
  function automatic bit is_number(input string word);
    int index, digits;

    index = 0;
    digits = 0;
    if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
    while (index < word.len() && is_digit(word[index])) begin
      index++;
      digits++;
    end
    if (index < word.len() && word[index] == ".") begin
      index++;
      while (index < word.len() && is_digit(word[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < word.len() && (word[index] == "e" || word[index] == "E")) begin
      index++;
      if (index < word.len() && (word[index] == "+" || word[index] == "-")) index++;
      digits = 0;
      while (index < word.len() && is_digit(word[index])) begin
        index++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return index == word.len();
  endfunction

  function automatic real number(input string word, input string what);
    real parsed;

    if (!is_number(word)) $fatal(1, "%s: '%s' is not a number", what, word);
    parsed = word.atoreal();
    if (parsed - parsed != 0.0) $fatal(1, "%s: %s is not finite", what, word);
    return parsed;
  endfunction

  function automatic string plusarg(input string name);
    string found;

    if (!$value$plusargs({name, "=%s"}, found)) $fatal(1, "no +%s= on the command line", name);
    return found;
  endfunction

  // the words of each line that holds any, with its line number
  task automatic read_lines(input string path, input string what, output word_list lines[$], output int numbers[$]);
    int file, line_number;
    string line;
    word_list words;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the %s file %s", what, path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      words = split(line);
      if (words.size() == 0) continue;
      lines.push_back(words);
      numbers.push_back(line_number);
    end
    $fclose(file);
  endtask

  task automatic read_parameters(input string path);
    word_list lines[$];
    int numbers[$];

    read_lines(path, "parameter", lines, numbers);
    foreach (lines[index]) begin
      if (index == names.size()) $fatal(1, "%s: line %0d follows offset_31, the last parameter", path, numbers[index]);
      if (lines[index].size() != 3 || lines[index][1] != "=")
        $fatal(1, "%s: line %0d is not 'name = value'", path, numbers[index]);
      if (lines[index][0] != names[index]) $fatal(1, "%s: %s found where %s belongs", path, lines[index][0], names[index]);
      value[lines[index][0]] = number(lines[index][2], {path, ": ", lines[index][0]});
    end
    if (lines.size() < names.size()) $fatal(1, "%s: ends before %s", path, names[lines.size()]);
  endtask

  task automatic read_bits(input string path);
    word_list lines[$];
    int numbers[$];

    read_lines(path, "bits", lines, numbers);
    foreach (lines[index])
      if (lines[index].size() != 1 || (lines[index][0] != "0" && lines[index][0] != "1"))
        $fatal(1, "%s: line %0d is not one bit", path, numbers[index]);
    if (lines.size() < 2) $fatal(1, "%s: holds %0d bits, fewer than two", path, lines.size());
    bits = new[lines.size()];
    foreach (lines[index]) bits[index] = lines[index][0] == "1";
  endtask

  task automatic require(input bit condition, input string rule);
    if (!condition) $fatal(1, "%s: parameter out of range, %s", params_path, rule);
  endtask

  task automatic take_parameters();
    rate_hz = value["rate_hz"];
    require(rate_hz > 0.0, "rate_hz > 0");
    ui = 1.0 / rate_hz;
    tck0 = value["tck0"];
    require(value["divides"] == 1.0, "divides = 1, as the model is not run where div2 fails to divide");

    // divider and latches
    m_swing = value["m_swing"];
    m_edge = value["m_edge"];
    m_delay = value["m_delay"];
    d0_landing = value["d0_landing"];
    d1_landing = value["d1_landing"];
    data_swing = value["data_swing"];
    data_edge = value["data_edge"];
    require(m_swing > 0.0 && data_swing > 0.0, "m_swing > 0 and data_swing > 0");
    require(m_edge >= 0.0 && data_edge >= 0.0, "m_edge >= 0 and data_edge >= 0");
    require(m_delay >= 0.0 && m_delay < ui, "0 <= m_delay < UI");
    require(d0_landing > 0.0 && d0_landing < ui, "0 < d0_landing < UI");
    require(d1_landing > 0.0 && d1_landing < ui, "0 < d1_landing < UI");

    // stages
    sel_i = value["sel_i"];
    sel_r = value["sel_r"];
    sel_gain = value["sel_gain"];
    sel_select_gain = value["sel_select_gain"];
    sel_tz = value["sel_tz"];
    sel_rc = value["sel_rc"];
    sel_lc = value["sel_lc"];
    pre_i = value["pre_i"];
    pre_r = value["pre_r"];
    pre_gain = value["pre_gain"];
    pre_tz = value["pre_tz"];
    pre_rc = value["pre_rc"];
    pre_lc = value["pre_lc"];
    out_i = value["out_i"];
    out_r = value["out_r"];
    out_gain = value["out_gain"];
    out_tz = value["out_tz"];
    out_rc = value["out_rc"];
    out_lc = value["out_lc"];
    require(sel_i > 0.0 && pre_i > 0.0 && out_i > 0.0, "every tail current > 0");
    require(sel_r > 0.0 && pre_r > 0.0 && out_r > 0.0, "every load resistance > 0");
    require(sel_tz >= 0.0 && pre_tz >= 0.0 && out_tz >= 0.0, "every tz >= 0");
    require(sel_rc >= 0.0 && pre_rc >= 0.0 && out_rc >= 0.0, "every rc >= 0");
    require(sel_lc >= 0.0 && pre_lc >= 0.0 && out_lc >= 0.0, "every lc >= 0");

    // trim
    require(value["trim_code"] == $floor(value["trim_code"]), "trim_code a whole number");
    require(value["trim_code"] >= 0.0 && value["trim_code"] < TRIM_CODES, "0 <= trim_code <= 31");
    trim_code = $rtoi(value["trim_code"]);
    offset = value[$sformatf("offset_%0d", trim_code)];
  endtask

  task automatic read_record_options();
    params_path = plusarg("params");
    bits_path = plusarg("bits");
    out_path = plusarg("out");
    record_step = number(plusarg("step"), "+step");
    stop = number(plusarg("stop"), "+stop");

    // write every sample that falls on the record step, which must be a whole number of model steps
    decimation = $rtoi(record_step / STEP + 0.5);
    if (decimation < 1 || (decimation * STEP - record_step) > 1e-6 * STEP || (record_step - decimation * STEP) > 1e-6 * STEP)
      $fatal(1, "+step=%g is no whole multiple of the model step %g", record_step, STEP);
    if (stop <= 0.0 || stop / STEP > 2.0e9) $fatal(1, "+stop=%g is not between 0 and 500 us", stop);
    last_step = $rtoi($floor(stop / STEP + 1e-6));
  endtask

  // Read everything at time 0 in a process without delays. While the same process also ran the
  // clock, every block was evaluated again each time it resumed, which doubled the run time, so the
  // clock now runs in a process of its own that writes only tick.
  initial begin
    for (int code = 0; code < TRIM_CODES; code++) names.push_back($sformatf("offset_%0d", code));
    read_record_options();
    read_parameters(params_path);
    take_parameters();
    read_bits(bits_path);

    record = $fopen(out_path, "w");
    if (record == 0) $fatal(1, "cannot write %s", out_path);
    $fwrite(record, "time out m\n");
  end

  // simulation time only counts edges, t is the model's time
  always #1 tick = !tick;

  // Write each settled step that falls on the record grid, and stop after the last. Time goes out in
  // whole femtoseconds and voltages in whole nanovolts, each with its exponent, so that a reader gets
  // seconds and volts. Verilator prints such a line in about 60 % of the time that three %e take.
  always @(edge tick) begin
    if (started && elapsed % decimation == 0)
      $fwrite(record, "%0de-15 %0de-9 %0de-9\n", longint'(elapsed) * STEP_FS, longint'(out * 1e9), longint'(m * 1e9));
    if (started && elapsed >= last_step) begin
      $fclose(record);
      $finish;
    end
  end
endmodule
