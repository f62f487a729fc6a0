// Model at every code: its freq_hz and the frequency of its clock over +cycles=N rising edges

`timescale 1ns/1fs

module model_tb;

  logic       enable = 1'b0;
  logic [5:0] code = 6'd0;
  wire        clk;
  int         cycles;
  real        first_ns;

  xo_model dut (.enable(enable), .code(code), .clk(clk));

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
    #1 enable = 1'b1;
    @(posedge clk);
    for (int c = 0; c < 64; c++) begin
      code = 6'(c);

      // the new code holds from the second edge on
      repeat (2) @(posedge clk);
      first_ns = $realtime;
      repeat (cycles) @(posedge clk);
      $display("code %0d freq_hz %.6f clock_hz %.6f", c, dut.freq_hz, cycles / ($realtime - first_ns) * 1e9);
    end
    $finish;
  end

endmodule
