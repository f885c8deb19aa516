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

The DAC deck is the shortest that gives clocked steady state. Reset is released after one fs clock, three clocks follow while the CMFB loops and the integrators come to their clocked state, and then the codes +2, -2, +1 and -1 are applied once each, so x1 returns to zero and x2 stays within 0.4 V. The deck starts as the whole-modulator deck does (doc/modulator.md): for the reset .op alone each integrator amplifier's switched-CMFB gate line is tied through 1e12 H to its running value, and the generator starts from the .ic of benches/halfref.sp, because from the plain reset .op the generator was still settling when the ±1 codes were read (Failures met). x1 and x2 are read just before each phase 1. The bench prints the generator's own level (generator_error_pct, at the end of each phase 1 with v = +-1) beside the level integrator 1 integrates (level_p1_error_pct, the +-1 levels against half of the +-2 levels, in % of Vr).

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

`make sweep SWEEP_PARAMS=<folder>` ran the model with the parameter files of tt sample 1 from the model bench of the CI run of 2d355a9 (2^15 samples a level, 2^16 for the spectra). Plain `make sweep` runs the block decks first, on the schematic generator at tt, and was not run.

| Input (dBFS) | -60 | -40 | -20 | -10 | -5 | -3 | 0 |
|---|---|---|---|---|---|---|---|
| SNDR fast (dB) | 13.3 | 34.4 | 54.8 | 63.6 | 67.7 | 68.6 (2^16) | 49.4 |
| SNDR low power (dB) | 12.0 | 37.6 | 59.5 | 70.3 | 74.2 | 74.3 (2^16) | 53.4 |

At 0 dBFS the loop overloads. The SFDR of the 2^16-sample spectra is 74.0 dB in fast mode and 78.0 dB in low-power mode.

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

Three more changes were tried for CI time after the CI run of 2d355a9 timed out on the CI machine. Each was run on this machine with one ngspice thread.

- The comparator deck gave ngspice no maximum step, so ngspice took the 100 ps output step as its largest: 41,633 time points and 42.8 CPU seconds for the deck of tt sample 1 from that CI run, run alone. With a maximum step of tclk/10 (2.5 ns) the same deck took 3,403 points and 4.7 s, and the four offsets moved by 0.000, +0.058, -0.061 and -0.001 mV. The threshold is the mean of x2 at the two strobes either side of the flip, and x2 moves 2 mV from strobe to strobe, so the step moves the read through x2 at those strobes (here by 0.06 mV at most), and by 2 mV only where the flip moves to the next strobe. Across the nine runs of sndr_fast (`signoff sim signoff/modulator.toml model --corner tt,ss_cold,ff_hot --samples 3`, generator extracted, against the CI run of 2d355a9) it did move once: comparator 1 of ff_hot sample 3 read +1.28 mV in place of -0.79 mV. The SNDR figures moved by up to 1 dB either way (sndr_fast over the nine runs 67.95 to 71.97 dB before and 68.28 to 72.43 dB after, ss_cold sample 2 71.82 to 70.86 dB; sndr_lp there 79.36 to 78.72 dB). Changes this small in the terms move the model's figures that much, so a single seeded model run resolves its SNDR to about 1 dB; the step is one such change. The bench now takes tclk/10.
- A row that names the mode pin runs one mode. sndr_fast_hot_low_supply judges fast mode alone and now says lp = 0, so its six runs leave out the low-power DAC deck, the low-power OTA decks and the low-power model run. The fast-mode figures are unchanged (66.90, 67.21 and 67.93 dB with fast transistors, samples 2, 1 and 3, equal to the CI run of 2d355a9; 69.04 and 69.01 dB for slow-transistor samples 2 and 3, also equal, and 69.53 against 69.16 dB for sample 1; the comparator deck above changed in all six runs).
- The DAC decks at reltol 1e-3 in place of 3e-4 were not taken. The DAC deck of tt sample 1 took 71 s in place of 128 s, with level_p1_error_pct 0.0721 % against 0.0736 % in fast mode. Over all nine runs, though, the low-power levels moved by up to 0.022 % of Vr (ss_cold sample 3: 0.0153 to 0.0371 %), and sndr_lp by up to 2.9 dB. In one run the deck failed outright: at tt with 1.62 V and 85 C (a corner that no row asks for), sample 2 read its x1 steps out of order.

## Planted fault

