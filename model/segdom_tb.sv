// Testbench that drives the real-number model with a DC level or a sine and writes each cycle.

`timescale 1ns / 1ps

module segdom_tb;

  localparam real PERIOD_NS = 7812.5;

  logic clk = 0;
  logic pd = 1;
  real  vin = 0.0;
  int   trim_code = 0;
  logic dout;
  real  out1, out2;

  segdom_model model (.clk(clk), .pd(pd), .vin(vin), .trim_code(trim_code), .dout(dout), .out1(out1), .out2(out2));

  // STIMULUS
  real   vin_dc = 0.0, amplitude = 0.0, frequency = 0.0, ramp = 0.0;
  int    cycles, record;
  string path;

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out= file");
    void'($value$plusargs("vin_dc=%f", vin_dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("ramp=%f", ramp));
    void'($value$plusargs("trim=%d", trim_code));
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot write %s", path);
    $fwrite(record, "cycle bit out1 out2\n");

    // two cycles of reset, then one line a cycle
    @(negedge clk);
    @(negedge clk);
    pd = 0;
    for (int n = 0; n < cycles; n++) begin
      // a ramp from -ramp to +ramp over the record, under the sine
      vin = vin_dc + amplitude * $sin(2.0 * 3.141592653589793 * frequency * n * PERIOD_NS * 1e-9)
            + ramp * (cycles > 1 ? 2.0 * n / (cycles - 1) - 1.0 : 0.0);
      @(posedge clk);
      #1;
      $fwrite(record, "%0d %0d %.9e %.9e\n", n, dout, out1, out2);
    end
    $fclose(record);
    $finish;
  end

endmodule
