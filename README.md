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

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). The drawn generator is judged after extraction in both configurations: signoff/halfref.toml holds its locked half-level row, and signoff/modulator.toml simulates it extracted in every deck that holds it whole. Figures marked CI come from one run of `bash .ci/run` in a fresh clone of commit ca9fd3d with an empty HOME and nothing else running on the machine; the others name their run. Everything other than the generator is schematic.

| Row | Limit | tt fast / lp | ss_cold fast / lp | ff_hot fast / lp | Source |
|---|---|---|---|---|---|
| halfref_error, drawn generator, extracted, worst of 5 samples | 0.02 % of Vr max | 0.0119 / 0.0134 % | 0.0217 / 0.0167 % (fast unmet, 2 samples of 5) | 0.0132 / 0.0105 % | CI |
| halfref_error, extracted, no mismatch | 0.02 % of Vr max | 0.0051 / 0.0082 % | 0.0037 / 0.0004 % | 0.0067 / 0.0014 % | the previous CI run's generated halfref decks with mismatch off and this extraction in place of the old, run by hand in ngspice with the kit's start-up file |
| DRC, LVS, extraction of the generator | zero, match | pass, 79356 um^2 | | | CI |
| layout fault x_along_p1, halfref_error with the fault | must fail | 0.087 / 0.087 % | 0.087 / 0.084 % | 0.099 / 0.115 % | CI (not judged while the clean row fails) |
| dc_mean_tt, dc_mean, bitstream mean error at 0.3 FS (generator extracted) | 1 % FS max | 0.056 / 0.054 % | 0.048 / 0.005 % | 0.118 / 0.165 % | CI |
| dc_mean_mismatch, tt fast, samples 1 and 2 | 1 % FS max | 0.161 / 0.198 % | | | CI |
| idd_fast, idd_lp, vdda current | 1500 / 400 uA max at tt | 1244 / 324 uA | 802 / 204 uA | 1802 / 482 uA | CI |
| halfref_gain | 70 dB min | 94.1 / 91.5 dB | 90.1 / 87.6 dB | 85.1 / 80.5 dB | CI |
| halfref_pm / halfref_cm_pm | 60 / 45 deg min | 85.2 / 86.4, 89.0 / 88.1 deg | 88.8 / 87.6, 95.1 / 90.2 deg | 82.4 / 64.6, 87.7 / 90.6 deg | CI |
| ota1_pm / ota1_cm_pm (gain, a design target of 60 dB) | 60 / 45 deg min | 71.9 / 74.7, 93.1 / 96.5 deg (64.6 / 66.1 dB) | 71.4 / 84.8, 93.3 / 96.2 deg (64.1 / 64.0 dB) | 65.9 / 70.1, 93.9 / 96.9 deg (63.9 / 67.3 dB) | CI |
| ota2_pm / ota2_cm_pm (gain, a design target of 50 dB) | 60 / 45 deg min | 69.5 / 70.9, 95.1 / 93.3 deg (53.6 / 54.2 dB) | 75.2 / 77.8, 94.3 / 90.9 deg (52.3 / 51.1 dB) | 65.2 / 66.4, 101.3 / 93.3 deg (53.3 / 56.0 dB) | CI |
| bias_startup, ramp and zero-current start | 0.98 to 1.02 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 | CI |
| dac_levels (a row of our own), codes off their level | 0 | 0 | 0 | 0 | CI, fast mode |
| dac_linearity (a row of our own), fast mode | 0.02 % of Vr max | 0.080 % (unmet) | 0.006 % | 0.086 % (unmet) | CI, deck at reltol 3e-4 |
| phase_nonoverlap, halfref_reset_lead, halfref_hold_lead (rows of our own) | 1 ns min | 2.86, 1.62, 1.93 ns | 3.91, 1.85, 1.75 ns | 2.16, 1.18, 1.45 ns | CI |
| reset_one_level (a row of our own), and the first valid fs clock after release | 0 | 0 / 0, clock 5 / 2 | 0 / 0, clock 5 / 3 | 0 / 0, clock 5 / 3 | CI |
| sndr_fast, model, samples 1 and 2 | 66 dB min | 66.86 dB | 71.14 dB | 70.25 dB | model with block parameters, signoff sim model at each corner |
| sndr_lp, model, samples 1 and 2 | 76 dB min | 71.12 dB (unmet) | 77.16 dB | 71.89 dB (unmet) | the same runs; the +-1 DAC level costs 8.5 dB (doc/model.md) |
| sfdr_lp (stretch), model | 85 dB | 73.1 dB | 81.9 dB | 75.2 dB | the same runs |
| dac_linearity, low-power mode | 0.02 % of Vr max | 0.052 % (unmet) | 0.024 % (unmet) | 0.135 % (unmet) | signoff sim dac_levels --at lp=1, generator extracted |
| model_agreement, tt fast, nominal and sample 1 | 0.5 % FS max | 0.052 %, 0.095 % | not run | not run | a signoff sim modulator run, its model comparison run by hand on its waveforms |
| halfref_start (a row of our own), error at fs clock 4 after a ramp | 1 % of Vr/2 max | 0.0070 / 0.0221 % | 0.0892 / 0.0062 % | 0.0168 / 0.0046 % | signoff sim halfref_start, generator extracted |
| decimator_bench, decimator_reset | 0 | 0, 0 | | | signoff sim decimator |
| decimator setup / hold slack, violations | 0 ns min, 0 | 5.29 / 0.14 ns, 0 | | | signoff sim flow (its own slow and fast corners) |

