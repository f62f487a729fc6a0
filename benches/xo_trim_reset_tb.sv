`timescale 1ns/1ps
// Reset test of xo_trim in Icarus: any X or Z on an output after reset counts

module xo_trim_reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_osc = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        run_ref = 1'b0;
  logic        run_osc = 1'b0;
  logic [25:0] window = 26'd200;
  logic [25:0] target = 26'd240;
  logic [5:0]  code;
  logic [25:0] count;
  logic        busy, done, error;

  // 50 MHz reference and a 24 MHz oscillator, each started by the test
  always #10.0 if (run_ref) clk_ref = ~clk_ref;
  always #20.833 if (run_osc) clk_osc = ~clk_osc;

  xo_trim dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_osc(clk_osc),
    .window(window), .target(target),
    .code(code), .count(count), .busy(busy), .done(done), .error(error)
  );

  // Ports found unknown at any check, one bit each
  logic [4:0] unknown = '0;
  int checks = 0;

  task automatic check(input string moment);
    logic [4:0] now;
    now = {^code === 1'bx, ^count === 1'bx, busy !== 1'b0 && busy !== 1'b1,
           done !== 1'b0 && done !== 1'b1, error !== 1'b0 && error !== 1'b1};
    if (|now) $display("unknown after %s: code %b count %b busy %b done %b error %b",
                       moment, code, count, busy, done, error);
    unknown = unknown | now;
    checks++;
  endtask

  initial begin
    // Reset with neither clock running. It falls after time zero, because an
    // edge at time zero can race the flops' first wait and be missed.
    #1 rst_n = 1'b0;
    #1;
    check("reset without clocks");

    // Reset held with both clocks running
    run_ref = 1'b1;
    run_osc = 1'b1;
    #200;
    check("reset with clocks");

    // Released and idle
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (5) @(negedge clk_ref);
    check("release");

    // A whole short search, then reset in the middle of a second one
    start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    wait (!busy);
    check("search");
    start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    #3000;
    rst_n = 1'b0;
    #1;
    check("reset during a search");
    #100;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (5) @(negedge clk_ref);
    check("second release");

    // Reset released while the oscillator is stopped
    run_osc = 1'b0;
    rst_n = 1'b0;
    #100;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (5) @(negedge clk_ref);
    check("release without the oscillator");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // Guard against a search that never ends
  initial begin
    #5ms;
    $display("xo_trim_reset_tb: no end after 5 ms");
    $fatal(1);
  end

endmodule
