# Five-level sigma-delta modulator on SKY130

This is the ADC core of a microcontroller's analog front end: a second-order, five-level, fully differential switched-capacitor sigma-delta modulator in the SkyWater SKY130 process. Fast mode runs at fs = 10 MHz with OSR 32 for 66 dB SNDR over 156 kHz, and low-power mode runs at 2.5 MHz with OSR 64 on a quarter of the bias for 76 dB over 19.5 kHz. The feedback DAC has the levels -Vr, -Vr/2, 0, Vr/2 and Vr. Its half levels come from a ratio-independent half-reference generator, an OTA with four MIM capacitors that makes Vr/2 free of the capacitor ratio and of its own offset, so the DAC is linear without trim.

```
  vinp/vinn         vrefp/vrefn/vcm                        clk, rst_n
      |                   |                                    |
 +----v---------+  x1  +--v-----------+  x2  +--------------+  |  +-----------+
 | integrator1  |----->| integrator2  |----->| quantizer    |  +->| sequencer |--> phases, fs_clk
 | ota_int1     |      | ota_int2     |      | ref_ladder   |     +-----------+
 | int1_network |      | int2_network |      | 4 comparators|--> therm[3:0]
 +----^---------+      +----^---------+      +------+-------+
      | +-Vr, +-Vr/2, 0     | +-Vr, 0 (two units)   |
 +----+-------------+       |               +-------v------+
 | halfref          |       +---------------| level_select |
 | halfref_ota      | vhp/vhn               +--------------+
 | halfref_core     |            bias_gen (lp) feeds every OTA
 +------------------+
```

The loop has two delaying integrators with s1 = s2 = 1/4, a noise transfer function (1 - z^-1)^2 and thresholds at +-0.05 V and +-0.15 V on x2. Leaf cells are xschem schematics in xschem/, and the levels above them are SPICE in spice/. doc/ has a design note for each group of blocks and the design review table.

## Results

Figures from the schematics with estimated wire loads and junction areas. The typical corner is tt, 1.8 V, 27 C. The whole-modulator figures, the corner figures and the mismatch figures come from one run of `bash .ci/run` in a fresh clone (the sign-off tool running every bench), the block figures at tt from `signoff sim signoff/modulator.toml BENCH --corner tt --at lp=0,1`. The model, decimator and flow are not built yet, so their rows have no figure.

| Row | Limit | Fast mode, tt | Low-power mode, tt | Source |
|---|---|---|---|---|
| dc_mean_tt, bitstream mean error at 0.3 FS | 1 % FS max | 0.106 % | 0.085 % | schematic, modulator bench |
| idd_fast, idd_lp, vdda current | 1500 / 400 uA max | 924 uA | 242 uA | schematic, modulator bench |
| halfref_error, worst of 5 mismatch samples | 0.02 % of Vr max | 0.0074 % | 0.0175 % | schematic, halfref bench |
| halfref_gain | 70 dB min | 92.0 dB | 89.3 dB | schematic, halfref_ota bench |
| halfref_pm / halfref_cm_pm | 60 / 45 deg min | 89.7 / 76.2 deg | 88.8 / 63.7 deg | schematic, halfref_ota bench |
| ota1_pm / ota1_cm_pm | 60 / 45 deg min | 75.5 / 94.2 deg | 76.7 / 94.8 deg | schematic, ota1 bench |
| ota2_pm / ota2_cm_pm | 60 / 45 deg min | 69.8 / 89.8 deg | 74.7 / 88.5 deg | schematic, ota2 bench |
| bias_startup, ramp and zero-current start | 0.98 to 1.02 | 1.00, 1.00 | 1.00, 1.00 | schematic, startup bench |
| dac_levels, codes whose step is off its own level | 0 | 0 of 16 | | schematic, dac_levels bench (a row of our own) |
| dac_linearity, worst level error of the 16 codes | 0.02 % of Vr max | 0.27 % (unmet) | | schematic, dac_levels bench (a row of our own) |
| phase_nonoverlap / halfref_reset_lead | 1 ns min | 2.86 / 1.55 ns | | schematic, sequencer bench (rows of our own) |
| sndr_fast, sndr_lp, sfdr_lp | 66 / 76 / 85 dB | not built | not built | model |
| model_agreement | 0.5 % FS max | not built | not built | model against schematic |

The whole modulator at the other corners and in mismatch, from the same CI run:

| Run | mean_error_pct | idda_ua |
|---|---|---|
| ss_cold, fast / low-power | 0.059 % / 0.068 % | 594 / 151 uA |
| ff_hot, fast / low-power | 0.005 % / 0.140 % | 1340 / 357 uA |
| tt, fast, mismatch samples 1 and 2 | 0.341 % / 0.399 % | 939 / 868 uA |

Rows that are missed at some corner are listed in signoff/pending with their figures. Plots of the two typical runs are in doc/modulator.md.

One whole-modulator run (0.3 FS DC, 4 clocks of reset, 32 to settle, 256 for the sinc2 mean) took 44 minutes of CPU in fast mode and 50 minutes in low-power mode at tt, with four to six other simulations running beside it (before the bench's trtol of 10 was set). In the CI run the eight whole runs went side by side on the 8 cores and took 50 to 55 minutes each, against the bench's limit of 60. The circuit has about 1,000 transistors, half of them logic, and the time goes into the 300 or so time points that the clock edges force in every sample. One whole run of .ci/run took 78 minutes in a fresh clone on this machine (69 of them in the bench runs of the sign-off, 9 in its planted faults), which misses the 30-minute aim.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make modulator    # the main job: the typical whole-modulator run in fast mode
make test         # the measurement tests
```

Both install the Python packages of requirements.txt and netlist the schematics into build/ first. CI runs `bash .ci/run`, which also draws the layout (`make layout`) and runs `signoff run` on each configuration in signoff/: modulator.toml (kind models, every transistor row) and halfref.toml (kind analog, the drawn half-reference generator after extraction). The halfref deck includes bias_gen and the sequencer as plain SPICE netlists, because a listed cell without a layout would fail its row in kind analog.

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT and `signoff`, the sign-off tool that judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints at the end. While the model, the decimator and a generator layout that matches its schematic are missing, and while the rows listed there are missed, the expected last line of each configuration's run is SIGNOFF OPEN, which is not a sign-off. Symbols in xschem/ are drawn from their schematics' pins by `make symbols`.

Outside CI, benches/design.toml holds the design benches that have no row (settling, ota2_swing) and two more corners with the passives against the transistors, for example `signoff sim benches/design.toml settling --corner ss_cold --at lp=0,1`. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (doc/crossings.md), and `make layout-png` redraws the layout pictures.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols, xschemrc |
| spice | integrator1, integrator2, halfref, quantizer and sd_modulator |
| benches | ngspice decks of every row, the design benches and their configuration design.toml |
| layout | Magic Tcl of the drawn half-reference generator (halfref_core, halfref_ota, and halfref above them) |
| sdm | loop equations, spectrum and SNDR, sinc2 mean, raw-file reader, the modulator bench, plots |
| signoff | modulator.toml, halfref.toml, the locked limits and the pending list |
| tests | measurement tests, test decks in tests/cases, planted faults in tests/faults |
| doc | design review, design notes, crossings, layout pictures |
