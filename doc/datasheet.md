# Second-order five-level sigma-delta modulator, SKY130

The IP is the ADC core of a microcontroller's analog front end: a fully differential, second-order switched-capacitor sigma-delta modulator with a five-level quantizer, for the SkyWater SKY130 process. It converts a differential input of up to ±Vr into a thermometer code at fs, and a sinc3 decimator turns the code into 21-bit words. Its feedback DAC takes its ±Vr/2 levels from a half-reference generator whose level does not depend on a capacitor ratio or on its amplifier's offset, so the DAC needs no trim.

Features:

- fast mode, fs = 10 MHz, OSR 32, 156 kHz band, 66 dB SNDR target
- low-power mode, fs = 2.5 MHz, OSR 64, 19.5 kHz band, 76 dB SNDR target, a quarter of the bias
- five levels (-Vr, -Vr/2, 0, Vr/2, Vr) from one reference pair, without trim
- clock, reset and mode pins on the 1.8 V logic supply
- sinc3 decimator with a word-valid flag across reset and mode changes
- supply 1.62 to 1.98 V, -40 to 85 C

Every figure below names the run it comes from and whether it is from the real-number model, the schematic or the extracted layout. "CI" is the clean-clone CI run of commit 24f8029 (`bash .ci/run`, 8 cores), whose figures equal those of the earlier CI run of 39fd41e wherever the bench did not change, in which the half-reference generator is simulated extracted in every deck that holds it and everything else is schematic. Rows that CI does not meet are marked unmet and listed under Limitations.

## Block diagram

```
  vinp/vinn          vrefp/vrefn/vcm                     clk, rst_n, lp
      |                    |                                   |
 +----v---------+  x1  +---v----------+  x2  +-------------+   |   +-----------+
 | integrator 1 |----->| integrator 2 |----->| quantizer   |   +-->| sequencer |--> phases, fs_clk
 | ota_int1     |      | ota_int2     |      | ref_ladder  |       +-----------+
 | int1_network |      | int2_network |      | 4 latches   |--> therm[3:0] --> sinc3 decimator --> word
 +----^---------+      +----^---------+      +------+------+
      | ±Vr, ±Vr/2, 0        | ±Vr, 0 (two units)   |
 +----+-------------+        |              +-------v------+
 | half-reference   |        +--------------| level_select |
 | generator        | vhp/vhn               +--------------+
 +------------------+          bias_gen (lp) feeds every amplifier
```

The loop has two delaying integrators with gains s1 = s2 = 1/4 and a noise transfer function (1 - z^-1)^2. The quantizer thresholds sit at ±0.05 V and ±0.15 V on x2.

## Pins

| Pin | Direction | Supply | Description |
|---|---|---|---|
| vdda | supply | | analog supply, 1.62 to 1.98 V |
| vss | supply | | ground |
| vccd | supply | | logic supply of the sequencer, level select and decimator, equal to vdda |
| vinp, vinn | input | vdda | differential input about vcm |
| vrefp, vrefn | input | vdda | references, 1.3 V and 0.5 V (Vr = 0.8 V) |
| vcm | input | vdda | common mode, 0.9 V |
| clk | input | vccd | four clocks per sample: 40 MHz in fast mode, 10 MHz in low-power mode |
| rst_n | input | vccd | active-low reset, released on a clk edge inside the block |
| lp | input | vccd | 1 selects low-power mode (quarter bias, ratio 64) |
| therm3 to therm0 | output | vccd | thermometer code, valid in slot 3 of each sample |
| fs_clk | output | vccd | sample clock, a copy of phase 1, low during reset |

The decimator's own pins are in the section Decimator interface.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vccd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| vrefp - vrefn (Vr) | | 0.8 | | V |
| vcm | | 0.9 | | V |
| Differential input, full scale | -Vr | | +Vr | V |
| clk, fast mode | | 40 | | MHz |
| clk, low-power mode | | 10 | | MHz |

The corners of every table are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The references, vcm and the input are driven through 10 ohm with 1 nF, and the input through 100 ohm, in every bench.

## Electrical characteristics

