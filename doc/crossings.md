# Crossings

The sign-off corners put slow with cold and fast with hot. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the other crossings, so we run each block's shortest bench once at each of them, outside CI, with `make crossings`. The first three move a sign-off corner in supply and temperature; the last two are corners of benches/design.toml with the passives against the transistors. Every figure below is from the schematics, one run of `make crossings CROSSING_CORES=8` on this machine, no mismatch, and the command of each crossing is printed at its head in build/crossings/NAME.log:

    signoff sim benches/design.toml halfref_ota ota1 ota2 startup halfref dac_levels --corner CORNER --at vdd=V --at vccd=V --at temp=T --at lp=0,1
    signoff sim benches/design.toml sequencer --corner CORNER --at vccd=V --at temp=T

| Crossing | Corner | Supply | Temperature |
|---|---|---|---|
| slow_hot | ss_cold (passives high) | 1.62 V | 85 C |
| slow_cold_high_supply | ss_cold (passives high) | 1.98 V | -40 C |
| fast_hot_low_supply | ff_hot (passives low) | 1.62 V | 85 C |
| ss_passives_low_cold | ss transistors, passives low | 1.62 V | -40 C |
| ff_passives_high_hot | ff transistors, passives high | 1.98 V | 85 C |

## Results

Fast mode / low-power mode in each cell. Rows marked with a limit are the locked or own rows of signoff/modulator.toml and signoff/halfref.limits.toml; the others are design targets (ota_int1 60 dB, ota_int2 50 dB).

| Figure | Limit | slow_hot | slow_cold_high_supply | fast_hot_low_supply |
|---|---|---|---|---|
| halfref_ota gain_db | 70 min | 77.7 / 87.5 | 92.9 / 90.0 | 73.5 / 86.7 |
| halfref_ota pm_deg / cm_pm_deg | 60 / 45 min | 84.6 / 95.1, 86.9 / 88.9 | 89.2 / 88.7, 88.8 / 87.5 | 83.8 / 88.9, 86.6 / 87.5 |
| ota1 gain_db | 60 design | **56.2** / 63.1 | 67.8 / 66.7 | **46.7** / **57.1** |
| ota1 pm_deg / cm_pm_deg | 60 / 45 min | 73.2 / 92.1, 79.7 / 95.2 | 75.2 / 92.9, 76.8 / 95.6 | 70.5 / 95.0, 73.0 / 97.7 |
| ota2 gain_db | 50 design | **47.5** / 52.4 | 55.4 / 54.7 | **38.8** / 52.6 |
| ota2 pm_deg / cm_pm_deg | 60 / 45 min | 73.5 / 97.5, 73.6 / 91.4 | 73.7 / 93.5, 73.0 / 91.7 | 69.6 / 101.6, 68.1 / 94.4 |
| startup start_ratio | 0.98 to 1.02 | 1 / 1 | 1 / 1 | 1 / 1 |
| halfref error_pct, no mismatch | 0.02 max | **0.0249** / 0.0004 | 0.0185 / 0.0017 | **0.0502** / 0.0111 |
| dac_levels wrong_codes | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| dac_linearity error_pct | 0.02 max | **0.055** / **0.060** | **0.037** / **0.148** | **0.036** / **0.066** |
| phase_nonoverlap (sequencer, fast mode) | 1 ns min | 3.52 | 2.39 | 2.89 |
| halfref_reset_lead / halfref_hold_lead | 1 ns min | 1.71 / 1.48 | 1.08 / **0.94** | 1.65 / 1.65 |

Figures in bold miss their limit or target.

| Figure | Limit | ss_passives_low_cold | ff_passives_high_hot |
|---|---|---|---|
| halfref_ota gain_db | 70 min | 87.8 / 85.7 | 93.3 / 90.9 |
| halfref_ota pm_deg / cm_pm_deg | 60 / 45 min | 79.6 / 79.1, 84.3 / 89.0 | 87.9 / 88.5, 88.5 / 88.0 |
| ota1 gain_db | 60 design | 62.4 / 64.7 | 66.2 / 66.5 |
| ota1 pm_deg / cm_pm_deg | 60 / 45 min | 65.3 / 93.0, 80.6 / 96.6 | 70.2 / 92.8, 73.6 / 96.5 |
| ota2 gain_db | 50 design | 51.6 / 51.6 | 55.1 / 55.8 |
| ota2 pm_deg / cm_pm_deg | 60 / 45 min | 71.6 / 98.3, 75.7 / 94.6 | 67.6 / 93.4, 69.3 / 91.9 |
| startup start_ratio | 0.98 to 1.02 | 1 / 1 | 1 / 1 |
| halfref error_pct, no mismatch | 0.02 max | **0.356** / **0.339** | 0.0034 / 0.0102 |
| dac_levels wrong_codes | 0 | 0 / 0 | 0 / 0 |
| dac_linearity error_pct | 0.02 max | **0.023** / **0.071** | **0.104** / **0.120** |
| phase_nonoverlap (fast mode) | 1 ns min | 3.90 | 2.16 |
| halfref_reset_lead / halfref_hold_lead | 1 ns min | 1.71 / 1.40 | 1.18 / 1.17 |

The generator's cold miss follows the transistors, not the passives: with slow transistors and low passives at -40 C it reads 0.36 / 0.34 %, like ss_cold.

## What the crossings show

Low supply with heat is the hard case for the integrator amplifiers. At 1.62 V and 85 C their gain falls well below the design targets in fast mode (ota_int1 46.7 dB and ota_int2 38.8 dB with fast transistors, 56.2 and 47.5 dB with slow ones), while the sign-off corners give 63.9 dB and 52.3 dB or more. The margins stay above 65 degrees everywhere, so the loops remain stable, but the leakage of integrator 1 grows about fourfold. The cause is headroom: the hot, low-supply case squeezes the top sources and cascodes, which the sizes of this round set at 1.62 V and -40 C. This needs a look at the cascode bias before the model takes its gains from these runs, and it is listed on signoff/pending (crossing_gain).

The half level misses at the two low-supply hot crossings in fast mode (0.025 % and 0.050 % without mismatch), as its gain falls to 73 to 78 dB. At 1.98 V and -40 C the sequencer's s3e leads s3_b by 0.94 ns, just under the 1 ns of the own row halfref_hold_lead, because the faster gates at high supply shorten the four delay cells. The DAC level error misses everywhere, as at the sign-off corners (signoff/pending, dac_linearity). Start-up and the decode of every code hold at every crossing.

After this run a fifth delay cell went ahead of s3 (doc/sequencer.md), and the hold lead at ss, 1.98 V, -40 C is now 1.18 ns (`signoff sim signoff/modulator.toml sequencer --corner ss_cold --at vccd=1.98 --at temp=-40`, schematic). The other crossings were not rerun after this round's changes to the generator's switches and the sequencer's slot-2 lines.
