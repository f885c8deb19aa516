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

All figures are from the schematics with junction areas and estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). Unless a row says otherwise they come from one run of `bash .ci/run` in a fresh clone of commit 9f38d39 with an empty HOME (the sign-off tool running every bench). No figure here is from an extracted layout yet: the drawn generator does not match its schematic since its CMFB and the early s3 of C4 changed (see signoff/pending).

| Row | Limit | tt fast / lp | ss_cold fast / lp | ff_hot fast / lp |
|---|---|---|---|---|
| dc_mean_tt, dc_mean, bitstream mean error at 0.3 FS | 1 % FS max | 0.027 / 0.027 % | 0.015 / 0.050 % | 0.050 / 0.058 % |
| dc_mean_mismatch, tt fast, samples 1 and 2 | 1 % FS max | 0.592 / 0.103 % | | |
| idd_fast, idd_lp, vdda current | 1500 / 400 uA max at tt | 1207 / 315 uA | 781 / 199 uA | 1746 / 463 uA |
| halfref_gain | 70 dB min | 92.0 / 89.9 dB | 87.8 / 85.7 dB | 93.3 / 90.9 dB |
| halfref_pm / halfref_cm_pm | 60 / 45 deg min | 86.9 / 88.6, 87.9 / 87.6 deg | 82.5 / 78.7, 85.6 / 91.0 deg | 86.5 / 86.9, 87.8 / 87.0 deg |
| ota1_pm / ota1_cm_pm | 60 / 45 deg min | 71.9 / 93.1, 74.7 / 96.5 deg | 71.4 / 93.3, 84.8 / 96.2 deg | 65.9 / 93.9, 70.1 / 96.9 deg |
| ota2_pm / ota2_cm_pm | 60 / 45 deg min | 69.5 / 95.1, 70.9 / 93.3 deg | 75.2 / 94.3, 77.8 / 90.9 deg | 65.2 / 101.3, 66.4 / 93.3 deg |
| bias_startup, ramp and zero-current start | 0.98 to 1.02 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 |
| halfref_error (drawn generator, extracted, 5 samples) | 0.02 % of Vr max | open: the layout does not match | | |
| halfref_error on the schematic, no mismatch (signoff sim, halfref bench) | 0.02 % of Vr max | 0.0035 / 0.0072 % | 0.58 / 0.29 % (unmet) | 0.0059 / 0.0117 % |
| dac_levels (a row of our own), codes off their level | 0 | 0 | 0 | 0 |
| dac_linearity (a row of our own), fast mode | 0.02 % of Vr max | 0.067 % (unmet) | 0.060 % (unmet) | 0.104 % (unmet) |
| phase_nonoverlap, halfref_reset_lead, halfref_hold_lead (rows of our own) | 1 ns min | 2.86, 1.55, 1.56 ns | 3.90, 1.71, 1.40 ns | 2.16, 1.18, 1.17 ns |
| reset_one_level (a row of our own), phases with a wrong selection | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| sndr_fast, sndr_lp, sfdr_lp, model_agreement | | not built | | |

The amplifiers' gains (ota_int1 64 dB or more, ota_int2 51 dB or more), the integrators' settling at ss_cold (0.045 % and 0.25 % in 40 ns in fast mode) and the x2 swing (0.55 V at ss_cold in fast mode before the gain falls by 6 dB) are design targets recorded in doc/amplifiers.md. Runs of each block's shortest bench at the crossings of the specification's ranges are in doc/crossings.md.

## CI time

The CI run above took 39 minutes on 8 cores (a crossings run at nice 19 on 2 cores shared the machine for its first 13 minutes), and its children used 259 minutes of CPU. The sign-off tool runs the benches of a configuration side by side, so the eight whole-modulator runs decide the time.

| Bench or fault | Runs | CPU minutes |
|---|---|---|
| modulator (whole transistor modulator, 294 fs clocks) | 8 | 192.8 |
| reset_ramp | 6 | 31.4 |
| dac_levels | 3 | 15.4 |
| fault miswired_vrefn (dac_levels) | 3 | 15.5 |
| sequencer | 3 | 2.1 |
| halfref_ota | 6 | 1.5 |
| ota1, ota2, startup | 6 each | 0.2, 0.2, 0.1 |
| fault no_startup (startup) | 6 | 0.1 |

Each run is one ngspice thread, timed from its command file to its log (the table that .ci/run prints). halfref.toml ran no simulation in this run, because its layout is not extracted; its 30 runs of about 2 minutes each will add about 60 CPU minutes once it is. From the CPU total, CI needs at least 4 cores to finish inside its 120 minutes with margin (about 65 to 70 minutes); 3 cores would be near 90 to 100 minutes and 2 cores would not finish. This is an estimate from the total, not a run on fewer cores. The 30-minute aim is missed; the whole-modulator run is the lever (doc/modulator.md has short comparisons of simulator options, where reltol 2e-3 saved 23 % in a cut-down run).

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make modulator    # the main job: the typical whole-modulator run in fast mode
make test         # the measurement tests
```

Both install the Python packages of requirements.txt and netlist the schematics into build/ first. CI runs `bash .ci/run`, which also draws the layout (`make layout`) and runs `signoff run` on each configuration in signoff/: modulator.toml (kind models, every transistor row) and halfref.toml (kind analog, the drawn half-reference generator after extraction). The halfref deck includes bias_gen and the sequencer as plain SPICE netlists, because a listed cell without a layout would fail its row in kind analog. modulator.toml lists the drawn generator as the cell halfref with its layout, so every deck that holds the whole generator (the modulator, dac_levels, reset_ramp) simulates it as extracted, and the amplifier's own bench (halfref_ota) includes the two leaf schematics as plain SPICE.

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