tests/faults/half_switch_narrow.patch narrows the pfet of the p-side switch that puts vhp on Cd1 for the +1 code from 12 to 1.2 um. With it, `signoff sim` at tt on a patched copy read level_p1_error_pct 0.35 to 0.42 % and sndr_fast 58.0 and 58.6 dB (samples 1 and 2), against 66.86 and 66.92 without it, so spec:sndr_fast fails. In the CI run of 39fd41e the fault, aimed at sndr_fast, read 57.0 dB at tt sample 3. It now aims at sndr_fast_tt, a row of our own with sndr_fast's limit on samples 1 and 2 at tt, so that it reruns two model runs at the end of CI instead of nine; `signoff sim signoff/modulator.toml model --corner tt --samples 2` on a patched copy read 58.87 and 57.72 dB there. Since p1e lets go of the far plates before the plate switches open, the fault is no longer caught (doc/modulator.md, signoff/pending).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| the model's codes differed from sdm/loop.py from sample 25 | the stimulus computed `cycles * n / count` in integers | the product is taken as real |
| every parameter file was ignored and Icarus printed operand width errors | Icarus cannot switch on a `string` read by $fscanf | the name is read into a vector |
| the first DAC deck read 0.64 % of Vr on the +-1 levels and an int2 gain of 0.4 to 0.7 | two clocks after reset were too few, the generator's output was still rising | three clocks before the measured codes |
| the sweep gave one SNDR for every level | numpy's repr of a float went into +amplitude and Icarus read it as zero | the plusargs are formatted as plain numbers |
| `signoff sim ... --corner tt` started six ngspice at once | the rows have samples = 3, and each sample ran its two DAC decks | runs by hand use `--samples 2 -j 1` |
| the CI run of 2d355a9 passed 120 minutes on the CI machine and was stopped | the six model runs of sndr_fast_hot_low_supply ran both modes, about 5 % more CPU time on a CI run that had taken 102.6 minutes there, and the comparator deck stepped at 100 ps | the row's runs take fast mode alone, the comparator deck a maximum step of tclk/10, and the generator's extraction has its fingers merged (README, CI time; the CI machine's time is still not shown) |
| the landing of 254554a passed 120 minutes on the CI machine too (the CI run of 86cd546 here took 140 minutes) | the whole-modulator and halfref runs, about three quarters of the CPU time; no solver setting tried cuts them without moving a figure (doc/modulator.md, Simulation time) | not mended |
| the landing of ffb8718 passed 120 minutes on the CI machine as well, and printed nothing after the tests | the CI's CPU time, about 1,070 minutes on this machine, is the sum of the runs that the rows fix; the decks already ran on one thread, a loaded machine cost them little, and the sequencer's transistors cost about 7 % of a whole-modulator run (doc/modulator.md, Simulation time) | not mended; .ci/run now prints a progress line every 10 minutes, so the next stop shows how far CI got |
| the landing of 1397f32 passed 120 minutes as well, with 51 deck runs begun at 110 minutes | the speed of the machine CI runs on, the session's own: its decks take less CPU time a run than those of a2d94f5, which landed in 102.6 minutes, and the CI run of 4325692 here spent about twice the CPU minutes of the CI run of 24f8029 on each bench (doc/modulator.md, Simulation time) | not mended: device bypass and two-stage delay cells in the sequencer cut 12 to 32 % of some decks, but bypass moves integrator 1 and the cells do not track the kit's over the corners |
| the landing of af28194 passed 120 minutes as well, with 59 deck runs begun at 110 minutes | the same machine speed: in the CI run of d8f000a here the runs of the specification's rows alone took about 980 CPU minutes, about 122 minutes of the 8 cores (doc/modulator.md, Simulation time) | not mended; what CI runs, or how long, is the lock owner's to decide (README, CI time) |
| in the CI run of 990762d here (183.7 minutes) the tool stopped eight of the halfref row's 30 runs, all at tt, at the bench's 120 minutes of wall time, so halfref_error read no value | the same machine speed; the generator's configuration runs niced, so that the modulator's longer chain goes first, and its runs wait behind the modulator's eight long runs | not mended (README, CI time): a longer limit would not help a CI stopped at 120 minutes |
| the CI run of 0d22c38 here took 143.7 minutes (1069.1 CPU minutes), after the DAC level rows left CI and the halfref bench went to 9 samples from an .ic start | at this machine's speed the runs of the specification's rows alone took about 900 CPU minutes, about 113 minutes of the 8 cores, and the eight whole-modulator runs about 80 minutes of wall time each before the other rows of their configuration could start | not mended (README, CI time) |
| sndr_lp read 74.37 dB at ss_cold in mismatch sample 2 (CI runs of 927c5f5 to bdca1cf), where the DAC deck put the +1 level 0.69 mV above half the +2 level in low-power mode | the deck reads the ±1 codes at the fifth and sixth clocks after release, while the generator still settles from the reset .op, which leaves the common mode of its amplifier far from its running value (doc/halfref.md, Bench settling): in that deck the level at the end of each phase 1 read 18.0, 223.1, 418.9, 404.1, 401.5, 400.7 and 400.4 mV over its seven clocks | the deck starts as the whole-modulator deck does: the generator from the .ic of benches/halfref.sp and the integrators' CMFB gate lines tied for the .op alone (commit 34cbd44). `signoff sim signoff/modulator.toml model --corner tt,ss_cold,ff_hot --samples 3`, and the CI run of 934f892 to the printed digit, then read the generator within 0.12 mV of 400.2 mV over that deck's seven clocks in low-power mode, the +1 level of ss_cold sample 2 with lp 0.028 % of Vr off in place of 0.064 %, and sndr_lp 78.47 dB there; the worst of the nine runs is 77.93 dB (tt sample 2). Before the fix, a copy of that deck from the CI run of bdca1cf (generator extracted, the rest schematic) with the generator started as in benches/halfref.sp (.ic), run by hand with the tool's start-up file, held the level at 400.2 mV from the first clock and read the +1 and -1 levels 0.20 and 0.17 mV off half of the ±2 levels, in place of 0.69 and 0.34 mV (0.28 and 0.18 mV with the CMFB gate lines tied as well); the model with those levels gave 79.1 and 78.6 dB at seed 3 by hand, where the same hand run with the CI levels gives 74.9 dB |
| the landing of 5624b5c passed 120 minutes as well, with 49 deck runs begun at 110 minutes | the same machine speed as the CI run of 0d22c38 here, whose circuit and benches it carried | the whole-modulator bench from one reset saves about 5 % of its runs; the CI run of bdca1cf here took 74.9 minutes, with every bench at about half the CPU minutes of 0d22c38, so the machine's speed on the day decides most of it (README, CI time) |
