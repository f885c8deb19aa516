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

The loop has two delaying integrators with s1 = s2 = 1/4, a noise transfer function (1 - z^-1)^2 and thresholds at +-0.05 V and +-0.15 V on x2. Leaf cells are xschem schematics in xschem/, and the levels above them are SPICE in spice/. doc/datasheet.md is the datasheet, and doc/ also has a design note for each group of blocks and the design review table.

## Results

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). The drawn generator is judged after extraction in both configurations: signoff/halfref.toml holds its locked half-level row, and signoff/modulator.toml simulates it extracted in every deck that holds it whole. Everything other than the generator is schematic. "CI" is one run of `bash .ci/run` in a fresh clone of commit 24f8029 with an empty HOME on this machine, with nothing else running; it ended SIGNOFF OPEN on both configurations (exit 0), with only the rows of signoff/pending missed. Every figure of a bench that did not change since the CI run of 39fd41e read the same in both runs (values.csv compared).

| Row | Limit | tt fast / lp | ss_cold fast / lp | ff_hot fast / lp | Source |
|---|---|---|---|---|---|
| halfref_error, drawn generator, extracted, worst of 5 samples | 0.02 % of Vr max | 0.0119 / 0.0134 % | 0.0224 / 0.0168 % (fast unmet) | 0.0135 / 0.0099 % | CI, maximum step tclk/25 |
| halfref_error_nominal (a row of our own), tt fast, no mismatch | 0.02 % of Vr max | 0.0051 % | | | CI |
| DRC, LVS, extraction of the generator | zero, match | pass, 79356 um^2 | | | CI |
| layout fault x_along_p1, halfref_error_nominal with the fault | must fail | 0.0759 %, caught | | | CI |
| dc_mean_tt, dc_mean, bitstream mean error at 0.3 FS (generator extracted) | 1 % FS max | 0.053 / 0.048 % | 0.051 / 0.005 % | 0.127 / 0.165 % | CI |
| dc_mean_mismatch, tt fast, samples 1 and 2 | 1 % FS max | 0.155 / 0.195 % | | | CI |
| model_agreement, model_agreement_mismatch | 0.5 % FS max | 0.055 / 0.043 %, samples 0.104, 0.061 % | 0.015 / 0.000 % | 0.089 / 0.110 % | CI |
| idd_fast, idd_lp, vdda current | 1500 / 400 uA max at tt | 1244 / 324 uA | 802 / 204 uA | 1803 / 482 uA | CI |
| halfref_gain (on bias_gen's ibh) | 70 dB min | 94.1 / 91.6 dB | 90.6 / 86.4 dB | 86.6 / 81.0 dB | CI |
| halfref_pm / halfref_cm_pm | 60 / 45 deg min | 85.1 / 86.4, 89.0 / 88.1 deg | 88.7 / 87.1, 93.9 / 89.2 deg | 80.9 / 81.4, 88.1 / 88.9 deg | CI |
| ota1_pm / ota1_cm_pm (gain, a design target of 60 dB) | 60 / 45 deg min | 71.9 / 74.7, 93.1 / 96.5 deg (64.6 / 66.1 dB) | 71.4 / 84.8, 93.3 / 96.2 deg (64.1 / 64.0 dB) | 65.9 / 70.1, 93.9 / 96.9 deg (63.9 / 67.3 dB) | CI |
| ota2_pm / ota2_cm_pm (gain, a design target of 50 dB) | 60 / 45 deg min | 69.5 / 70.9, 95.1 / 93.3 deg (53.6 / 54.2 dB) | 75.2 / 77.8, 94.3 / 90.9 deg (52.3 / 51.1 dB) | 65.2 / 66.4, 101.3 / 93.3 deg (53.3 / 56.0 dB) | CI |
| bias_startup, ramp and zero-current start | 0.98 to 1.02 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 | CI |
| dac_levels (a row of our own), codes off their level | 0 | 0 / 0 | 0 / 0 | 0 / 0 | CI |
| dac_linearity (a row of our own) | 0.02 % of Vr max | 0.080 / 0.052 % (unmet) | 0.006 / 0.024 % (lp unmet) | 0.086 / 0.135 % (unmet) | CI, KLU, reltol 3e-4 |
| phase_nonoverlap, halfref_reset_lead, halfref_hold_lead (rows of our own), modulator line loads | 1 ns min | 3.31, 2.34, 2.23 ns | 4.52, 3.28, 2.26 ns | 2.46, 1.76, 1.70 ns | CI |
| p1e_off_before_p1_b (a row of our own), p1e below 10 % of vccd before p1_b leaves vss | 0 ns min | -3.49 ns (unmet) | -6.66 ns (unmet) | -2.82 ns (unmet) | CI |
| reset_one_level (a row of our own), and the first valid fs clock after release | 0 | 0 / 0, clock 5 / 2 | 0 / 0, clock 5 / 3 | 0 / 0, clock 5 / 3 | CI, 24 clocks |
| halfref_start (a row of our own), error at fs clock 4 after a ramp | 1 % of Vr/2 max | 0.0070 / 0.0221 % | 0.0892 / 0.0062 % | 0.0168 / 0.0046 % | CI |
| sndr_fast, model, samples 1 to 3 | 66 dB min | 66.14 dB | 70.65 dB | 69.34 dB | CI |
| sndr_lp, model, samples 1 to 3 | 76 dB min | 70.34 dB (unmet) | 77.36 dB | 69.78 dB (unmet) | CI; the +-1 DAC level costs 8.5 dB (doc/model.md) |
| sfdr_lp (stretch), model | 85 dB | 72.6 dB | 82.3 dB | 71.6 dB | CI |
| decimator_bench, decimator_reset | 0 | 0, 0 | | | CI |
| decimator setup / hold slack, violations | 0 ns min, 0 | 5.29 / 0.14 ns, 0 | | | CI (the flow's own slow and fast corners) |

All four circuit and logic faults of modulator.toml were caught in CI: no_startup (bias_startup 2.4e-9), narrow_integrators (14 decimator failures), no_replica_startup (halfref_start_ss_cold_fast, 49.4 %) and half_switch_narrow (sndr_fast_tt, 57.72 dB at tt sample 2), and the layout fault of halfref.toml (halfref_error_nominal, 0.0759 %). sndr_fast_tt and halfref_start_ss_cold_fast are rows of our own that judge two and one of the runs of sndr_fast and halfref_start under the same limits, so that the faults rerun only those. Runs of each block's shortest bench at the crossings of the specification's ranges are in doc/crossings.md. The integrators' settling at ss_cold is a design target recorded in doc/amplifiers.md, from before the last two rounds' sequencer changes.

## CI time

The CI budget is 100 minutes on 8 cores. The CI run of 24f8029 on this machine (clean clone, empty HOME, nothing else running) passed in 65.8 minutes for 497 CPU minutes, with the two configurations side by side on one slot a core and the generator's niced, which is the schedule of .ci/run. The modulator's configuration ended after 55 minutes and its four faults took 122 s, since the model and start-up faults now rerun two runs and one run in place of nine and six. On the CI machine the same schedule took 6520 s (109 minutes) for 52c96a4 and 7180 s (119.7 minutes, 20 s short of the 120-minute stop) for e3d5b2c, with the faults still on all of their rows' runs, so the budget is not yet shown there (signoff/pending, ci_time).

CPU minutes per bench and fault of the CI run of 24f8029, summed over the processes of each run by sdm/cpu_time.py (sampled every 2 s, which .ci/run prints):

| Bench or fault | Runs | CPU minutes |
|---|---|---|
| modulator (whole transistor modulator, generator extracted, reltol 1e-3, trtol 10, with its block decks) | 8 | 249.1 |
| halfref (extracted, maximum step tclk/25) | 31 | 111.1 |
| dac_levels (KLU, reltol 3e-4, both modes) | 6 | 41.7 |
| model (block decks and Icarus) | 9 | 39.2 |
| reset_ramp (24 clocks) | 6 | 24.3 |
| halfref_start | 6 | 9.2 |
| fault half_switch_narrow (model, sndr_fast_tt) | 2 | 5.8 |
| fault x_along_p1 (halfref, nominal row) | 1 | 2.6 |
| fault no_replica_startup (halfref_start_ss_cold_fast) | 1 | 1.9 |
| halfref_ota, sequencer, ota1, ota2, startup, decimator, DRC, faults no_startup and narrow_integrators | 6, 3, 6, 6, 4, 1, 1, 3, 1 | 2.6, 2.1, 0.1, 0.2, 0.0, 0.0, 0.3, 0.0, 0.0 |

The same decks took about twice these CPU minutes in the CI run of 39fd41e on this machine (modulator 404.9, halfref 216.0, dac_levels 83.1), which had the modulator's configuration on twice as many slots as cores and the generator's not niced, so the machine's speed under load differs between runs by as much as the cuts tried here. The flow bench does not appear, because flow/run_flow.py runs its tools in build/flow, outside the sign-off folders, and a process shorter than the 2 s between samples can be missed (two of the six startup runs and three of the six of the fault no_startup were). The tolerances, maximum steps, device bypass and shorter runs tried for CI time are recorded, with their figures, in doc/modulator.md and doc/halfref.md.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make modulator    # the main job: the typical whole-modulator run in fast mode
make test         # the measurement tests
```

Both install the Python packages of requirements.txt into a virtual environment under build/venv (a system Python refuses pip) and netlist the schematics into build/ first. CI runs `bash .ci/run`, which also draws the layout (`make layout`) and runs `signoff run` on each configuration in signoff/: modulator.toml (kind models, every transistor row) and halfref.toml (kind analog, the drawn half-reference generator after extraction). The halfref deck includes bias_gen and the sequencer as plain SPICE netlists, because a listed cell without a layout would fail its row in kind analog. modulator.toml lists the drawn generator as the cell halfref with its layout, so every deck that holds the whole generator (the modulator, dac_levels, reset_ramp) simulates it as extracted, and the amplifier's own bench (halfref_ota) includes the two leaf schematics as plain SPICE.

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT and `signoff`, the sign-off tool that judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints at the end. While the rows listed there are missed, the expected last line of each configuration's run is SIGNOFF OPEN, which is not a sign-off. The symbols in xschem/ fix each cell's port order. `make symbols` draws only a missing one from its schematic's pins, because xschem orders the pins by their place on the sheet and the drawn sheets would reorder the ports of five cells.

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
| doc | datasheet, design review, design notes, crossings, layout pictures |
