// Drives sd_modulator_model with a DC level plus a coherent sine and writes one code a line.

`timescale 1ns / 1ps

module model_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        u = 0.0;
  logic [3:0] therm;

  sd_modulator_model dut (.clk(clk), .rst_n(rst_n), .u(u), .therm(therm));

  initial begin
    string path;
    int count, cycles, file;
    real amplitude, level;

    if (!$value$plusargs("count=%d", count)) $fatal(1, "model_tb: +count=N is needed");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: +out=FILE is needed");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("dc=%f", level)) level = 0.0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);

    // two clocks in reset
    repeat (2) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    rst_n = 1'b1;

    for (int n = 0; n < count; n++) begin
      u = level + amplitude * $sin(6.283185307179586 * real'(cycles) * n / count);
      #50 clk = 1'b1;
      #1 $fwrite(file, "%0d\n", int'(therm[3]) + int'(therm[2]) + int'(therm[1]) + int'(therm[0]) - 2);
      #49 clk = 1'b0;
    end
    $fclose(file);
    $finish;
  end

endmodule
