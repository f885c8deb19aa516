# Crossings

The sign-off corners put slow with cold and fast with hot. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the other crossings, so we run each block's shortest bench once at each of them, outside CI, with `make crossings`. The first three move a sign-off corner in supply and temperature; the last two are corners of benches/design.toml with the passives against the transistors. Every figure below is from the schematics, without mismatch. The amplifiers, start-up, the DAC levels and the sequencer come from one run of `make crossings CROSSING_CORES=2` on commit e435bbc, and the command of each crossing is printed at its head in build/crossings/NAME.log:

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

Fast mode / low-power mode in each cell. Rows marked with a limit are the locked or own rows of signoff/modulator.toml and signoff/halfref.limits.toml; the others are design targets (ota_int1 60 dB, ota_int2 50 dB). The halfref_ota and halfref rows were run again after the generator's amplifier was resized (doc/halfref.md, Settling under mismatch), on commit 670eebf, with the same commands for those two benches alone (`--out build/crossings/NAME_halfref_ota` and `NAME_halfref`). The dac_levels runs of the first three crossings were made at reltol 1e-4 and those of the last two at 3e-4, because the deck changed while `make crossings` ran (doc/modulator.md).

| Figure | Limit | slow_hot | slow_cold_high_supply | fast_hot_low_supply |
|---|---|---|---|---|
| halfref_ota gain_db | 70 min | 79.7 / 87.3 | 95.4 / 92.1 | 73.8 / 75.7 |
| halfref_ota pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 86.0 / 86.5, 94.2 / 89.1 | 88.6 / 87.8, 89.4 / 88.1 | 81.6 / 84.7, 89.0 / 88.0 |
| ota1 gain_db | 60 design | **56.2** / 63.1 | 67.8 / 66.7 | **46.7** / **57.1** |
| ota1 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 73.2 / 79.7, 92.1 / 95.2 | 75.2 / 76.8, 92.9 / 95.6 | 70.5 / 73.0, 95.0 / 97.7 |
| ota2 gain_db | 50 design | **47.5** / 52.4 | 55.4 / 54.7 | **38.8** / 52.6 |
| ota2 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 73.5 / 73.6, 97.5 / 91.4 | 73.7 / 73.0, 93.5 / 91.7 | 69.6 / 68.1, 101.6 / 94.4 |
| startup start_ratio | 0.98 to 1.02 | 1 / 1 | 1 / 1 | 1 / 1 |
| halfref error_pct, no mismatch | 0.02 max | 0.0056 / 0.0036 | 0.0033 / 0.0043 | **0.0386** / 0.0054 |
| dac_levels wrong_codes | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| dac_linearity error_pct | 0.02 max | **0.097** / **0.089** | **0.026** / **0.042** | **0.159** / **0.130** |
| phase_nonoverlap (sequencer, fast mode) | 1 ns min | 3.52 | 2.39 | 2.89 |
| halfref_reset_lead / halfref_hold_lead | 1 ns min | 1.82 / 1.85 | 1.14 / 1.18 | 1.69 / 2.06 |

Figures in bold miss their limit or target.

| Figure | Limit | ss_passives_low_cold | ff_passives_high_hot |
|---|---|---|---|
| halfref_ota gain_db | 70 min | 90.1 / 87.6 | 85.1 / 80.5 |
| halfref_ota pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 86.6 / 86.5, 94.3 / 88.5 | 85.1 / 72.0, 89.2 / 90.8 |
| ota1 gain_db | 60 design | 62.4 / 64.7 | 66.2 / 66.5 |
| ota1 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 65.3 / 80.6, 93.0 / 96.6 | 70.2 / 73.6, 92.8 / 96.5 |
| ota2 gain_db | 50 design | 51.6 / 51.6 | 55.1 / 55.8 |
| ota2 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 71.6 / 75.7, 98.3 / 94.6 | 67.6 / 69.3, 93.4 / 91.9 |
| startup start_ratio | 0.98 to 1.02 | 1 / 1 | 1 / 1 |
| halfref error_pct, no mismatch | 0.02 max | 0.0167 / 0.0011 | 0.0095 / 0.0050 |
| dac_levels wrong_codes | 0 | 0 / 0 | 0 / 0 |
| dac_linearity error_pct | 0.02 max | **0.041** / **0.038** | **0.052** / **0.103** |
| phase_nonoverlap (fast mode) | 1 ns min | 3.91 | 2.16 |
| halfref_reset_lead / halfref_hold_lead | 1 ns min | 1.85 / 1.75 | 1.18 / 1.45 |

## What the crossings show

Low supply with heat is the hard case for the integrator amplifiers. At 1.62 V and 85 C their gain falls well below the design targets in fast mode (ota_int1 46.7 dB and ota_int2 38.8 dB with fast transistors, 56.2 and 47.5 dB with slow ones). The margins stay above 65 degrees everywhere, so the loops remain stable, but the leakage of integrator 1 grows about fourfold. The cause is headroom: the hot, low-supply case squeezes the top sources and cascodes, which were sized at 1.62 V and -40 C. This needs a look at the cascode bias before the model takes its gains from these runs, and it stays on signoff/pending (crossing_gain).

The half level now meets at every crossing but one. With the native switches and the resized amplifier, the cold case with low passives reads 0.017 / 0.001 %, where the previous round read 0.36 / 0.34 %, so crossing_cold_level is closed. With fast transistors at 1.62 V and 85 C it reads 0.039 % in fast mode, where the generator's amplifier has 73.8 dB, and finite gain alone accounts for about 0.028 % at that gain (1/(A beta) with beta 0.74). The sequencer's leads hold at every crossing (1.14 ns at the least, at 1.98 V and -40 C). The DAC level error misses everywhere, as at the sign-off corners (signoff/pending, dac_linearity). Start-up and the decode of every code hold at every crossing.
