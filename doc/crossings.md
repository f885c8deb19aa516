# Crossings

The sign-off corners put slow with cold and fast with hot. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the other crossings, so we run each block's shortest bench once at each of them, outside CI, with `make crossings`. The first three move a sign-off corner in supply and temperature; the last two are corners of benches/design.toml with the passives against the transistors. Every figure below is from the schematics, without mismatch. halfref_ota, ota2 and start-up come from one run of `make crossings CROSSING_CORES=2` on commit e435bbc, and the command of each crossing is printed at its head in build/crossings/NAME.log:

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

Fast mode / low-power mode in each cell. Rows marked with a limit are the locked or own rows of signoff/modulator.toml, benches/design.toml (the DAC level rows) and signoff/halfref.limits.toml; the others are design targets (ota_int1 60 dB, ota_int2 50 dB). The halfref_ota and halfref rows were run again after the generator's amplifier was resized (doc/halfref.md, Settling under mismatch), on commit 670eebf, with the same commands for those two benches alone (`--out build/crossings/NAME_halfref_ota` and `NAME_halfref`). The ota1 rows come from the same command for that bench alone, run after ota_int1's outputs were moved to 0.79 vcm (doc/amplifiers.md), on the circuit of 2d355a9. The dac_levels and sequencer rows come from their commands alone on the circuit of 927c5f5, with p1e driven from the sequencer's early tap (doc/sequencer.md). The model's fast-mode SNDR at the two hot, low-supply crossings is the row sndr_fast_hot_low_supply of signoff/modulator.toml, worst of samples 1 to 3 in the CI run of 934f892, with the model's DAC deck started as the whole-modulator deck is (doc/model.md; generator extracted with its fingers merged).

| Figure | Limit | slow_hot | slow_cold_high_supply | fast_hot_low_supply |
|---|---|---|---|---|
| halfref_ota gain_db | 70 min | 79.7 / 87.3 | 95.4 / 92.1 | 73.8 / 75.7 |
| halfref_ota pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 86.0 / 86.5, 94.2 / 89.1 | 88.6 / 87.8, 89.4 / 88.1 | 81.6 / 84.7, 89.0 / 88.0 |
| ota1 gain_db | 60 design | 64.2 / 65.4 | 68.6 / 66.3 | 60.6 / 64.5 |
| ota1 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 73.8 / 76.8, 93.1 / 95.6 | 75.2 / 76.2, 92.6 / 95.3 | 66.8 / 71.1, 94.3 / 97.5 |
| ota2 gain_db | 50 design | **47.5** / 52.4 | 55.4 / 54.7 | **38.8** / 52.6 |
| ota2 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 73.5 / 73.6, 97.5 / 91.4 | 73.7 / 73.0, 93.5 / 91.7 | 69.6 / 68.1, 101.6 / 94.4 |
| startup start_ratio | 0.98 to 1.02 | 1 / 1 | 1 / 1 | 1 / 1 |
| halfref error_pct, no mismatch | 0.02 max | 0.0056 / 0.0036 | 0.0033 / 0.0043 | **0.0386** / 0.0054 |
| dac_levels wrong_codes | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| dac_linearity error_pct | 0.02 max | 0.013 / 0.012 | **0.026** / **0.023** | **0.047** / **0.038** |
| sndr_fast (model, samples 1 to 3) | 66 dB min | 70.23 | | 69.70 |
| phase_nonoverlap (sequencer, fast mode) | 1 ns min | 1.92 | 1.28 | 1.84 |
| halfref_reset_lead / halfref_hold_lead | 1 ns min | 2.91 / 2.26 | 1.92 / 1.49 | 2.47 / 2.37 |
| p1e_off_before_p1_b | 0 ns min | 0.11 | 0.05 | 0.22 |

Figures in bold miss their limit or target.

