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

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low). The drawn generator is judged after extraction in both configurations: signoff/halfref.toml holds its locked half-level row, and signoff/modulator.toml simulates it extracted in every deck that holds it whole. Figures marked CI come from one run of `bash .ci/run` in a fresh clone of commit 677a1c9 with an empty HOME; the others name their `signoff sim` run. Everything else is schematic.

| Row | Limit | tt fast / lp | ss_cold fast / lp | ff_hot fast / lp | Source |
|---|---|---|---|---|---|
| halfref_error, drawn generator, extracted, worst of 5 samples | 0.02 % of Vr max | 0.0194 / 0.0146 % | 0.0669 / 0.0106 % (fast unmet) | 0.0250 / 0.0075 % (fast unmet) | CI |
| halfref_error, extracted, no mismatch | 0.02 % of Vr max | 0.0187 / 0.0180 % | 0.0074 / 0.0076 % | 0.0167 / 0.0083 % | signoff sim, doc/layout.md |
| DRC, LVS, extraction of the generator | zero, match | pass, 158 devices and 22 ports, 3531 fF of wiring | | | CI |
| dc_mean_tt, dc_mean, bitstream mean error at 0.3 FS (generator extracted) | 1 % FS max | 0.050 / 0.048 % | 0.069 / 0.008 % | 0.115 / 0.159 % | CI |
| dc_mean_mismatch, tt fast, samples 1 and 2 | 1 % FS max | 0.193 / 0.164 % | | | CI |
| idd_fast, idd_lp, vdda current | 1500 / 400 uA max at tt | 1207 / 315 uA | 779 / 199 uA | 1748 / 468 uA | CI |
| halfref_gain | 70 dB min | 91.8 / 89.5 dB | 87.8 / 85.7 dB | 82.3 / 77.7 dB | signoff sim (the CI run could not run this bench, see below) |
| halfref_pm / halfref_cm_pm | 60 / 45 deg min | 87.5 / 88.4, 88.1 / 87.4 deg | 90.0 / 94.2, 88.8 / 89.8 deg | 85.9 / 86.9, 82.8 / 88.3 deg | signoff sim |
| ota1_pm / ota1_cm_pm, ota2_pm / ota2_cm_pm | 60 / 45 deg min | unchanged this round, see the previous table in doc/amplifiers.md | | | |
| bias_startup, ramp and zero-current start | 0.98 to 1.02 | 1.00, 1.00 | 1.00, 1.00 | 1.00, 1.00 | CI |
| dac_levels (a row of our own), codes off their level | 0 | 0 | 0 | 0 | signoff sim, schematic generator |
| dac_linearity (a row of our own), fast mode | 0.02 % of Vr max | 0.049 % (unmet) | 0.010 % | 0.087 % (unmet) | signoff sim, schematic generator |
| phase_nonoverlap, halfref_reset_lead, halfref_hold_lead (rows of our own) | 1 ns min | 2.86, 1.62, 1.93 ns | 3.91, 1.85, 1.75 ns | 2.16, 1.18, 1.45 ns | signoff sim |
| reset_one_level (a row of our own), and the first valid fs clock after release | 0 | 0 / 0, clock 5 / 2 | 0 / 0, clock 5 / 3 | 0 / 0, clock 5 / 3 | CI, generator extracted (signoff sim on the schematic generator: clock 4 at ss_cold lp) |
| sndr_fast, sndr_lp, sfdr_lp, model_agreement | | not built | | | |

The whole-modulator figures moved with the extracted generator and this round's switches (the previous CI run read 0.027 / 0.027 % at tt and 0.050 / 0.058 % at ff_hot on the schematic). The amplifiers' gains, the integrators' settling at ss_cold and the x2 swing are design targets recorded in doc/amplifiers.md, from before this round's sequencer change. Runs of each block's shortest bench at the crossings of the specification's ranges are in doc/crossings.md, from before this round.

## CI time

The CI run above started with the last extracted runs of the layout work still on the machine for its first 11 minutes. Its halfref stage took 43 minutes on 8 cores (the row's 30 extracted runs 21 minutes, the layout fault's reruns 22 minutes), and each whole-modulator run took about 40 minutes of CPU against 20 to 28 on the schematic generator. The modulator stage was still running when this README was written, so the run's total time, its CPU table and its exit status are not recorded here; from the stages that finished we estimate about 110 minutes on 8 cores, over the 100-minute budget (signoff/pending, ci_time). In that run the halfref_ota bench failed to start, because its deck still gave the core the p1_b port that the core had just lost, and the layout fault could not be judged while the clean row fails (it is now on signoff/pending). Both are mended after the run and were checked only by the `signoff sim` runs named above.

| Bench or fault | Runs | CPU minutes |
|---|---|---|
| halfref (extracted, 12 samples after release) | 30 | about 4 each, 21 minutes of wall time on 8 cores |
| fault x_along_p1 (halfref) | 30 | 22 minutes of wall time |
| modulator (whole transistor modulator, generator extracted) | 8 | about 40 each |
| dac_levels at reltol 1e-4 | 3 | about 12.5 each (signoff sim) |
| fault miswired_vrefn (dac_levels) | 3 | about 12.5 each (estimate from dac_levels) |
| reset_ramp, sequencer, halfref_ota, ota1, ota2, startup, fault no_startup | | 31.4, 2.1, 1.5, 0.2, 0.2, 0.1, 0.1 in the previous CI run |

The levers for the next round are the whole-modulator runs (a reltol of 2e-3 saved 26 % but moved the mean by 0.061 % FS, doc/modulator.md), the layout fault's reruns, and the extracted generator's netlist in the whole-modulator runs.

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
