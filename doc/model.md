# Real-number model of the loop

model/sd_modulator.sv runs the loop equations once a clock, with s1 = s2 = 1/4 and the quantizer thresholds at +-0.05 V and +-0.15 V on x2:

    x1[n+1] = (1 - 0.5/A1) x1[n] + s1 (g1 (u[n] + 2 Vos + e[n]) - L(v[n]))
    x2[n+1] = clip((1 - 1.5/A2) x2[n] + g2 ((s2/s1) x1[n] - s2 v[n] Vr))
    v[n]    = (number of comparators k with x2[n] > t_k + o_k) - 2

With every term ideal (A infinite, g = 1, L(v) = v Vr/2, no offsets, no clip, no noise) these are the equations of the architecture, and the model gives the same codes as sdm/loop.py sample for sample. The comparators read x2 directly, so a non-thermometer code from offset comparators is decoded by count, as level_select does.

| Port | Direction | Description |
|---|---|---|
| clk | input | fs clock (fs_clk); the loop advances on each rising edge |
| rst_n | input | active low; states zero and therm = 0011 (code 0) while low |
| u | input, real | differential input in volts |
| therm[3:0] | output | thermometer code of v, updated by a nonblocking assignment on the edge |

Parameters come from the file named by +params=FILE, one `name value` a line, and the noise seed from +seed=N. Without +params every term is ideal and the noise is off. An unknown name or a garbled line stops the simulation. model/model_tb.sv drives the model with a DC level plus a coherent sine and writes one code a line.

## Terms and where they come from

The command bench `model` (`python3 -m sdm.model_bench`) runs short decks of its own through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at each corner and mismatch sample, in both modes, and writes the parameter files into its run folder.

| Parameter | Term | Deck |
|---|---|---|
| ota1_gain, ota2_gain | leakage 1 - g/A with g = (Cs1 + Cd1)/Ci1 = 0.5 and (Cs2 + Cd2)/Ci2 = 1.5 | AC gain at 1 kHz of each OTA in its phase 1 network, the loops of benches/ota1.sp and benches/ota2_swing.sp |
| level_m2, level_m1, level_p1, level_p2 | the four DAC levels as integrator 1 integrates them, referred to u | integrator 1 with the drawn generator (extracted), level_select, the sequencer, bias_gen and integrator 2, at the mode's clock |
| int1_gain | settled step of integrator 1 over s1 u, from the +-2 levels over 2 Vr | the same deck |
| ota1_offset | common step of the +-2 codes over 2 s1 g1, since the offset enters through Cs1 and Cd1 | the same deck |
| int2_gain | least-squares fit of the x2 steps against x1 - s2 v Vr | the same deck |
| comp_offset0 to 3 | threshold of each comparator less its ideal one, ladder included | four comparators with the ladder, each on a slow x2 ramp of +-40 mV in 2 mV steps |
| x2_swing | differential output where the gain of ota_int2 has fallen by 6 dB | AC sweep of ota_int2 in its phase 1 network |
| noise_white, noise_flicker | kT/C of Cs1 and Cd1 (8kT/C a sample) and the white and 1/f parts of ota_int1, referred to u with (Cs1 + Cd1)/Cs1 = 2 | .noise of ota_int1 in its phase 1 network, without KLU |

The DAC deck is the shortest that gives clocked steady state. Reset is released after one fs clock, three clocks follow while the generator's output and the CMFB loops come up (the generator reaches its level in the third clock after release), and then the codes +2, -2, +1 and -1 are applied once each, so x1 returns to zero and x2 stays within 0.4 V. x1 and x2 are read just before each phase 1. The bench prints the generator's own level (generator_error_pct, at the end of each phase 1 with v = +-1) beside the level integrator 1 integrates (level_p1_error_pct, the +-1 levels against half of the +-2 levels, in % of Vr).

The noise is an estimate from .noise, because ngspice devices are silent in transient. The white part is the output noise above 10 kHz over the low-frequency gain, as the charge moved at the end of phase 1 samples it, and is drawn as one Gaussian sample a clock. The flicker part is read at 10 to 100 Hz and is drawn from 14 first-order sections half a decade apart, whose sum follows 1/f from fs/10 down to about 1 Hz at 10 MHz. Every run that has noise says so in its output.

