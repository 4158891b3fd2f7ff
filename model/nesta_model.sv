module nesta_model;

  localparam int  Channels = 5;
  localparam int  Weights = 4;
  localparam int  ChannelNames = 13;
  localparam int  Names = 1 + Channels * ChannelNames;
  localparam real Pi = 3.14159265358979323846;

  // channel parameters
  real sigma_n;
  real tau[Channels], gain[Channels], offset[Channels], cfirst[Channels], clast[Channels];
  real wp[Channels][Weights], wn[Channels][Weights];

  // run and stimulus
  string params_path, out_path, stimulus, enable;
  int    words, seed;
  bit    ramp;
  real   t0, period, fin, amplitude, phase, start, stop;

  int active[Channels];
  int active_count;

  // parameter file, one name and value a line
  string names[Names];
  real   values[Names];
  bit    given[Names];

  function automatic int name_index(int channel, int item);
    return 1 + channel * ChannelNames + item;
  endfunction

  task automatic list_names;
    names[0] = "sigma_n";
    for (int k = 0; k < Channels; k++) begin
      names[name_index(k, 0)] = $sformatf("tau%0d", k);
      names[name_index(k, 1)] = $sformatf("gain%0d", k);
      names[name_index(k, 2)] = $sformatf("offset%0d", k);
      names[name_index(k, 3)] = $sformatf("cfirst%0d", k);
      names[name_index(k, 4)] = $sformatf("clast%0d", k);
      for (int b = 0; b < Weights; b++) begin
        names[name_index(k, 5 + b)] = $sformatf("wp%0d_%0d", k, b);
        names[name_index(k, 9 + b)] = $sformatf("wn%0d_%0d", k, b);
      end
    end
  endtask

  task automatic read_params;
    int    file, line_number, count, index;
    string line, name, extra, text;
    real   value;

    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "nesta_model: cannot open parameter file %s", params_path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count == 0 || name[0] == "#")
        continue;
      if (count != 2) begin
        text = "";
        for (int i = 0; i < line.len(); i++)
          if (line[i] != "\n" && line[i] != "\r")
            text = $sformatf("%s%c", text, line[i]);
        $fatal(1, "nesta_model: %s:%0d: not a name and a number: %s", params_path, line_number, text);
      end

      index = -1;
      for (int i = 0; i < Names; i++)
        if (names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "nesta_model: %s:%0d: unknown parameter %s", params_path, line_number, name);
      if (given[index])
        $fatal(1, "nesta_model: %s:%0d: %s given twice", params_path, line_number, name);
      values[index] = value;
      given[index] = 1;
    end
    $fclose(file);

    if (!given[0])
      $fatal(1, "nesta_model: %s: no sigma_n", params_path);
    for (int a = 0; a < active_count; a++)
      for (int item = 0; item < ChannelNames; item++)
        if (!given[name_index(active[a], item)])
          $fatal(1, "nesta_model: %s: no %s for enabled channel %0d", params_path,
                 names[name_index(active[a], item)], active[a]);

    sigma_n = values[0];
    for (int k = 0; k < Channels; k++) begin
      tau[k]    = values[name_index(k, 0)];
      gain[k]   = values[name_index(k, 1)];
      offset[k] = values[name_index(k, 2)];
      cfirst[k] = values[name_index(k, 3)];
      clast[k]  = values[name_index(k, 4)];
      for (int b = 0; b < Weights; b++) begin
        wp[k][b] = values[name_index(k, 5 + b)];
        wn[k][b] = values[name_index(k, 9 + b)];
      end
    end
  endtask

  // EN[4:0] as written, channel 4 first
  task automatic decode_enable;
    if (enable.len() != Channels)
      $fatal(1, "nesta_model: enable mask %s is not five binary digits", enable);
    active_count = 0;
    for (int k = 0; k < Channels; k++) begin
      case (enable[Channels - 1 - k])
        "1": begin
          active[active_count] = k;
          active_count++;
        end
        "0": ;
        default: $fatal(1, "nesta_model: enable mask %s is not five binary digits", enable);
      endcase
    end
    if (active_count < 4)
      $fatal(1, "nesta_model: enable mask %s sets %0d channels, four or five are needed", enable,
             active_count);
  endtask

  task automatic read_plusargs;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "nesta_model: no +params=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "nesta_model: no +out=FILE");

    words = 128;
    seed = 1;
    enable = "01111";
    t0 = 40.5e-9;
    period = 10e-9;
    stimulus = "sine";
    amplitude = 0.5 * $pow(10.0, -0.5 / 20.0);
    fin = 61.0 / 128.0 * 100e6;
    start = -0.55;
    stop = 0.55;
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("enable=%s", enable));
    void'($value$plusargs("t0=%f", t0));
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("stimulus=%s", stimulus));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("fin=%f", fin));
    void'($value$plusargs("start=%f", start));
    void'($value$plusargs("stop=%f", stop));

    // the sine bench's phase, which puts its first sampling edge (40.76 ns) a quarter of the
    // 128-point phase grid past zero
    phase = 360.0 / 512.0 - 360.0 * fin * 40.76e-9;
    void'($value$plusargs("phase=%f", phase));

    if (words < 1)
      $fatal(1, "nesta_model: +words=%0d, at least one word is needed", words);
    if (period <= 0.0)
      $fatal(1, "nesta_model: +period must be positive");
    if (stimulus != "sine" && stimulus != "ramp")
      $fatal(1, "nesta_model: +stimulus=%s, sine or ramp", stimulus);
    ramp = (stimulus == "ramp");
  endtask

  function automatic real input_at(real t);
    if (ramp)
      return start + (stop - start) * (t - t0) / (words * period);
    return amplitude * $sin(2.0 * Pi * fin * t + phase * Pi / 180.0);
  endfunction

  // common-mode drop at each decision, in units of the 1-unit step (8 + 4 + 2 + 1 in all)
  function automatic int drop(int decision);
    case (decision)
      0: return 0;
      1: return 8;
      2: return 12;
      3: return 14;
      default: return 15;
    endcase
  endfunction

  function automatic real noise();
    return sigma_n * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic int convert(int k, real x);
    real y, threshold;
    bit  decision;
    int  code;

    y = gain[k] * x + offset[k];
    code = 0;
    for (int j = 0; j < 5; j++) begin
      threshold = cfirst[k] + (clast[k] - cfirst[k]) * drop(j) / 15.0;
      decision = (y + noise() > threshold);
      code = 2 * code + decision;
      if (j < 4) begin
        if (decision)
          y = y - wn[k][3 - j];
        else
          y = y + wp[k][3 - j];
      end
    end
    return code;
  endfunction

  initial begin
    int  out, k;
    real t, x;

    list_names();
    read_plusargs();
    decode_enable();
    read_params();

    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "nesta_model: cannot write %s", out_path);

    for (int n = 0; n < words; n++) begin
      k = active[n % active_count];
      t = t0 + n * period + tau[k];
      x = input_at(t);
      $fdisplay(out, "%0d %.17e %.17e %0d %0d", n, t, x, convert(k, x), k);
    end
    $fclose(out);
    $finish;
  end

endmodule
