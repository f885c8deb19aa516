# Second-order five-level sigma-delta modulator, SKY130

The IP is the ADC core of a microcontroller's analog front end: a fully differential, second-order switched-capacitor sigma-delta modulator with a five-level quantizer, for the SkyWater SKY130 process. It converts a differential input of up to ±Vr into a thermometer code at fs, and a sinc3 decimator turns the code into 21-bit words. Its feedback DAC takes its ±Vr/2 levels from a half-reference generator whose level does not depend on a capacitor ratio or on its amplifier's offset, so the DAC needs no trim.

Features:

- fast mode, fs = 10 MHz, OSR 32, 156 kHz band, 66 dB SNDR target
- low-power mode, fs = 2.5 MHz, OSR 64, 19.5 kHz band, 76 dB SNDR target, a quarter of the bias
- five levels (-Vr, -Vr/2, 0, Vr/2, Vr) from one reference pair, without trim
- clock, reset and mode pins on the 1.8 V logic supply
- sinc3 decimator with a word-valid flag across reset and mode changes
- supply 1.62 to 1.98 V, -40 to 85 C

Every figure below names the run it comes from and whether it is from the real-number model, the schematic or the extracted layout. "CI" is the clean-clone CI run of commit 927c5f5 (`bash .ci/run`, 8 cores); the CI run of 4325692, on the same circuit and benches, gave the same figures (the per-corner mean errors, model gaps, currents and half-level errors, and every row's worst), and so did the CI run of 0d22c38 for every row's worst but the half level, which it reads with the halfref bench started near its running state (the half-level figures below are that run's). The CI run of bdca1cf repeated every row's worst but the whole-modulator figures (mean error and model against transistors), which come from that run, whose bench starts from one reset. The CI run of 934f892, whose model DAC deck starts the same way, repeated every figure of bdca1cf but those that the model gives (SNDR, SFDR and model against transistors), which come from that run. In these runs the half-reference generator is simulated extracted, with the parallel fingers of each transistor merged, in every deck that holds it and everything else is schematic. Rows that CI does not meet are marked unmet and listed under Limitations.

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

Min and max are over the three corners, and over the mismatch samples where a row has them; the fast-mode SNDR row also takes in the two crossings of the supply and temperature ranges that the corners leave out (1.62 V and 85 C with fast and with slow transistors). Typ is tt without mismatch where there is such a run, otherwise the worst tt sample.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| SNDR, fast mode | -3 dBFS, OSR 32, samples 1 to 3, at the three corners and at 1.62 V and 85 C with fast and with slow transistors | 69.70 | 69.81 | 72.02 | 66 min | model, CI run of 934f892 |
| of which at 1.62 V and 85 C | fast / slow transistors, samples 1 to 3 | 69.70 / 70.23 | | 69.98 / 70.70 | 66 min | model, CI run of 934f892 |
| SNDR, low-power mode | -3 dBFS, OSR 64, samples 1 to 3 | 77.93 | 77.93 | 80.65 | 76 min | model, CI run of 934f892 |
| SFDR, low-power mode | -3 dBFS, samples 1 to 3 | 82.64 | 82.83 | 90.92 | 85 (stretch) | model, CI run of 934f892 |
| Bitstream mean error, fast / lp | 0.3 FS DC, sinc2 over 256 clocks | 0.106 / 0.044 | 0.148 / 0.115 | 0.176 / 0.165 | 1 % FS max | schematic, generator extracted, CI run of bdca1cf |
| Bitstream mean error with mismatch, fast | tt, samples 1 and 2 | 0.407 | | 0.416 | 1 % FS max | schematic, generator extracted, CI run of bdca1cf |
| Model against transistors, fast / lp | same DC input and clocks | 0.070 / 0.046 | 0.156 / 0.122 | 0.174 / 0.168 | 0.5 % FS max | model and schematic, CI run of 934f892 |
| Model against transistors with mismatch | tt fast, samples 1 and 2 | 0.162 | | 0.177 | 0.5 % FS max | model and schematic, CI run of 934f892 |
| Half-level error, fast / lp | worst of 5 samples | 0.0120 / 0.0069 | 0.0120 / 0.0160 | 0.0253 (unmet) / 0.0160 | 0.02 % of Vr max | extracted, CI run of 0d22c38 |
| Half-level error without mismatch | tt fast | | 0.0045 | | 0.02 % of Vr max | extracted, CI |
| DAC level error, worst code, fast / lp | endpoint fit, 16 codes | 0.013 / 0.007 | 0.032 / 0.023 | 0.032 / 0.023 | 0.02 % of Vr max (our own, unmet at tt) | schematic, generator extracted, CI |
| Half level after a supply-ramp start, fast / lp | fs clock 4 after release | 0.0088 / 0.0053 | 0.0088 / 0.0211 | 0.0904 / 0.0211 | 1 % of Vr/2 max (our own) | schematic, generator extracted, CI |
| Half-reference OTA DC gain, fast / lp | on bias_gen's ibh leg | 86.6 / 81.0 | 94.1 / 91.6 | 94.1 / 91.6 | 70 dB min | schematic, CI |
| Half-reference OTA phase margin, fast / lp | worst phase | 80.9 / 81.4 | 85.1 / 86.4 | 88.7 / 87.1 | 60 deg min | schematic, CI |
| Half-reference OTA CM phase margin, fast / lp | | 88.1 / 88.1 | 89.0 / 88.1 | 93.9 / 89.2 | 45 deg min | schematic, CI |
| ota_int1 phase margin, fast / lp | into its next-stage load | 64.4 / 69.3 | 70.7 / 73.7 | 77.3 / 81.5 | 60 deg min | schematic, CI |
| ota_int1 CM phase margin, fast / lp | | 93.0 / 96.4 | 93.0 / 96.4 | 95.5 / 97.3 | 45 deg min | schematic, CI |
| ota_int2 phase margin, fast / lp | into the quantizer | 64.5 / 66.0 | 69.1 / 70.5 | 74.8 / 77.3 | 60 deg min | schematic, CI |
| ota_int2 CM phase margin, fast / lp | | 87.2 / 89.9 | 91.9 / 92.1 | 93.1 / 92.9 | 45 deg min | schematic, CI |
| Bias start-up, ramp and zero start | current over a held instance | 1.00 | 1.00 | 1.00 | 0.98 to 1.02 | schematic, CI |
| Phase non-overlap | worst edge, modulator line loads | 1.31 | 1.78 | 2.10 | 1 ns min (our own) | schematic, CI |
| p1e off before p1_b leaves vss | p1e below 10 %, p1_b above 1 % of vccd | 0.10 | 0.21 | 0.21 | 0 ns min (our own) | schematic, CI |

The two SNDR rows and the SFDR row come from the model, which takes every block parameter from short block decks at the same corner and sample, and the four nonzero DAC levels from a deck of integrator 1 with the extracted generator (doc/model.md). Its noise is an estimate from .noise of ota_int1 and the kT/C of the sampling capacitors, because ngspice devices are silent in a transient.

## Supply currents

| Current | tt fast / lp | ss_cold fast / lp | ff_hot fast / lp | Limit | Source |
|---|---|---|---|---|---|
| vdda, in operation | 1247 / 325 uA | 806 / 205 uA | 1804 / 482 uA | 1500 / 400 uA max at tt | schematic, generator extracted, CI |
| vrefp source (vrefn sinks the same within 2 %) | 28.1 / 22.1 uA | 27.0 / 20.4 uA | 29.7 / 24.5 uA | | same runs |

The vdda current is averaged over the measured clocks of the whole-modulator runs. The reference current is the mean drop across the 10 ohm source resistor over the same clocks, read from the raw files of the same whole-modulator runs; about 20 uA of it is the quantizer's reference ladder, which does not scale with the clock. The vcm current and the vccd current were not measured, because the modulator bench does not save them.

## SNDR against input level and spectra

The level sweep and the spectra come from the model with the block parameters of tt sample 1 of the run `signoff sim signoff/modulator.toml model --corner tt,ss_cold,ff_hot --samples 3`, with the DAC deck's start of doc/model.md, whose parameters the CI run of 934f892 repeated (`make sweep SWEEP_PARAMS=...`, doc/model.md), 2^15 samples a level and 2^16 for the spectra, whose runs give the -3 dBFS column.

| Input (dBFS) | -60 | -40 | -20 | -10 | -5 | -3 | 0 |
|---|---|---|---|---|---|---|---|
| SNDR fast (dB) | 15.0 | 34.9 | 54.9 | 65.0 | 69.4 | 69.9 | 49.1 |
| SNDR low power (dB) | 22.8 | 42.7 | 63.2 | 72.2 | 77.3 | 77.2 | 53.3 |

At 0 dBFS the loop overloads, so the usable input is -3 dBFS and below.

![SNDR against input level](model_sndr_sweep.png)

![Spectrum, fast mode](model_spectrum_fast.png)

![Spectrum, low-power mode](model_spectrum_lp.png)

## Half level and DAC levels over mismatch

The half-level error of the extracted generator over the five mismatch samples, in % of Vr, from the CI run of 0d22c38 with the bench's .ic start and 9 samples (doc/halfref.md, Bench settling; `signoff sim signoff/halfref.toml halfref --corner tt,ss_cold,ff_hot --at lp=0,1 --samples 5` read the same 30 values):

| Corner | Fast mode, samples 1 to 5 | Low-power mode, samples 1 to 5 |
|---|---|---|
| tt | 0.0120, 0.0002, 0.0024, 0.0083, 0.0111 | 0.0140, 0.0106, 0.0072, 0.0160, 0.0109 |
| ss_cold | 0.0078, 0.0148, 0.0034, 0.0143, 0.0253 | 0.0018, 0.0052, 0.0001, 0.0137, 0.0034 |
| ff_hot | 0.0178, 0.0176, 0.0105, 0.0073, 0.0058 | 0.0069, 0.0049, 0.0007, 0.0031, 0.0026 |

The DAC levels that integrator 1 integrates, from the model bench's DAC deck in each mismatch sample of the CI run of 934f892, in V for Vr = 0.8 V (the ideal +1 level is 0.4 V and the +2 level 0.8 V):

| Corner, sample | +1 fast / lp | -1 fast / lp | +2 fast / lp |
|---|---|---|---|
| tt, 1 | 0.40002 / 0.39995 | -0.39988 / -0.39981 | 0.79937 / 0.79935 |
| tt, 2 | 0.40003 / 0.39999 | -0.39997 / -0.39995 | 0.79960 / 0.79947 |
| tt, 3 | 0.40009 / 0.39999 | -0.40003 / -0.39990 | 0.79958 / 0.79953 |
| ss_cold, 1 | 0.39944 / 0.39971 | -0.39938 / -0.39958 | 0.79918 / 0.79916 |
| ss_cold, 2 | 0.39917 / 0.39988 | -0.39923 / -0.39978 | 0.79924 / 0.79921 |
| ss_cold, 3 | 0.39938 / 0.39976 | -0.39940 / -0.39963 | 0.79933 / 0.79932 |
| ff_hot, 1 | 0.39979 / 0.39980 | -0.39961 / -0.39968 | 0.79900 / 0.79937 |
| ff_hot, 2 | 0.39987 / 0.39984 | -0.39976 / -0.39986 | 0.79935 / 0.79949 |
| ff_hot, 3 | 0.39993 / 0.39984 | -0.39979 / -0.39976 | 0.79934 / 0.79954 |

Against half the ±2 levels, the ±1 levels sit within 0.44 mV (0.056 % of Vr, the +1 level of ss_cold sample 2 in fast mode), and within 0.34 mV in every other sample and mode. At tt and ff_hot the +1 level sits outward; at ss_cold in fast mode both ±1 levels sit inward.

## Timing

| Parameter | Value | Source |
|---|---|---|
| clk | four clocks per sample, 40 MHz (fast) or 10 MHz (lp), 50 % duty | design |
| Phases | Johnson counter, phase 1 in slots 0 and 1, phase 2 in slots 2 and 3, non-overlap 1.31 ns or more | schematic, CI |
| therm valid | slot 3, a quarter of a sample before the fs_clk rising edge that the decimator samples on | design |
| Reset release to the first code that follows the loop | fs clock 4 or 5 after release in fast mode and clock 0 to 4 in low-power mode, counting the first clock after release as 0, at every corner | schematic, generator extracted, CI (reset_ramp) |
| Decimator words invalid after reset | words 1 to 4 (word_valid low) | RTL, decimator bench |
| Bias start after a supply ramp | bias_gen within 2 % of a held instance after the zero start at 2 us, every corner | schematic, CI (startup) |
| Half level after a supply-ramp start, fast / lp | fs clock 4 after release | 0.0088 / 0.0053 | 0.0088 / 0.0211 | 0.0904 / 0.0211 | 1 % of Vr/2 max (our own) | schematic, generator extracted, CI |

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

The generator (halfref_ota with halfref_core) is drawn in Magic from Tcl, with the capacitors in a common centroid. It passes DRC and LVS, and its area is 79356 um^2 (CI). Its figures above come from the extracted netlist, which has the wiring capacitance but not the wire resistance, with the parallel fingers of each transistor merged into one device.

![Drawn half-reference generator](halfref_layout.png)

## Limitations

These rows of signoff/pending are open, and the datasheet's figures are those of the CI run named above.

- The ±1 DAC levels as integrator 1 integrates them are off by up to 0.032 % of Vr at tt in fast mode and 0.023 % in low-power mode, against our own 0.02 %, and within it at ss_cold and ff_hot (doc/modulator.md).
- The half level misses in fast mode at ss_cold, 0.0253 % in sample 5 against 0.02 %, on a settled level.
- SFDR in low-power mode is 82.6 to 90.9 dB against the 85 dB stretch goal, which ff_hot meets in all three samples and tt and ss_cold in one and two of them.
- The generator's supply tracks are not strapped, and the extraction has no wire resistance (design review G5).
- Not measured: the vcm and vccd currents, a mode change during operation, the -1 dBFS clipping margin at ss_cold and ff_hot.
- ota_int2 falls below its 50 dB design target at 1.62 V and 85 C in fast mode, 38.8 dB with fast transistors, and the half level misses there without mismatch (0.0386 %, doc/crossings.md).