Min and max are over the three corners, and over the mismatch samples where a row has them. Typ is tt without mismatch where there is such a run, otherwise the worst tt sample.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| SNDR, fast mode | -3 dBFS, OSR 32, samples 1 to 3 | 66.14 | 66.14 | 71.68 | 66 min | model, CI |
| SNDR, low-power mode | -3 dBFS, OSR 64, samples 1 to 3 | 69.78 (unmet) | 70.34 (unmet) | 79.61 | 76 min | model, CI |
| SFDR, low-power mode | -3 dBFS, samples 1 to 3 | 71.59 | 72.61 | 86.42 | 85 (stretch) | model, CI |
| Bitstream mean error, fast / lp | 0.3 FS DC, sinc2 over 256 clocks | 0.051 / 0.005 | 0.053 / 0.048 | 0.127 / 0.165 | 1 % FS max | schematic, generator extracted, CI |
| Bitstream mean error with mismatch, fast | tt, samples 1 and 2 | 0.155 | | 0.195 | 1 % FS max | schematic, generator extracted, CI |
| Model against transistors, fast / lp | same DC input and clocks | 0.015 / 0.000 | 0.055 / 0.043 | 0.089 / 0.110 | 0.5 % FS max | model and schematic, CI |
| Model against transistors with mismatch | tt fast, samples 1 and 2 | 0.061 | | 0.104 | 0.5 % FS max | model and schematic, CI |
| Half-level error, fast / lp | worst of 5 samples | 0.0119 / 0.0099 | 0.0119 / 0.0134 | 0.0224 (unmet) / 0.0168 | 0.02 % of Vr max | extracted, CI |
| Half-level error without mismatch | tt fast | | 0.0051 | | 0.02 % of Vr max | extracted, CI |
| DAC level error, worst code, fast / lp | endpoint fit, 16 codes | 0.006 / 0.024 | 0.080 / 0.052 | 0.086 / 0.135 | 0.02 % of Vr max (our own, unmet) | schematic, generator extracted, CI |
| Half level after a supply-ramp start, fast / lp | fs clock 4 after release | 0.0070 / 0.0046 | 0.0070 / 0.0221 | 0.0892 / 0.0221 | 1 % of Vr/2 max (our own) | schematic, generator extracted, CI |
| Half-reference OTA DC gain, fast / lp | on bias_gen's ibh leg | 86.6 / 81.0 | 94.1 / 91.6 | 94.1 / 91.6 | 70 dB min | schematic, CI |
| Half-reference OTA phase margin, fast / lp | worst phase | 80.9 / 81.4 | 85.1 / 86.4 | 88.7 / 87.1 | 60 deg min | schematic, CI |
| Half-reference OTA CM phase margin, fast / lp | | 88.1 / 88.1 | 89.0 / 88.1 | 93.9 / 89.2 | 45 deg min | schematic, CI |
| ota_int1 phase margin, fast / lp | into its next-stage load | 65.9 / 70.1 | 71.9 / 74.7 | 71.9 / 84.8 | 60 deg min | schematic, CI |
| ota_int1 CM phase margin, fast / lp | | 93.1 / 96.2 | 93.1 / 96.5 | 93.9 / 96.9 | 45 deg min | schematic, CI |
| ota_int2 phase margin, fast / lp | into the quantizer | 65.2 / 66.4 | 69.5 / 70.9 | 75.2 / 77.8 | 60 deg min | schematic, CI |
| ota_int2 CM phase margin, fast / lp | | 94.3 / 90.9 | 95.1 / 93.3 | 101.3 / 93.3 | 45 deg min | schematic, CI |
| Bias start-up, ramp and zero start | current over a held instance | 1.00 | 1.00 | 1.00 | 0.98 to 1.02 | schematic, CI |
| Phase non-overlap | worst edge, modulator line loads | 2.46 | 3.31 | 4.52 | 1 ns min (our own) | schematic, CI |
| p1e off before p1_b leaves vss | p1e below 10 %, p1_b above 1 % of vccd | -6.66 (unmet) | -3.49 (unmet) | -2.82 (unmet) | 0 ns min (our own) | schematic, CI |

The two SNDR rows and the SFDR row come from the model, which takes every block parameter from short block decks at the same corner and sample, and the four nonzero DAC levels from a deck of integrator 1 with the extracted generator (doc/model.md). Its noise is an estimate from .noise of ota_int1 and the kT/C of the sampling capacitors, because ngspice devices are silent in a transient.