| Figure | Limit | ss_passives_low_cold | ff_passives_high_hot |
|---|---|---|---|
| halfref_ota gain_db | 70 min | 90.1 / 87.6 | 85.1 / 80.5 |
| halfref_ota pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 86.6 / 86.5, 94.3 / 88.5 | 85.1 / 72.0, 89.2 / 90.8 |
| ota1 gain_db | 60 design | 66.8 / 65.5 | 67.6 / 66.3 |
| ota1 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 70.6 / 78.6, 94.7 / 97.8 | 69.1 / 72.8, 92.6 / 96.2 |
| ota2 gain_db | 50 design | 51.6 / 51.6 | 55.1 / 55.8 |
| ota2 pm_deg fast / lp, cm_pm_deg fast / lp | 60 / 45 min | 71.6 / 75.7, 98.3 / 94.6 | 67.6 / 69.3, 93.4 / 91.9 |
| startup start_ratio | 0.98 to 1.02 | 1 / 1 | 1 / 1 |
| halfref error_pct, no mismatch | 0.02 max | 0.0167 / 0.0011 | 0.0095 / 0.0050 |
| dac_levels wrong_codes | 0 | 0 / 0 | 0 / 0 |
| dac_linearity error_pct | 0.02 max | 0.014 / 0.011 | **0.025** / **0.049** |
| phase_nonoverlap (fast mode) | 1 ns min | 2.10 | 1.31 |
| halfref_reset_lead / halfref_hold_lead | 1 ns min | 3.28 / 2.26 | 1.76 / 1.70 |
| p1e_off_before_p1_b | 0 ns min | 0.10 | 0.13 |

## What the crossings show

Low supply with heat is the hard case for the integrator amplifiers. ota_int1, whose outputs sit at 0.79 vcm to keep its pfet cascodes in saturation there (doc/amplifiers.md, with the design note of the failure that led to it), has at least 60.6 dB at every crossing. The row sndr_fast_hot_low_supply holds the model's fast-mode SNDR at both hot, low-supply crossings to 66 dB, and it reads 69.70 dB at the least in the CI run of 934f892, since p1e lets go of the far plates before the plate switches open (65.98 dB in the CI run of 86cd546, before that change). ota_int2 still falls below its 50 dB design target there in fast mode (38.8 dB with fast transistors, 47.5 dB with slow ones, from the ota2 runs of e435bbc, whose bench still held the summing nodes at vcm), with its margins above 65 degrees, so it stays on signoff/pending (crossing_gain).

In low-power mode at 1.62 V and 85 C with slow transistors, a dac_levels run at the deck's reltol of 3e-4 once read 6 wrong codes, because the sequencer's Johnson counter lost one clk period after 152 periods. A rerun that saved the counter shows q1 taking the new value of q0 at the same clk edge, both changing at one time point, as if q0 had no clock-to-output delay. The same run at reltol 1e-4 kept every period and read 0.079 %, and the previous ota_int1 at 3e-4 kept every period too (0.083 %), so we counted it as an integration error of the loose tolerance and not as a fault of the circuit. That was on the circuit of 2d355a9. On the present circuit the run at 3e-4 keeps every period, and the table gives it. A short sequencer run shows the same kind of error at the modulator deck's settings with slow clk edges (doc/sequencer.md).

The half level now meets at every crossing but one. With the native switches and the resized amplifier, the cold case with low passives reads 0.017 / 0.001 %, where the previous round read 0.36 / 0.34 %, so crossing_cold_level is closed. With fast transistors at 1.62 V and 85 C it reads 0.039 % in fast mode, where the generator's amplifier has 73.8 dB, and finite gain alone accounts for about 0.028 % at that gain (1/(A beta) with beta 0.74). The sequencer's rows hold at every crossing, with 1.28 ns of non-overlap, a 1.49 ns hold lead and p1e off 0.05 ns before p1_b leaves vss at the least, all at 1.98 V and -40 C. The DAC level error meets its 0.02 % at the two slow crossings with low supply and misses at the other three, by the most with fast transistors at 1.62 V and 85 C (0.047 % in fast mode), where the model's SNDR still holds 69.70 dB (CI run of 934f892; signoff/pending, dac_linearity). Start-up and the decode of every code hold at every crossing.
