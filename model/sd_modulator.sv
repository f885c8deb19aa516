// Real-number model of the second-order five-level loop, one step per fs clock.
// It runs the loop equations with s1 = s2 = 1/4 and adds each measured non-ideal term next to
// the equation it changes. Terms are read from the file given by +params=FILE ("name value" per
// line); without it the loop is ideal and silent. Noise is an estimate from .noise of ota_int1
// plus kT/C of Cs1 and Cd1, drawn from the seed given by +seed=N.

module sd_modulator_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        u,
    output logic [3:0] therm
);

  localparam real VR = 0.8;
  localparam real S1 = 0.25;
  localparam real S2 = 0.25;

  // terms, ideal unless the parameter file names them
  real ota1_gain = 1.0e12;         // DC gain of ota_int1 in its network (V/V)
  real ota2_gain = 1.0e12;
  real leak_weight1 = 0.5;         // (Cs1 + Cd1) / Ci1
  real leak_weight2 = 1.5;         // (Cs2 + Cd2) / Ci2
  real int1_gain = 1.0;            // integrator 1 step over s1 u, settled and ratio error included
  real int2_gain = 1.0;
  real level_m2 = -0.8;            // DAC levels integrated by integrator 1, referred to u (V)
  real level_m1 = -0.4;
  real level_p1 = 0.4;
  real level_p2 = 0.8;
  real ota1_offset = 0.0;          // input offset of ota_int1 (V)
  real comp_offset[4] = '{0.0, 0.0, 0.0, 0.0};  // at x2, comparator k drives therm[k]
  real x2_swing = 1.0e3;           // x2 clips at +-x2_swing (V, differential)
  real noise_white = 0.0;          // per-sample sigma at u (V), kT/C and OTA thermal
  real noise_flicker = 0.0;        // flicker at u, S(f) = noise_flicker / f (V^2)
  real fs = 10.0e6;

  real x1, x2;
  int  seed = 1;
  int  noise_on = 0;

  // flicker from a bank of first-order sections, half a decade apart
  localparam int SECTIONS = 14;
  real flicker_state[SECTIONS];
  real flicker_pole[SECTIONS];
  real flicker_drive[SECTIONS];

  function automatic real uniform_draw();
    uniform_draw = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform_draw()));
    angle = 6.283185307179586 * uniform_draw();
    gauss = radius * $cos(angle);
  endfunction

  // thresholds at +-Vr/4 and +-3Vr/4 on x2 / s2
  function automatic logic [3:0] quantize(real state);
    quantize[3] = state > S2 * 3.0 * VR / 4.0 + comp_offset[3];
    quantize[2] = state > S2 * VR / 4.0 + comp_offset[2];
    quantize[1] = state > -S2 * VR / 4.0 + comp_offset[1];
    quantize[0] = state > -S2 * 3.0 * VR / 4.0 + comp_offset[0];
  endfunction

  function automatic int code_of(logic [3:0] bits);
    code_of = int'(bits[3]) + int'(bits[2]) + int'(bits[1]) + int'(bits[0]) - 2;
  endfunction

  function automatic real dac_level(int code);
    case (code)
      -2: dac_level = level_m2;
      -1: dac_level = level_m1;
      1: dac_level = level_p1;
      2: dac_level = level_p2;
      default: dac_level = 0.0;
    endcase
  endfunction

  // parameter file
  initial begin
    string path;
    logic [8*24-1:0] name;
    int file, count;
    real value;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "sd_modulator_model: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) begin
          case (name)
            "ota1_gain": ota1_gain = value;
            "ota2_gain": ota2_gain = value;
            "leak_weight1": leak_weight1 = value;
            "leak_weight2": leak_weight2 = value;
            "int1_gain": int1_gain = value;
            "int2_gain": int2_gain = value;
            "level_m2": level_m2 = value;
            "level_m1": level_m1 = value;
            "level_p1": level_p1 = value;
            "level_p2": level_p2 = value;
            "ota1_offset": ota1_offset = value;
            "comp_offset0": comp_offset[0] = value;
            "comp_offset1": comp_offset[1] = value;
            "comp_offset2": comp_offset[2] = value;
            "comp_offset3": comp_offset[3] = value;
            "x2_swing": x2_swing = value;
            "noise_white": noise_white = value;
            "noise_flicker": noise_flicker = value;
            "fs": fs = value;
            default: $fatal(1, "sd_modulator_model: unknown parameter %s in %s", name, path);
          endcase
        end else if (count > 0) begin
          $fatal(1, "sd_modulator_model: garbled line in %s", path);
        end
      end
      $fclose(file);
    end
    noise_on = noise_white > 0.0 || noise_flicker > 0.0;
    if (noise_on)
      $display("sd_modulator_model: noise on, an estimate from .noise of ota_int1 and kT/C of Cs1 and Cd1");

    // A section with corner fc has a Lorentzian of 2 b^2 fs / (4 pi^2 (fc^2 + f^2)), and
    // Lorentzians spaced by r sum to about pi c / (2 ln r f) for b^2 = 2 pi^2 c fc / fs.
    for (int k = 0; k < SECTIONS; k++) begin
      real corner;
      corner = fs / 10.0 / (3.1622776601683795 ** k);
      flicker_pole[k] = 1.0 - 6.283185307179586 * corner / fs;
      flicker_drive[k] = $sqrt(2.0 * 9.869604401089358 * corner / fs
                               * noise_flicker * 2.0 * $ln(3.1622776601683795) / 3.141592653589793);
      flicker_state[k] = 0.0;
    end
  end

  function automatic real draw_noise();
    real total;
    total = noise_white * gauss();
    for (int k = 0; k < SECTIONS; k++) begin
      flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * gauss();
      total += flicker_state[k];
    end
    draw_noise = total;
  endfunction

  // loop, once a clock
  always @(posedge clk or negedge rst_n) begin
    logic [3:0] bits;
    int v;
    real x1_next, x2_next, input_sum;

    if (!rst_n) begin
      x1 = 0.0;
      x2 = 0.0;
      for (int k = 0; k < SECTIONS; k++) flicker_state[k] = 0.0;
      therm <= 4'b0011;
    end else begin
      // v[n] = Q(x2[n] / s2), each comparator with its own offset
      bits = quantize(x2);
      v = code_of(bits);

      // the OTA offset enters through Cs1 and Cd1, so twice at the input
      input_sum = u + 2.0 * ota1_offset;
      if (noise_on) input_sum += draw_noise();

      // x1[n+1] = x1[n] + s1 (u[n] - v[n] Vr/2), leakage 1 - g/A, levels as integrated
      x1_next = (1.0 - leak_weight1 / ota1_gain) * x1 + S1 * (int1_gain * input_sum - dac_level(v));

      // x2[n+1] = x2[n] + (s2/s1) x1[n] - s2 v[n] Vr, leakage and settled gain
      x2_next = (1.0 - leak_weight2 / ota2_gain) * x2 + int2_gain * ((S2 / S1) * x1 - S2 * v * VR);

      // ota_int2 output swing
      if (x2_next > x2_swing) x2_next = x2_swing;
      if (x2_next < -x2_swing) x2_next = -x2_swing;

      x1 = x1_next;
      x2 = x2_next;
      therm <= bits;
    end
  end

endmodule