## Supply currents

| Current | tt fast / lp | ss_cold fast / lp | ff_hot fast / lp | Limit | Source |
|---|---|---|---|---|---|
| vdda, in operation | 1244 / 324 uA | 802 / 204 uA | 1803 / 482 uA | 1500 / 400 uA max at tt | schematic, generator extracted, CI |
| vrefp source (vrefn sinks the same within 2 %) | 28.1 / 22.1 uA | 27.1 / 20.5 uA | 29.8 / 24.5 uA | | same runs |

The vdda current is averaged over the measured clocks of the whole-modulator runs. The reference current is the mean drop across the 10 ohm source resistor over the same clocks, read from the raw files of the whole-modulator runs of the CI run of 39fd41e, whose figures equal those of 24f8029; about 20 uA of it is the quantizer's reference ladder, which does not scale with the clock. The vcm current and the vccd current were not measured, because the modulator bench does not save them.

## SNDR against input level and spectra

The level sweep and the spectra come from the model with the block parameters of tt sample 1 (`make sweep SWEEP_PARAMS=...`, doc/model.md), 2^15 samples a level and 2^16 for the spectra.

| Input (dBFS) | -60 | -40 | -20 | -10 | -5 | -3 | 0 |
|---|---|---|---|---|---|---|---|
| SNDR fast (dB) | 14.3 | 34.9 | 54.5 | 62.6 | 66.5 | 67.0 | 49.2 |
| SNDR low power (dB) | 14.2 | 38.7 | 62.0 | 68.6 | 70.4 | 71.3 | 53.3 |

At 0 dBFS the loop overloads, so the usable input is -3 dBFS and below.

![SNDR against input level](model_sndr_sweep.png)

![Spectrum, fast mode](model_spectrum_fast.png)

![Spectrum, low-power mode](model_spectrum_lp.png)

## Half level and DAC levels over mismatch

The half-level error of the extracted generator over the five mismatch samples of CI, in % of Vr:

| Corner | Fast mode, samples 1 to 5 | Low-power mode, samples 1 to 5 |
|---|---|---|
| tt | 0.0059, 0.0036, 0.0053, 0.0103, 0.0119 | 0.0025, 0.0077, 0.0126, 0.0113, 0.0134 |
| ss_cold | 0.0224, 0.0210, 0.0086, 0.0071, 0.0127 | 0.0168, 0.0079, 0.0070, 0.0034, 0.0006 |
| ff_hot | 0.0008, 0.0028, 0.0061, 0.0075, 0.0135 | 0.0099, 0.0070, 0.0010, 0.0011, 0.0067 |

The DAC levels that integrator 1 integrates, from the model bench's DAC deck in each mismatch sample, in V for Vr = 0.8 V (the ideal +1 level is 0.4 V and the +2 level 0.8 V):

| Corner, sample | +1 fast / lp | -1 fast / lp | +2 fast / lp |
|---|---|---|---|
| tt, 1 | 0.40203 / 0.40199 | -0.40174 / -0.40128 | 0.80199 / 0.80182 |
| tt, 2 | 0.40215 / 0.40192 | -0.40162 / -0.40138 | 0.80189 / 0.80184 |
| tt, 3 | 0.40215 / 0.40215 | -0.40182 / -0.40130 | 0.80196 / 0.80181 |
| ss_cold, 1 | 0.40011 / 0.40073 | -0.39991 / -0.40032 | 0.79984 / 0.80052 |
| ss_cold, 2 | 0.39997 / 0.40045 | -0.39994 / -0.40038 | 0.79961 / 0.80048 |
| ss_cold, 3 | 0.39992 / 0.40058 | -0.39980 / -0.40036 | 0.79976 / 0.80064 |
| ff_hot, 1 | 0.40049 / 0.40070 | -0.40054 / -0.40028 | 0.80244 / 0.80283 |
| ff_hot, 2 | 0.40068 / 0.40055 | -0.40061 / -0.40022 | 0.80224 / 0.80260 |
| ff_hot, 3 | 0.40066 / 0.40060 | -0.40065 / -0.40039 | 0.80242 / 0.80281 |