Slew is not modelled as such. The +-1 and +-2 levels are measured separately at their own step sizes, so a slewing integrator shows as a level error there, but an input step is taken as linear.

## Results

Model, with block parameters from the schematic (the generator extracted), `signoff sim signoff/modulator.toml model --corner CORNER --samples 2 -j 1` on this machine at commit 42f6855, mismatch samples 1 and 2:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr_fast_db | 66 min | 66.86, 66.92 | 71.14, 71.16 | 70.25, 70.60 |
| sndr_lp_db | 76 min | 71.12, 71.33 (unmet) | 77.16, 79.10 | 71.89, 71.94 (unmet) |
| sfdr_lp_db (stretch) | 85 min | 73.19, 73.11 (unmet) | 81.88, 84.97 (unmet) | 75.30, 75.21 (unmet) |
| level_p1_error_pct, fast | | 0.111, 0.116 | 0.012, 0.018 | -0.089, -0.060 |
| level_p1_error_pct, lp | | 0.089, 0.090 | 0.033, 0.022 | -0.116, -0.114 |
| generator_error_pct, fast | | 0.030, 0.042 | -0.012, 0.005 | |

The model with the parameters of tt sample 1 and one term at a time made ideal (2^15 samples, seed 2) shows what costs most:

| Change | SNDR fast | SFDR fast | SNDR lp | SFDR lp |
|---|---|---|---|---|
| as measured | 66.9 | 71.4 | 71.1 | 73.2 |
| +-1 levels put on the line of the +-2 levels | 71.3 | 80.3 | 79.6 | 91.6 |
| noise off | 67.6 | 72.0 | 71.8 | 73.7 |
| OTA gains ideal | 66.9 | 70.9 | 71.4 | 73.2 |
| integrator gains ideal | 66.8 | 71.3 | 72.2 | 75.1 |
| comparator offsets zero | 67.1 | 71.4 | 71.4 | 73.3 |
| ota_int1 offset zero | 66.8 | 71.2 | 71.8 | 74.3 |
| x2 clipping off | 66.9 | 71.4 | 71.1 | 73.2 |

The +-1 level error of about 0.11 % of Vr, as integrator 1 integrates it, costs 8.5 dB in low-power mode and 4.4 dB in fast mode, and it is the reason sndr_lp and sfdr_lp miss. It is the same error that the dac_linearity row reads (0.080 % at tt in CI), while the generator's own level is within 0.05 % of Vr/2. At ss_cold the +-1 levels sit within 0.04 % and both SNDR rows are met. No circuit was changed for these rows.

The third mismatch sample of each corner was not run here. At tt it was run later at commit 7bea441 (KLU in the DAC deck, generator extracted): sndr_fast 67.30 / 66.88 / 66.14 dB, sndr_lp 71.19 / 71.04 / 70.34 dB for samples 1 / 2 / 3, so sample 3 meets sndr_fast by 0.14 dB.

### x2 clipping near full scale

The model was run at -3, -2 and -1 dBFS with the parameter files of tt samples 1 to 3 (`signoff sim signoff/modulator.toml model --corner tt --samples 3` at commit 7bea441, generator extracted, then the model alone in Icarus with 2^15 samples, seed = sample + 1, once with x2 clipped at the measured swing of ota_int2 and once without clipping):

| tt sample | x2_swing fast / lp (V) | SNDR fast -3 / -2 / -1 dBFS | SNDR lp -3 / -2 / -1 dBFS |
|---|---|---|---|
| 1 | 0.528 / 0.934 | 67.30 / 65.71 / 64.48 dB | 71.19 / 70.62 / 70.02 dB |
| 2 | 0.572 / 0.972 | 66.88 / 66.41 / 64.09 dB | 71.04 / 69.66 / 68.10 dB |
| 3 | 0.567 / 0.970 | 66.14 / 65.30 / 64.27 dB | 70.34 / 69.10 / 67.47 dB |

Every figure is the same to 0.01 dB with clipping off, so x2 stays inside the swing of ota_int2 up to -1 dBFS at tt. The fall above -3 dBFS comes with the SFDR (71.8 to 65.3 dB in fast mode), which points at the ±1 DAC level again. ss_cold, where the swing is smallest, and ff_hot were not run this way.

### Level sweep and spectra

