`timescale 1ns/1fs
// Trim search on the model: one crystal offset a run

module trim_tb;

  // 1 MHz reference and a window of 2^22 cycles at 24 MHz
  localparam real         REF_PERIOD_NS = 1000.0;
  localparam real         NOMINAL_HZ    = 24.0e6;
  localparam logic [25:0] WINDOW        = 26'd174763;
  localparam logic [25:0] TARGET        = 26'd4194312;
  localparam int          WINDOWS_MAX   = 12;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       enable = 1'b0;
  logic       sweeping = 1'b0;
  logic [5:0] sweep_code = '0;
  logic [5:0] trim_code, model_code;
  logic       clk_osc;
  logic [25:0] count;
  logic       busy, done, error;

  always #(REF_PERIOD_NS / 2.0) clk_ref = ~clk_ref;

  assign model_code = sweeping ? sweep_code : trim_code;

  xo_model model (.enable(enable), .code(model_code), .clk(clk_osc));

  xo_trim dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_osc(clk_osc),
    .window(WINDOW), .target(TARGET),
    .code(trim_code), .count(count), .busy(busy), .done(done), .error(error)
  );

  real best_hz, found_hz;
  int  best_code, found_code;

  initial begin
    // Oscillator enabled with the search, as on the tester
    enable = 1'b1;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;

    fork
      wait (done || error);
      #(WINDOWS_MAX * REF_PERIOD_NS * WINDOW);
    join_any
    disable fork;
    if (!done || error) begin
      $display("trim_tb: search ended without a code (busy %0d, done %0d, error %0d)", busy, done, error);
      $fatal(1);
    end

    found_code = trim_code;
    #(REF_PERIOD_NS);
    found_hz = model.freq_hz;

    // Pulled frequency at every code, for the best one
    sweeping = 1'b1;
    best_code = -1;
    best_hz = 0.0;
    for (int value = 0; value < 64; value++) begin
      sweep_code = value[5:0];
      #(REF_PERIOD_NS);
      $display("code_hz %0d %.6f", value, model.freq_hz);
      if (best_code < 0 || abs_real(model.freq_hz - NOMINAL_HZ) < abs_real(best_hz - NOMINAL_HZ)) begin
        best_code = value;
        best_hz = model.freq_hz;
      end
    end

    $display("found_code = %0d", found_code);
    $display("found_hz = %.6f", found_hz);
    $display("found_count = %0d", count);
    $display("best_code = %0d", best_code);
    $display("best_hz = %.6f", best_hz);
    $display("search_ns = %.0f", $realtime);
    $finish;
  end

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

endmodule
