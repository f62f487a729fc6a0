`timescale 1ns/1fs
// Self-checking bench of xo_trim around the model, one case a run (+case=NAME)

module xo_trim_tb;

  localparam real NOMINAL_HZ = 24.0e6;

  // Count tolerance of one measurement: one cycle at each end of the gate
  localparam int COUNT_SLACK = 2;

  // Reference of 1 MHz and a window of 2^21 oscillator cycles, unless a case says otherwise
  real         ref_period_ns = 1000.0;
  logic [25:0] window = 26'd87381;
  logic [25:0] target;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       enable = 1'b0;
  logic       sweeping = 1'b0;
  logic [5:0] sweep_code = '0;
  logic [5:0] code, model_code;
  logic       clk_osc;
  logic [25:0] count;
  logic       busy, done, error;

  always #(ref_period_ns / 2.0) clk_ref = ~clk_ref;

  assign model_code = sweeping ? sweep_code : code;

  xo_model model (.enable(enable), .code(model_code), .clk(clk_osc));

  xo_trim dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_osc(clk_osc),
    .window(window), .target(target),
    .code(code), .count(count), .busy(busy), .done(done), .error(error)
  );

  int    failures = 0;
  string case_name;
  real   code_hz [64];

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s at %.0f ns", case_name, message, $realtime);
  endtask

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real expected_count(input int value);
    return code_hz[value] * real'(window) * ref_period_ns * 1e-9;
  endfunction

  // Every measurement, checked against the sweep once the search has ended
  int   measurements = 0;
  logic [5:0]  measured_code [$];
  logic [25:0] measured_count [$];

  always @(posedge clk_ref)
    if (rst_n && dut.state == dut.DECIDE) begin
      measurements++;
      measured_code.push_back(code);
      measured_count.push_back(count);
      $display("%s: window %0d, code %0d, count %0d", case_name, measurements, code, count);
    end

  task automatic check_measurements();
    foreach (measured_code[index])
      if (abs_real(real'(measured_count[index]) - expected_count(measured_code[index])) > COUNT_SLACK)
        fail($sformatf("window %0d at code %0d counted %0d, expected %.1f", index + 1,
                       measured_code[index], measured_count[index], expected_count(measured_code[index])));
    measured_code.delete();
    measured_count.delete();
  endtask

  task automatic restart_measurements();
    measurements = 0;
    measured_code.delete();
    measured_count.delete();
  endtask

  // Steps

  task automatic release_reset();
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
  endtask

  task automatic pulse_start();
    @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
  endtask

  task automatic wait_oscillator(input int cycles);
    repeat (cycles) @(posedge clk_osc);
  endtask

  // Waits for the end of a search, at most `windows` window lengths
  task automatic wait_search(input real windows, output bit ended);
    fork
      wait (!busy);
      #(windows * real'(window) * ref_period_ns);
    join_any
    disable fork;
    @(negedge clk_ref);
    ended = !busy;
  endtask

  // Frequency at every code, read with the model running
  task automatic sweep_codes();
    sweeping = 1'b1;
    for (int value = 0; value < 64; value++) begin
      sweep_code = value[5:0];
      #(ref_period_ns);
      code_hz[value] = model.freq_hz;
    end
    sweeping = 1'b0;
    #(ref_period_ns);
  endtask

  // The search's decisions redone from its own counts: each trial code, then the nearer of the last two
  task automatic replay_search();
    logic [5:0] found;
    found = '0;
    if (measured_code.size() != 8) return;
    for (int index = 0; index < 6; index++) begin
      if (measured_code[index] != (found | (6'd32 >> index)))
        fail($sformatf("window %0d measured code %0d, expected %0d", index + 1, measured_code[index],
                       found | (6'd32 >> index)));
      if (measured_count[index] > target) found = measured_code[index];
    end
    if (measured_code[6] != found || measured_code[7] != found + 6'd1)
      fail($sformatf("neighbours %0d and %0d measured after code %0d", measured_code[6], measured_code[7], found));
    if (abs_real(real'(measured_count[7]) - real'(target)) < abs_real(real'(measured_count[6]) - real'(target)))
      found = found + 6'd1;
    if (code != found)
      fail($sformatf("kept code %0d, the nearer count is at code %0d", code, found));
  endtask

  // Result of a finished search against the best code of the sweep
  task automatic check_result(input int expected_measurements);
    int best;
    best = 0;
    for (int value = 1; value < 64; value++)
      if (abs_real(code_hz[value] - NOMINAL_HZ) < abs_real(code_hz[best] - NOMINAL_HZ))
        best = value;

    replay_search();
    check_measurements();
    if (busy || !done || error)
      fail($sformatf("status busy %0d done %0d error %0d", busy, done, error));
    if (measurements != expected_measurements)
      fail($sformatf("%0d measurements, expected %0d", measurements, expected_measurements));
    if (abs_real(expected_count(code) - real'(target)) > abs_real(expected_count(best) - real'(target)) + COUNT_SLACK)
      fail($sformatf("code %0d (%.3f Hz), best %0d (%.3f Hz)", code, code_hz[code], best, code_hz[best]));
    if (abs_real(real'(count) - expected_count(code)) > COUNT_SLACK)
      fail($sformatf("count %0d at code %0d, expected %.1f", count, code, expected_count(code)));
    $display("%s: code %0d, %.3f Hz, %.3f ppm; best %0d, %.3f ppm", case_name, code, code_hz[code],
             (code_hz[code] / NOMINAL_HZ - 1.0) * 1e6, best, (code_hz[best] / NOMINAL_HZ - 1.0) * 1e6);
  endtask

  task automatic check_idle_after_reset();
    if (busy || done || error || code != 6'd0 || count != 26'd0)
      fail($sformatf("outputs in reset: busy %0d done %0d error %0d code %0d count %0d",
                     busy, done, error, code, count));
  endtask

  // Oscillator running and settled before the search
  task automatic search_running(input int expected_measurements);
    bit ended;
    enable = 1'b1;
    wait_oscillator(1000);
    sweep_codes();
    release_reset();
    restart_measurements();
    pulse_start();
    wait_search(8.5, ended);
    if (!ended) fail("search did not end within 8.5 windows");
    else check_result(expected_measurements);
  endtask

  // Cases

  initial begin
    bit ended;
    real started_ns;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "xo_trim_tb: no +case");
    target = 26'($rtoi(NOMINAL_HZ * real'(window) * ref_period_ns * 1e-9 + 0.5));

    case (case_name)
      "offset": search_running(8);

      // Start with the oscillator off, then enabled with the search (design review R10)
      "startup": begin
        release_reset();
        pulse_start();
        enable = 1'b1;
        wait_search(8.5, ended);
        if (!ended) fail("search did not end within 8.5 windows");
        else begin
          int found;
          found = code;
          sweep_codes();
          check_result(8);
          if (code != found) fail("code moved during the sweep");
        end
      end

      // No oscillator clock: error within two window lengths (design review R10)
      "no_clock": begin
        release_reset();
        started_ns = $realtime;
        pulse_start();
        wait_search(2.2, ended);
        if (!ended) fail("still busy 2.2 windows after start");
        if (!error) fail("no error without a clock");
        if (done) fail("done without a clock");
        if ($realtime - started_ns < 1.9 * real'(window) * ref_period_ns)
          fail($sformatf("error after %.0f ns, before two windows", $realtime - started_ns));
      end

      // Clock lost in the middle of a window: the closed toggle never returns
      "lost_clock": begin
        enable = 1'b1;
        wait_oscillator(1000);
        sweep_codes();
        release_reset();
        pulse_start();
        #(2.5 * real'(window) * ref_period_ns);
        enable = 1'b0;
        wait_search(3.2, ended);
        check_measurements();
        if (measurements != 2) fail($sformatf("%0d measurements before the clock stopped, expected 2", measurements));
        if (!ended) fail("still busy 3.2 windows after the clock stopped");
        if (!error) fail("no error after the clock stopped");
        if (done) fail("done after the clock stopped");
      end

      // Reset in the middle of the third window, then a whole search
      "reset_mid": begin
        enable = 1'b1;
        wait_oscillator(1000);
        sweep_codes();
        release_reset();
        pulse_start();
        #(2.5 * real'(window) * ref_period_ns + 0.3 * ref_period_ns);
        rst_n = 1'b0;
        #1;
        check_idle_after_reset();
        #(3.3 * ref_period_ns);
        check_idle_after_reset();
        release_reset();
        check_idle_after_reset();
        check_measurements();
        if (measurements != 2) fail($sformatf("%0d measurements before the reset, expected 2", measurements));
        restart_measurements();
        pulse_start();
        wait_search(8.5, ended);
        if (!ended) fail("search after reset did not end within 8.5 windows");
        else check_result(8);
      end

      // Start again in the second window: ignored, so exactly eight windows
      "start_busy": begin
        enable = 1'b1;
        wait_oscillator(1000);
        sweep_codes();
        release_reset();
        restart_measurements();
        started_ns = $realtime;
        pulse_start();
        #(1.5 * real'(window) * ref_period_ns);
        if (!busy) fail("not busy in the second window");
        pulse_start();
        wait_search(7.5, ended);
        if (!ended) fail("search did not end");
        else check_result(8);
        if ($realtime - started_ns > 8.1 * real'(window) * ref_period_ns)
          fail($sformatf("search took %.3f windows", ($realtime - started_ns) / (real'(window) * ref_period_ns)));
      end

      // Longest window at a 50 MHz reference: the first count must not wrap (design review R14)
      "longest_window": begin
        ref_period_ns = 20.0;
        window = 26'h3ffffff;
        target = 26'($rtoi(NOMINAL_HZ * real'(window) * ref_period_ns * 1e-9 + 0.5));
        enable = 1'b1;
        wait_oscillator(1000);
        sweep_codes();
        release_reset();
        restart_measurements();
        pulse_start();
        wait (measurements != 0 || error);
        @(negedge clk_ref);
        if (error) fail("error in the first window");
        check_measurements();
        if (count < 26'd30000000) fail($sformatf("count %0d wrapped or cut short", count));
        rst_n = 1'b0;
      end

      default: $fatal(1, "xo_trim_tb: unknown case %s", case_name);
    endcase

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