Both circuit faults (no_startup and miswired_vrefn) were caught in the CI run. The halfref_error row misses by 0.0017 % in fast mode at ss_cold, where step 3 has not quite settled under mismatch (doc/halfref.md), and the layout fault, which moves the level to 0.04 to 0.11 % of Vr in every run, cannot be judged until that row passes. Runs of each block's shortest bench at the crossings of the specification's ranges are in doc/crossings.md. The integrators' settling at ss_cold and the x2 swing are design targets recorded in doc/amplifiers.md, from before the last two rounds' sequencer changes.

## CI time

The CI run above took 94 minutes on 8 cores with nothing else running: the halfref stage 38 minutes (the row's 30 extracted runs 19 minutes, the layout fault's 30 reruns 19 minutes) and the modulator stage 56 minutes. In the modulator stage the eight whole-modulator runs take 29 to 32 minutes side by side, then dac_levels and reset_ramp take about 12 minutes, and the dac_levels fault runs after them for another 12. The whole run used 643 CPU minutes, so it needs 8 cores to finish within 120 minutes and would take about 5.4 hours on 2 cores. This round cut the modulator bench's settle from 32 to 16 fs clocks and the dac_levels deck's reltol from 1e-4 to 3e-4 (doc/modulator.md), which brought CI from 106 to 94 minutes.

| Bench or fault | Runs | CPU minutes |
|---|---|---|
| halfref (extracted, 12 samples after release) | 30 | 137.3 |
| fault x_along_p1 (halfref) | 30 | 141.3 |
| modulator (whole transistor modulator, generator extracted) | 8 | 254.0 |
| dac_levels (reltol 3e-4, generator extracted) | 3 | 35.0 |
| fault miswired_vrefn (dac_levels) | 3 | 32.9 |
| reset_ramp | 6 | 39.9 |
| sequencer, halfref_ota, ota1, ota2, startup, fault no_startup | 3, 6, 6, 6, 6, 6 | 2.2, 1.5, 0.2, 0.2, 0.1, 0.1 |
| halfref_start, fault no_replica_startup, and halfref_ota on bias_gen (not in that run; user time of `signoff sim -j 2` on this machine) | 6, 6, 6 | 11.7, 12.7, 3.6 |

The margin to 100 minutes is small. The model's block runs and the decimator's flow will add to it, and the layout fault's 30 reruns of the halfref bench and the serial dac_levels and fault at the end of the modulator stage are the places to look first.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make modulator    # the main job: the typical whole-modulator run in fast mode
make test         # the measurement tests
```

Both install the Python packages of requirements.txt into a virtual environment under build/venv (a system Python refuses pip) and netlist the schematics into build/ first. CI runs `bash .ci/run`, which also draws the layout (`make layout`) and runs `signoff run` on each configuration in signoff/: modulator.toml (kind models, every transistor row) and halfref.toml (kind analog, the drawn half-reference generator after extraction). The halfref deck includes bias_gen and the sequencer as plain SPICE netlists, because a listed cell without a layout would fail its row in kind analog. modulator.toml lists the drawn generator as the cell halfref with its layout, so every deck that holds the whole generator (the modulator, dac_levels, reset_ramp) simulates it as extracted, and the amplifier's own bench (halfref_ota) includes the two leaf schematics as plain SPICE.

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT and `signoff`, the sign-off tool that judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints at the end. While the model and the decimator are missing, and while the rows listed there are missed, the expected last line of each configuration's run is SIGNOFF OPEN, which is not a sign-off. Symbols in xschem/ are drawn from their schematics' pins by `make symbols`.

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