`make sweep SWEEP_PARAMS=<run folder of tt sample 1 above>` ran the model with that sample's parameter files (2^15 samples a level, 2^16 for the spectra). Plain `make sweep` runs the block decks first, on the schematic generator at tt, and was not run.

| Input (dBFS) | -60 | -40 | -20 | -10 | -5 | -3 | 0 |
|---|---|---|---|---|---|---|---|
| SNDR fast (dB) | 14.3 | 34.9 | 54.5 | 62.6 | 66.5 | 67.0 (2^16) | 49.2 |
| SNDR low power (dB) | 14.2 | 38.7 | 62.0 | 68.6 | 70.4 | 71.3 (2^16) | 53.3 |

At 0 dBFS the loop overloads. The SFDR of the 2^16-sample spectra is 72.2 dB in fast mode and 73.3 dB in low-power mode.

![SNDR against input level](model_sndr_sweep.png)

![Spectrum, fast mode](model_spectrum_fast.png)

![Spectrum, low-power mode](model_spectrum_lp.png)

## CPU time

One bench run at tt took 5.3 CPU minutes alone (2.7 minutes of wall time on two cores), and under signoff sim with other simulations on the machine 6.6 CPU minutes at tt and 7.8 at ss_cold, the generator's extraction included. The two DAC decks take about 2 minutes each at reltol 3e-4, the comparator deck 20 s, the OTA decks a few seconds each, and the model runs in Icarus under a second each. That is over the 4 minutes aimed at, and the DAC decks are the place to cut.

The DAC deck now runs with KLU. Standalone at tt (`python3 -m sdm.model_bench --dir D`, every cell schematic, the generator too, each run beside other simulations on this machine) the three settings gave:

| DAC deck | level_p1_error_pct fast / lp | sndr_fast_db / sndr_lp_db | wall time of the bench |
|---|---|---|---|
| reltol 3e-4, default solver (before) | 0.0990 / 0.0814 % | 67.45 / 71.96 dB | 2:56, two decks at a time |
| reltol 3e-4, KLU (now) | 0.0990 / 0.0832 % | 67.43 / 71.50 dB | 2:15, three decks at a time |
| reltol 1e-4, default solver (reference) | 0.1015 / 0.0838 % | 67.26 / 71.52 dB | 4:40, three decks at a time |

KLU is as close to the reference as the default solver in fast mode and closer in low-power mode, where a change of 0.002 % of Vr in the ±1 level moves sndr_lp by about 0.5 dB. That sensitivity is the resolution of the model's low-power figures: one DAC deck reads each level once, at reltol 3e-4. The bench also runs three block decks at a time in place of two, so that a run takes about one DAC deck's wall time when cores are free.

## Planted fault

tests/faults/half_switch_narrow.patch narrows the pfet of the p-side switch that puts vhp on Cd1 for the +1 code from 12 to 1.2 um. With it, `signoff sim` at tt on a patched copy read level_p1_error_pct 0.35 to 0.42 % and sndr_fast 58.0 and 58.6 dB (samples 1 and 2), against 66.86 and 66.92 without it, so spec:sndr_fast fails. In the CI run of 39fd41e the fault, aimed at sndr_fast, read 57.0 dB at tt sample 3. It now aims at sndr_fast_tt, a row of our own with sndr_fast's limit on samples 1 and 2 at tt, so that it reruns two model runs at the end of CI instead of nine; `signoff sim signoff/modulator.toml model --corner tt --samples 2` on a patched copy read 58.87 and 57.72 dB there.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| the model's codes differed from sdm/loop.py from sample 25 | the stimulus computed `cycles * n / count` in integers | the product is taken as real |
| every parameter file was ignored and Icarus printed operand width errors | Icarus cannot switch on a `string` read by $fscanf | the name is read into a vector |
| the first DAC deck read 0.64 % of Vr on the +-1 levels and an int2 gain of 0.4 to 0.7 | two clocks after reset were too few, the generator's output was still rising | three clocks before the measured codes |
| the sweep gave one SNDR for every level | numpy's repr of a float went into +amplitude and Icarus read it as zero | the plusargs are formatted as plain numbers |
| `signoff sim ... --corner tt` started six ngspice at once | the rows have samples = 3, and each sample ran its two DAC decks | runs by hand use `--samples 2 -j 1` |
