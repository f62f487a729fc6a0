// Real-number model of the Aarxo oscillator: clock frequency against load code, amplitude and start-up.
// At time zero it reads the network's parameters from +params=FILE and solves, for each of the 64 codes,
// the frequency at which the crystal's motional arm cancels the reactance of the Pierce network with C0.
// After enable rises the amplitude grows at (R_neg - Rm)/(2 Lm) up to the regulated amplitude, and the
// clock runs once the squarer sees enough swing. Edges are placed at anchor + n half-periods, so the
// femtosecond rounding of each delay never accumulates.

`timescale 1ns/1fs

module xo_model (
  input  logic       enable,
  input  logic [5:0] code,
  output logic       clk
);

  localparam real PI = 3.14159265358979323846;

  real freq_hz;
  real amplitude_v;

  // Parameter file
  localparam int KEYS = 42;

  string key_name [KEYS];
  real   key_value [KEYS];
  bit    key_seen [KEYS];

  function automatic int key_index(input string name);
    for (int k = 0; k < KEYS; k++)
      if (key_name[k] == name) return k;
    return -1;
  endfunction

  function automatic real param(input string name);
    int k;
    k = key_index(name);
    if (k < 0) $fatal(1, "xo_model: no such parameter %s", name);
    return key_value[k];
  endfunction

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // A number in the file holds digits and at most a sign, a point and an exponent, and nothing else
  function automatic bit is_number(input string word);
    byte c;
    bit digit;
    digit = 1'b0;
    for (int i = 0; i < word.len(); i++) begin
      c = word[i];
      if (c >= "0" && c <= "9") digit = 1'b1;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 1'b0;
    end
    return digit;
  endfunction

  // Count of whitespace-separated words in a line, and the first two
  task automatic split_words(input string line, output int count, output string name, output string number);
    int first;
    count = 0;
    first = -1;
    name = "";
    number = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (first >= 0) begin
          if (count == 0) name = line.substr(first, i - 1);
          if (count == 1) number = line.substr(first, i - 1);
          count++;
          first = -1;
        end
      end else if (first < 0) first = i;
    end
  endtask

  task automatic read_params(input string path);
    int    fd;
    int    count;
    int    number;
    int    k;
    string line;
    string name;
    string word;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "xo_model: can't open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      split_words(strip_comment(line), count, name, word);
      if (count == 0) continue;
      if (count != 2 || !is_number(word) || $sscanf(word, "%g", value) != 1)
        $fatal(1, "xo_model: %s line %0d is not 'name value': %s", path, number, line);
      k = key_index(name);
      if (k < 0) $fatal(1, "xo_model: %s line %0d: unknown parameter %s", path, number, name);
      if (key_seen[k]) $fatal(1, "xo_model: %s line %0d: %s given twice", path, number, name);
      key_value[k] = value;
      key_seen[k] = 1'b1;
    end
    $fclose(fd);
    for (k = 0; k < KEYS; k++)
      if (!key_seen[k]) $fatal(1, "xo_model: %s has no %s", path, key_name[k]);
  endtask

  initial begin
    key_name = '{
      "fs_hz", "cm_f", "c0_f", "rm_ohm",
      "c1_fixed_f", "c2_fixed_f", "g1_fixed_s", "g2_fixed_s",
      "c1_bit0_f", "c1_bit1_f", "c1_bit2_f", "c1_bit3_f", "c1_bit4_f", "c1_bit5_f",
      "c2_bit0_f", "c2_bit1_f", "c2_bit2_f", "c2_bit3_f", "c2_bit4_f", "c2_bit5_f",
      "g1_bit0_s", "g1_bit1_s", "g1_bit2_s", "g1_bit3_s", "g1_bit4_s", "g1_bit5_s",
      "g2_bit0_s", "g2_bit1_s", "g2_bit2_s", "g2_bit3_s", "g2_bit4_s", "g2_bit5_s",
      "gm_s", "go_s", "gm_delay_s", "c12_f", "g12_s",
      "amplitude_vpp", "rneg_ohm", "lm_start_h", "start_vpp", "clk_min_vpp"
    };
  end

  // Crystal, network and start-up
  real fs_hz, cm_f, c0_f, rm_ohm, lm_h;
  real c1_fixed_f, c2_fixed_f, g1_fixed_s, g2_fixed_s;
  real c1_bit_f [6], c2_bit_f [6], g1_bit_s [6], g2_bit_s [6];
  real gm_s, go_s, gm_delay_s, c12_f, g12_s;
  real amplitude_vpp, rneg_ohm, lm_start_h, start_vpp, clk_min_vpp;
  real freq_table [64];

  // Reactance of the Pierce network with C0 between XI and XO, at angular frequency w.
  // Y1 and Y2 are the pin admittances, Gm the core's transconductance with its delay and Yb
  // the bridge from XI to XO (bias resistor and gate-drain capacitance), so that
  //   Y = Y1 Y2 / (Y1 + Y2 + Gm) + Yb + j w C0,  X = Im(1/Y).
  function automatic real network_reactance(input real w, input real c1, input real c2,
                                            input real g1, input real g2);
    real y1_re, y1_im, y2_re, y2_im, gm_re, gm_im;
    real num_re, num_im, den_re, den_im, den_mag;
    real y_re, y_im;

    y1_re = g1;
    y1_im = w * c1;
    y2_re = g2 + go_s;
    y2_im = w * c2;
    gm_re = gm_s * $cos(w * gm_delay_s);
    gm_im = -gm_s * $sin(w * gm_delay_s);

    // Y1 Y2 over Y1 + Y2 + Gm
    num_re = y1_re * y2_re - y1_im * y2_im;
    num_im = y1_re * y2_im + y1_im * y2_re;
    den_re = y1_re + y2_re + gm_re;
    den_im = y1_im + y2_im + gm_im;
    den_mag = den_re * den_re + den_im * den_im;
    y_re = (num_re * den_re + num_im * den_im) / den_mag;
    y_im = (num_im * den_re - num_re * den_im) / den_mag;

    y_re = y_re + g12_s;
    y_im = y_im + w * (c12_f + c0_f);
    return -y_im / (y_re * y_re + y_im * y_im);
  endfunction

  // Motional arm's reactance, w Lm - 1/(w Cm), written to keep its digits near fs
  function automatic real motional_reactance(input real w, input real ws);
    return lm_h * (w - ws) * (w + ws) / w;
  endfunction

  // Frequency where the motional arm cancels the network, by bisection between fs and far above
  // any pulled frequency (the reactance sum rises with frequency there)
  function automatic real pulled_frequency(input int load_code, input real series_hz);
    real c1, c2, g1, g2, ws, low, high, middle, residual;

    c1 = c1_fixed_f;
    c2 = c2_fixed_f;
    g1 = g1_fixed_s;
    g2 = g2_fixed_s;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (load_code[bit_index]) begin
        c1 += c1_bit_f[bit_index];
        c2 += c2_bit_f[bit_index];
        g1 += g1_bit_s[bit_index];
        g2 += g2_bit_s[bit_index];
      end

    ws = 2.0 * PI * series_hz;
    low = series_hz;
    high = series_hz * (1.0 + 2.0 * cm_f / c0_f);
    if (motional_reactance(2.0 * PI * low, ws) + network_reactance(2.0 * PI * low, c1, c2, g1, g2) >= 0.0
        || motional_reactance(2.0 * PI * high, ws) + network_reactance(2.0 * PI * high, c1, c2, g1, g2) <= 0.0)
      $fatal(1, "xo_model: code %0d: the network is not capacitive between fs and %g Hz", load_code, high);

    for (int step = 0; step < 200 && high - low > 1e-7; step++) begin
      middle = 0.5 * (low + high);
      residual = motional_reactance(2.0 * PI * middle, ws)
               + network_reactance(2.0 * PI * middle, c1, c2, g1, g2);
      if (residual < 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Read and solve
  real offset_ppm;
  string params_path;
  bit params_ready;

  initial begin
    params_ready = 1'b0;
    #0;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "xo_model: no +params=FILE");
    if (!$value$plusargs("offset_ppm=%g", offset_ppm)) offset_ppm = 0.0;
    read_params(params_path);

    fs_hz = param("fs_hz") * (1.0 + 1e-6 * offset_ppm);
    cm_f = param("cm_f");
    c0_f = param("c0_f");
    rm_ohm = param("rm_ohm");
    lm_h = 1.0 / ((2.0 * PI * fs_hz) ** 2 * cm_f);
    c1_fixed_f = param("c1_fixed_f");
    c2_fixed_f = param("c2_fixed_f");
    g1_fixed_s = param("g1_fixed_s");
    g2_fixed_s = param("g2_fixed_s");
    for (int k = 0; k < 6; k++) begin
      c1_bit_f[k] = param($sformatf("c1_bit%0d_f", k));
      c2_bit_f[k] = param($sformatf("c2_bit%0d_f", k));
      g1_bit_s[k] = param($sformatf("g1_bit%0d_s", k));
      g2_bit_s[k] = param($sformatf("g2_bit%0d_s", k));
    end
    gm_s = param("gm_s");
    go_s = param("go_s");
    gm_delay_s = param("gm_delay_s");
    c12_f = param("c12_f");
    g12_s = param("g12_s");
    amplitude_vpp = param("amplitude_vpp");
    rneg_ohm = param("rneg_ohm");
    lm_start_h = param("lm_start_h");
    start_vpp = param("start_vpp");
    clk_min_vpp = param("clk_min_vpp");

    for (int k = 0; k < 64; k++) freq_table[k] = pulled_frequency(k, fs_hz);
    params_ready = 1'b1;
  end

  // An unknown code stops the clock until the code is known again
  always @(code or params_ready)
    if (params_ready) freq_hz = $isunknown(code) ? 0.0 : freq_table[code];

  // Start-up and clock
  int unsigned generation;

  initial generation = 0;
  always @(negedge enable) generation <= generation + 1;

  initial begin : oscillation
    int unsigned run;
    longint unsigned edges;
    real anchor_ns, last_edge_ns, half_ns, growth_per_ns, start_ns, grow_ns, now_amplitude;

    clk = 1'b0;
    amplitude_v = 0.0;
    wait (params_ready);
    forever begin
      clk = 1'b0;
      amplitude_v = 0.0;
      wait (enable === 1'b1);
      run = generation;
      start_ns = $realtime;
      growth_per_ns = 1e-9 * (rneg_ohm - rm_ohm) / (2.0 * lm_start_h);
      amplitude_v = start_vpp;

      // No clock until the squarer sees clk_min_vpp, and none at all without gain
      if (growth_per_ns <= 0.0) begin
        wait (generation != run);
        continue;
      end
      grow_ns = $ln(clk_min_vpp / start_vpp) / growth_per_ns;
      if (grow_ns > 0.0) #(grow_ns);
      if (generation != run) continue;

      last_edge_ns = $realtime;
      half_ns = 0.0;
      while (generation == run) begin
        if (freq_hz <= 0.0) begin
          wait (freq_hz > 0.0 || generation != run);
          last_edge_ns = $realtime;
          half_ns = 0.0;
          continue;
        end

        // a new code takes effect from the last edge on
        if (0.5e9 / freq_hz != half_ns) begin
          anchor_ns = last_edge_ns;
          half_ns = 0.5e9 / freq_hz;
          edges = 0;
        end

        edges++;
        #(anchor_ns + edges * half_ns - $realtime);
        if (generation != run) break;
        clk = ~clk;
        last_edge_ns = anchor_ns + edges * half_ns;

        if (amplitude_v < amplitude_vpp) begin
          now_amplitude = start_vpp * $exp(growth_per_ns * ($realtime - start_ns));
          amplitude_v = now_amplitude < amplitude_vpp ? now_amplitude : amplitude_vpp;
        end
      end
    end
  end

endmodule
