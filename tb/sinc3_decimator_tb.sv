// Self-checking testbench of the sinc3 decimator around the modulator model
`timescale 1ns / 1ps

module sinc3_decimator_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real FULL_SCALE = 0.8;
  localparam int HISTORY = 1 << 18;
  localparam int SHOWN = 10;

  typedef enum int {MODEL, ALL_HIGH, ALL_LOW, ALTERNATING, STEP} source_t;

  logic fs_clk = 1'b0;
  logic rst_n;
  logic lp = 1'b0;
  logic clock_on = 1'b0;
  real u = 0.0;
  source_t source = MODEL;
  logic [3:0] model_therm, pattern_therm, therm;
  logic signed [20:0] word;
  logic word_valid, word_strobe;

  sd_modulator_model model (.clk(fs_clk), .rst_n(rst_n), .u(u), .therm(model_therm));

  assign therm = source == MODEL ? model_therm : pattern_therm;

  sinc3_decimator dut (
    .fs_clk(fs_clk), .rst_n(rst_n), .lp(lp), .therm(therm),
    .word(word), .word_valid(word_valid), .word_strobe(word_strobe)
  );

  // fs_clk stays low while it is off, as the sequencer holds phase 1 in reset
  always #(PERIOD_NS / 2) if (clock_on || fs_clk) fs_clk = ~fs_clk;

  // Sinc3 kernels for both ratios, three boxcars convolved by counting
  longint kernel32[0:3*32-3];
  longint kernel64[0:3*64-3];

  initial begin
    foreach (kernel32[j]) kernel32[j] = 0;
    foreach (kernel64[j]) kernel64[j] = 0;
    for (int a = 0; a < 64; a++)
      for (int b = 0; b < 64; b++)
        for (int c = 0; c < 64; c++) begin
          kernel64[a + b + c]++;
          if (a < 32 && b < 32 && c < 32) kernel32[a + b + c]++;
        end
  end

  // Bench history since the last reset
  int code_at[0:HISTORY-1];
  bit lp_at[0:HISTORY-1];
  int frame_length[0:HISTORY-1];
  int samples;
  int words;
  int last_boundary;

  int failures = 0;
  int checked32 = 0;
  int checked64 = 0;
  int invalid_seen = 0;

  function automatic int ones(input logic [3:0] code);
    return int'(code[0]) + int'(code[1]) + int'(code[2]) + int'(code[3]);
  endfunction

  task automatic fail(input string message);
    if (failures < SHOWN) $display("FAIL at sample %0d, word %0d: %s", samples - 1, words, message);
    failures++;
  endtask

  always @(posedge fs_clk) if (rst_n) begin
    if (samples >= HISTORY) $fatal(1, "history full");
    code_at[samples] = ones(therm) - 2;
    lp_at[samples] = lp;
    samples++;
    if (samples - 1 - last_boundary > 64) begin
      fail("no word for more than 64 samples");
      last_boundary = samples - 1;
    end
  end

  // Every word against the bench's own sinc3
  always @(negedge fs_clk) if (rst_n && word_strobe) begin : check_word
    int boundary, length, expected_length;
    bit expected_valid;
    longint reference;

    boundary = samples - 1;
    length = boundary - last_boundary;
    words++;
    frame_length[words] = length;

    if (words == 1) expected_length = 32;
    else expected_length = lp_at[last_boundary - 2] ? 64 : 32;
    if (length != expected_length)
      fail($sformatf("frame of %0d samples, expected %0d", length, expected_length));

    expected_valid = words > 4
      && frame_length[words] == frame_length[words - 1]
      && frame_length[words - 1] == frame_length[words - 2]
      && frame_length[words - 2] == frame_length[words - 3];
    if (word_valid !== expected_valid)
      fail($sformatf("valid %b, expected %b", word_valid, expected_valid));

    if (!word_valid) invalid_seen++;
    // The decimator samples the code a clock ahead of its integrators, so a word ends one code
    // before the edge that strobes it
    if (expected_valid && word_valid === 1'b1) begin
      reference = 0;
      if (length == 64)
        for (int j = 0; j <= 3 * 64 - 3; j++) reference += kernel64[j] * code_at[boundary - 1 - j];
      else begin
        for (int j = 0; j <= 3 * 32 - 3; j++) reference += kernel32[j] * code_at[boundary - 1 - j];
        reference *= 8;
      end
      if (longint'(word) != reference)
        fail($sformatf("word %0d, expected %0d (ratio %0d)", word, reference, length));
      if (length == 64) checked64++;
      else checked32++;
    end

    last_boundary = boundary;
  end

  // Sequences
  task automatic reset_with_clock_low(input bit lp_level);
    clock_on = 1'b0;
    wait (fs_clk == 1'b0);
    #(PERIOD_NS);
    rst_n = 1'b0;
    lp = lp_level;
    #(3 * PERIOD_NS);
    samples = 0;
    words = 0;
    last_boundary = -1;
    rst_n = 1'b1;
    #(PERIOD_NS / 4);
    clock_on = 1'b1;
  endtask

  // Bounded, so that a decimator that never strobes ends the run
  task automatic run_words(input int count);
    int seen = 0;
    for (int edge_count = 0; edge_count < 70 * count && seen < count; edge_count++) begin
      @(negedge fs_clk);
      if (word_strobe === 1'b1) seen++;
    end
  endtask

  task automatic run_pattern(input source_t pattern, input bit lp_level);
    source = pattern;
    reset_with_clock_low(lp_level);
    run_words(12);
  endtask

  int pattern_samples = 0;

  always @(posedge fs_clk or negedge rst_n)
    if (!rst_n) begin
      pattern_therm <= 4'b0011;
      pattern_samples <= 0;
    end else begin
      pattern_samples <= pattern_samples + 1;
      case (source)
        ALL_HIGH: pattern_therm <= 4'b1111;
        ALL_LOW: pattern_therm <= 4'b0000;
        ALTERNATING: pattern_therm <= pattern_samples[0] ? 4'b0000 : 4'b1111;
        STEP: pattern_therm <= pattern_samples < 213 ? 4'b0001 : 4'b1111;
        default: pattern_therm <= 4'b0011;
      endcase
    end

  // Sine of -6 dBFS, away from a bin of either ratio
  always @(negedge fs_clk) u = 0.5 * FULL_SCALE * $sin(2.0 * 3.14159265358979 * 0.0021 * samples);

  initial begin
    // Model bitstream in each ratio
    source = MODEL;
    reset_with_clock_low(1'b0);
    run_words(400);
    reset_with_clock_low(1'b1);
    run_words(300);

    // Written patterns in each ratio
    for (int level = 0; level < 2; level++) begin
      run_pattern(ALL_HIGH, level);
      run_pattern(ALL_LOW, level);
      run_pattern(ALTERNATING, level);
      run_pattern(STEP, level);
    end

    // lp changes at every frame position, in both directions
    source = MODEL;
    reset_with_clock_low(1'b0);
    run_words(6);
    for (int position = 0; position < 64; position++) begin
      if (position < 32) begin
        run_words(1);
        repeat (position) @(negedge fs_clk);
        lp = 1'b1;
        run_words(6);
      end else begin
        lp = 1'b1;
        run_words(6);
      end
      run_words(1);
      repeat (position) @(negedge fs_clk);
      lp = 1'b0;
      run_words(6);
    end

    $display("words checked: %0d at ratio 32, %0d at ratio 64, %0d flagged invalid", checked32, checked64,
             invalid_seen);
    if (checked32 < 500 || checked64 < 500) fail("too few words checked");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
