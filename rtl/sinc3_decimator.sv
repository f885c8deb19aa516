// Sinc3 decimator for the modulator's thermometer output.
//
// Each code is counted to a value of -2 to +2 and runs through three integrators on fs_clk, and
// at the end of every frame of 32 (lp low) or 64 (lp high) codes three combs give one word. The
// ratio follows lp through two flops and changes only at a frame boundary, and a word whose
// three frames are not all of one ratio, or that holds codes from just after reset, is flagged invalid.
// Fast-mode words are shifted up by three bits, so a full-scale input gives the same word in both
// modes (+-2 * 64^3 = +-2^19).

module sinc3_decimator (
  input  logic               fs_clk,
  input  logic               rst_n,
  input  logic               lp,
  input  logic [3:0]         therm,
  output logic signed [20:0] word,
  output logic               word_valid,
  output logic               word_strobe
);

  // 3 log2(64) bits of sinc3 gain plus 3 for the input range of -2 to +2.
  // Every stage wraps modulo 2^DATA_WIDTH, and the comb output is exact because it fits.
  localparam int DATA_WIDTH = 3 * 6 + 3;

  // The first five codes after release are off the loop. They all fall in frame 1, which the
  // sinc3 carries into words 1 to 3, and we add one word of margin, so four words are invalid.
  // A ratio change mixes the two words after it, and three are marked for the same reason.
  localparam int RESET_INVALID_WORDS = 4;
  localparam int CHANGE_INVALID_WORDS = 3;

  logic signed [2:0] code, code_sampled;
  logic signed [DATA_WIDTH-1:0] integ1, integ2, integ3;
  logic signed [DATA_WIDTH-1:0] integ1_next, integ2_next, integ3_next;
  logic signed [DATA_WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
  logic signed [DATA_WIDTH-1:0] comb1, comb2, comb3;
  logic [5:0] position;
  logic       ratio_64;
  logic       lp_meta, lp_sync;
  logic [2:0] invalid_words;
  logic       frame_end;

  // Code from the thermometer
  always_comb begin
    code = -3'sd2;
    for (int i = 0; i < 4; i++)
      code = code + 3'(therm[i]);
  end

  // therm settles only in slot 3, a quarter period before the edge, so we sample the code alone
  // and integrate it one clock later. A word therefore ends one code before its strobe.
  always_ff @(posedge fs_clk or negedge rst_n) begin
    if (!rst_n) code_sampled <= '0;
    else code_sampled <= code;
  end

  // Integrators
  assign integ1_next = integ1 + DATA_WIDTH'(code_sampled);
  assign integ2_next = integ2 + integ1_next;
  assign integ3_next = integ3 + integ2_next;

  always_ff @(posedge fs_clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1_next;
      integ2 <= integ2_next;
      integ3 <= integ3_next;
    end
  end

  // lp synchroniser
  always_ff @(posedge fs_clk or negedge rst_n) begin
    if (!rst_n) begin
      lp_meta <= 1'b0;
      lp_sync <= 1'b0;
    end else begin
      lp_meta <= lp;
      lp_sync <= lp_meta;
    end
  end

  // Frame position and ratio
  assign frame_end = position == (ratio_64 ? 6'd63 : 6'd31);

  always_ff @(posedge fs_clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= '0;
      ratio_64 <= 1'b0;
    end else if (frame_end) begin
      position <= '0;
      ratio_64 <= lp_sync;
    end else begin
      position <= position + 6'd1;
    end
  end

  // Combs, once a frame
  assign comb1 = integ3_next - comb1_delay;
  assign comb2 = comb1 - comb2_delay;
  assign comb3 = comb2 - comb3_delay;

  always_ff @(posedge fs_clk or negedge rst_n) begin
    if (!rst_n) begin
      comb1_delay <= '0;
      comb2_delay <= '0;
      comb3_delay <= '0;
    end else if (frame_end) begin
      comb1_delay <= integ3_next;
      comb2_delay <= comb1;
      comb3_delay <= comb2;
    end
  end

  // Output word and flags
  always_ff @(posedge fs_clk or negedge rst_n) begin
    if (!rst_n) begin
      word          <= '0;
      word_valid    <= 1'b0;
      word_strobe   <= 1'b0;
      invalid_words <= 3'(RESET_INVALID_WORDS);
    end else begin
      word_strobe <= frame_end;
      if (frame_end) begin
        word       <= ratio_64 ? 21'(comb3) : 21'(comb3 <<< 3);
        word_valid <= invalid_words == 0;
        if (lp_sync != ratio_64)
          invalid_words <= 3'(CHANGE_INVALID_WORDS);
        else if (invalid_words != 0)
          invalid_words <= invalid_words - 3'd1;
      end
    end
  end

endmodule