Against half the +2 level, the +1 level sits 1.0 to 1.2 mV high at tt and 0.4 to 0.7 mV low at ff_hot in either mode (0.05 to 0.15 % of Vr), and within 0.2 mV in fast mode at ss_cold. That is the DAC error under Limitations.

## Timing

| Parameter | Value | Source |
|---|---|---|
| clk | four clocks per sample, 40 MHz (fast) or 10 MHz (lp), 50 % duty | design |
| Phases | Johnson counter, phase 1 in slots 0 and 1, phase 2 in slots 2 and 3, non-overlap 2.46 ns or more | schematic, CI |
| therm valid | slot 3, a quarter of a sample before the fs_clk rising edge that the decimator samples on | design |
| Reset release to the first code that follows the loop | the fifth code after release in fast mode, the second or third in low-power mode, at every corner | schematic, generator extracted, CI (reset_ramp) |
| Decimator words invalid after reset | words 1 to 4 (word_valid low) | RTL, decimator bench |
| Bias start after a supply ramp | bias_gen within 2 % of a held instance after the zero start at 2 us, every corner | schematic, CI (startup) |
| Half level after a supply-ramp start | within 0.09 % of Vr/2 at fs clock 4 after release, once the bias has had 30 fs clocks | schematic, generator extracted, CI (halfref_start) |

lp may change at any time. bias_gen switches its outputs at once, and the decimator takes the new ratio at the next frame boundary and flags the three words after it invalid. How many samples the loop itself needs after an lp change, and whether clk may change frequency in the same sample, has not been simulated (the model run switching lp mid-record is on the pending list), so hold the loop in reset across a mode change until that is done.

## Decimator interface

rtl/sinc3_decimator.sv runs on fs_clk alone and gives one signed 21-bit word per frame of 32 codes (fast) or 64 codes (lp). Full scale is ±2^19 in both modes.

| Port | Direction | Description |
|---|---|---|
| fs_clk | input | sample clock from the modulator |
| rst_n | input | active-low asynchronous reset |
| lp | input | 1 selects ratio 64, taken at a frame boundary |
| therm[3:0] | input | thermometer code |
| word[20:0] | output | signed sinc3 word |
| word_valid | output | high when the word holds codes of one ratio only, after the loop has settled |
| word_strobe | output | high for one fs clock after each new word |

The routed decimator has 5.29 ns of setup slack and 0.14 ns of hold slack at the flow's slow and fast corners with a 5 % derate, and no routing, DRC or antenna violation (CI, flow bench).

## Drawn half-reference generator

The generator (halfref_ota with halfref_core) is drawn in Magic from Tcl, with the capacitors in a common centroid. It passes DRC and LVS, and its area is 79356 um^2 (CI). Its figures above come from the extracted netlist, which has the wiring capacitance but not the wire resistance.

![Drawn half-reference generator](halfref_layout.png)

## Limitations

These rows of signoff/pending are open, and the datasheet's figures are those of the CI run named above.

- The ±1 DAC levels as integrator 1 integrates them are off by up to 0.080 % of Vr at tt and 0.135 % at ff_hot in low-power mode, against our own 0.02 %. Both the generator's output, which rises by 0.11 to 0.18 % of Vr through the end of phase 1, and the far-plate turn-off of integrator 1 contribute (doc/modulator.md).
- Low-power SNDR is 70.34 dB at tt and 69.78 dB at ff_hot against 76 dB, because of that DAC error; with the ±1 levels on the line of the ±2 levels the model gives 79.6 dB at tt (doc/model.md).
- The half level misses in fast mode at ss_cold in two of five mismatch samples (0.0224 and 0.0210 % against 0.02 %).
- The far-plate phase p1e is not off before p1_b leaves vss, by 2.8 to 6.7 ns (row p1e_off_before_p1_b, our own).
- SFDR in low-power mode is 71.6 to 86.4 dB against the 85 dB stretch goal.
- The generator's supply tracks are not strapped, and the extraction has no wire resistance (design review G5).
- Not measured: the vcm and vccd currents, a mode change during operation, the -1 dBFS clipping margin at ss_cold and ff_hot.
- The integrator amplifiers lose gain at the crossing of 1.62 V and 85 C with fast transistors (doc/crossings.md).
- CI passed in 66 minutes on this machine, but took 109 and 120 minutes on the CI machine before this round's cuts.
