// Reset test of the sinc3 decimator with fs_clk held low through reset
`timescale 1ns / 1ps

module sinc3_decimator_reset_tb;

  localparam real PERIOD_NS = 100.0;

  logic fs_clk = 1'b0;
  logic rst_n;
  logic lp = 1'b0;
  logic clock_on = 1'b0;
  real u = 0.0;
  logic [3:0] therm;
  logic signed [20:0] word;
  logic word_valid, word_strobe;

  int checks = 0;
  int unknown = 0;
  int failures = 0;
  int words = 0;

  sd_modulator_model model (.clk(fs_clk), .rst_n(rst_n), .u(u), .therm(therm));

  sinc3_decimator dut (
    .fs_clk(fs_clk), .rst_n(rst_n), .lp(lp), .therm(therm),
    .word(word), .word_valid(word_valid), .word_strobe(word_strobe)
  );

  always #(PERIOD_NS / 2) if (clock_on || fs_clk) fs_clk = ~fs_clk;

  always @(negedge fs_clk) u = 0.3 * $sin(2.0 * 3.14159265358979 * 0.0037 * $realtime / PERIOD_NS);

  task automatic check_outputs(input string where);
    checks++;
    if ((^{word, word_valid, word_strobe}) === 1'bx) begin
      if (unknown < 10) $display("UNKNOWN %s: word %b valid %b strobe %b", where, word, word_valid, word_strobe);
      unknown++;
    end
  endtask

  // Every output after reset, at every falling edge of the running clock
  always @(negedge fs_clk) if (rst_n === 1'b1) begin
    check_outputs("while running");
    if (word_strobe === 1'b1) begin
      words++;
      if (words <= 4 && word_valid !== 1'b0) begin
        $display("FAIL: word %0d after reset flagged valid", words);
        failures++;
      end
    end
  end

  // Power-up with fs_clk low, reset asserted and released without a clock edge
  task automatic reset_with_clock_low(input bit lp_level);
    clock_on = 1'b0;
    wait (fs_clk == 1'b0);
    #(PERIOD_NS);
    rst_n = 1'b0;
    lp = lp_level;
    #(PERIOD_NS);
    check_outputs("in reset");
    #(2 * PERIOD_NS);
    rst_n = 1'b1;
    words = 0;
    #(PERIOD_NS);
    check_outputs("after release, clock still low");
    clock_on = 1'b1;
  endtask

  // Bounded, so that a decimator that never strobes ends the test
  task automatic run_words(input int count);
    int seen = 0;
    for (int edge_count = 0; edge_count < 70 * count && seen < count; edge_count++) begin
      @(negedge fs_clk);
      if (word_strobe === 1'b1) seen++;
    end
  endtask

  initial begin
    #(3 * PERIOD_NS);
    // Outputs must start unknown, or the test could not see a missing reset
    if ((^{word, word_valid, word_strobe}) !== 1'bx) begin
      $display("FAIL: outputs were known before any reset");
      failures++;
    end

    reset_with_clock_low(1'b0);
    run_words(8);
    lp = 1'b1;
    run_words(8);

    // Reset again from a running state, in low-power mode
    reset_with_clock_low(1'b1);
    run_words(8);
    #(PERIOD_NS / 4);

    if (words != 8 || checks < 1000) begin
      $display("FAIL: only %0d checks and %0d words in the last run", checks, words);
      failures++;
    end
    $display("reset checks: %0d", checks);
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
