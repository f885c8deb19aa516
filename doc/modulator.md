# Whole modulator

spice/sd_modulator.sp joins the leaves through the levels integrator1, integrator2, halfref and quantizer, and adds estimated wire loads for the long routes: 60 fF on each phase line, 20 fF on the generator slots and the latch strobe, 30 fF on each DAC select, 80 fF on vrefp, vrefn and vcm, 40 fF on each bias line, 10 fF on x1 and x2 and 20 fF on each therm bit. The comparators' SR latches are cleared by the synchronised reset (rst_b of the sequencer), so the quantizer leaves reset on the same clock edge as the counter.

## Modulator bench

`python3 -m sdm.modulator_bench` writes one deck around sd_modulator with the plan's source impedances (references and vcm 10 ohm with 1 nF, the input 100 ohm per side, clk with 100 ps edges through 50 ohm, rst_n and lp through 50 ohm). The input is 0.3 of full scale DC (0.24 V differential). Reset is held for 4 fs clocks and released at 0.37 of a clock period, so the release falls at an arbitrary point of the clock. After 16 fs clocks to settle (reset_ramp finds every integration on the loop from the fifth fs clock), the five-level code is read at each rising edge of fs_clk and averaged with sinc2 weights (a triangle spanning 256 clocks). The bench prints

| Figure | Meaning |
|---|---|
| code_mean | sinc2 mean of v, the code in -2 to +2 |
| input_fs | (vinp - vinn) / (vrefp - vrefn) at the pins, averaged over the window |
| mean_error_pct | abs(code_mean / 2 - input_fs) in % of full scale |
| idda_ua | mean vdda current over the window |
| ota1_offset_mv | x1 at the end of reset, which is the offset of ota_int1 in unity gain with its CMFB at its running value |
| model_gap_pct | abs(model mean - transistor mean) in % of full scale, on the same DC input and clocks |
| model_gap_*_pct, model_* | the gap without each mismatch term, and every parameter the model was given |

In reset the sequencer holds slot 2, so the switched-capacitor CMFB of each integrator's amplifier does not switch, and the .op finds its gate line with no DC path. For the .op alone the deck ties each gate line through 1e12 H to the value that the refresh capacitors hold it at in operation (the output common mode plus vbn less 0.8 vcm for ota_int1, plus vbn less vcm for ota_int2), and starts the generator as benches/halfref.sp does. The inductor carries no current worth counting once the transient starts. So at the end of the one reset x1 in unity gain reads the whole offset of ota_int1 with its CMFB at its running value, which the bench reached before only after 12 running clocks and a second reset (Simulation time).

The sequencer runs in two steps (sdm/sequencer_replay.py). Its logic sees nothing of the analog circuit but clk, rst_n, vccd and three of its own driver outputs (p1, p2 and s2, which close its NOR latches and the s3 gate), and after reset every node of it repeats each fs clock. So the bench first runs the sequencer alone (sequencer.sp in the run folder): the same cell netlist at the run's corner, supply, temperature and mismatch sample, the same clk and the same reset phase, every output loaded as in benches/sequencer.sp, with a truncation-error tolerance of 1 and a 200 ps maximum step, which puts each edge within 35 ps of a run at a 10 ps step. It records the inputs of the output drivers, the cells whose output is a port of the sequencer (the inv_2 pairs, inv_4, buf_8 and buf_2: eleven nodes). The whole-modulator deck then keeps those driver cells as transistors and feeds each driver input from a B source that plays the recording back: the recorded reset and release up to a quiet point about 7 ns (46 ns with lp) before the first slot, then the recording's third fs clock after the first slot, repeated, each as a piecewise-linear curve within 2 mV of the recorded one. The bench refuses a recording whose second and third fs clocks switch more than 100 ps apart, or whose level at the quiet point is not its level there in operation. The deck so holds 768 transistors in place of 1,126 (the sequencer's 474 become the drivers' 116), and no clk edge of its own: clk, whose source sets a breakpoint at each of its edges, now reaches no device, and the B sources set none. The counter can no longer slip in the deck (Design failures), and the recording, with its tighter tolerance, times the core better than the deck did, whose edges moved by up to 0.3 ns from one fs clock to the next.

Under the sign-off tool the same script reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs at each corner and mismatch sample. Run by hand it takes the typical corner and build/xschem.

## Results at the typical corner

Schematic with the generator extracted, the tt runs of the bench in the CI run of 2d355a9.

| Figure | Fast mode | Low-power mode |
|---|---|---|
| code_mean | 0.6014 | 0.6016 |
| mean_error_pct | 0.083 % FS | 0.073 % FS |
| idda_ua | 1247 uA | 325 uA |
| ota1_offset_mv | 0.000 (no mismatch) | 0.000 (no mismatch) |

![x1 and the code, fast mode](modulator_fast_tt.png)

![x1 and the code, low-power mode](modulator_lp_tt.png)

The plots are drawn from the raw files of the two runs above with `python3 -m sdm.plot_run RAW PNG --title TITLE`.

## Offset readings and the model's agreement

After the transient the bench fits integrator 1's step for each code from the run's own x1, read 0.05 of a period before each rising edge of fs_clk (a least-squares fit of a constant, a gain on x1 and one step per code, over the 256 clocks of the mean). It then runs the model's block decks for the terms the corner sets (the DAC deck of its mode, ota_int1 and ota_int2), takes the terms that mismatch sets from the run (the offset at the end of reset and the step of every code the run used), runs the model on the same DC input and clock count, and prints model_gap_pct with its variants. The comparator offsets are left out, since the run gives no reading of them.

At tt in fast mode (`signoff sim signoff/modulator.toml modulator --corner tt --at lp=0 --samples 2`, schematic with the extracted generator, not a CI run), with the offset also read as the bench read it before, from a copy of that bench run the same way:

| Figure | no mismatch | sample 1 | sample 2 |
|---|---|---|---|
| ota1_offset_mv, end of reset | 0.000 | 1.063 | 0.886 |
| the same at the end of a second reset after 12 running clocks | 0.000 | 1.063 | 0.887 |
| the same at the end of a reset from the plain .op | 0.000 | 0.500 | 0.697 |
| ota1_running_offset_mv | 0.606 | 1.673 | 1.603 |
| model_gap_pct | 0.150 | 0.156 | 0.168 |
| model_gap_no_offset_pct | 0.150 | 0.424 | 0.397 |
| model_gap_running_offset_pct | 0.006 | 0.009 | 0.009 |

A reset from the plain .op, with the CMFB gate line wherever the .op left it, reads 47 and 79 % of the offset in samples 1 and 2, which is the cause the review gave for the mean moving under mismatch with too little offset to explain it. With the gate line tied to its running value the reading matches the one after running clocks within 1 uV. With that offset the gap under mismatch is less than half of what it is without it, and the offset inferred from the fit's constant term closes it to 0.009 %. What is left without mismatch is an input-referred shift of about +0.6 mV. With the model's DAC deck started from the same tie (CI run of 934f892; doc/model.md) the three columns read model_gap_pct 0.156, 0.162 and 0.177 %, model_gap_no_offset_pct 0.156, 0.430 and 0.397 % and model_gap_running_offset_pct 0.006, 0.009 and 0.003 %, with the offsets above unchanged.

## DAC level bench

The bench and its two rows of our own, dac_levels and dac_linearity, run outside CI, by `make dac-levels` (benches/design.toml, six runs at the three corners in both modes, the output with its misses in build/dac_levels.log), because their 105.6 CPU minutes in the CI run of 990762d were the largest share of CI time that no row of the specification, start-up or stability showing, model parameter or planted fault needs. Their figures in the README and here are from CI runs made before they left it.

benches/dac_levels.sp runs integrator 1 with the generator, level_select, the sequencer and bias_gen, and integrator 2 as its load, and forces the therm code from the bench through 50 ohm. Reset is released once and the clock runs on. The first eight fs clocks alternate v = +2 and -2, so the CMFB loops and the generator reach their clocked state. Then every code k is followed by its complement 15 - k, which brings x1 back near zero, so each code is applied from the same x1 and appears twice in 32 clocks. x1 is read just before each phase 1, and each code's step is the mean of its two steps.

The steps are fitted through the +2 and -2 codes, which give the step of one Vr/2 (0.1 V at x1) and the common offset. The row dac_linearity is the worst level error of the 16 codes in % of Vr, and dac_levels counts the codes whose step is more than a quarter of a level off its own. The bench also prints step_per_vr (the gain s1 with the real capacitors, 0.2504 at tt) and the half level as integrator 1 sees it, averaged over the 16 clocks with v = +1 or -1 (vh_loaded_error_pct).

Two scratch copies of the deck show that it reads a known error (signoff sim at tt, schematic, before the s3e change below):

| Copy | Expected | Read |
|---|---|---|
| none | | error_pct 0.1366, step_per_vr 0.25043 |
| the p-side Cd1 1 % small (W = L = 22.098 um) | gain 0.5 % low, levels unchanged | step_per_vr 0.24917 (-0.50 %), error_pct 0.144 |
| 0.8 mV (0.1 % of Vr) in series with vhp at integrator 1 | +0.1 % on every v = +1 and -1 code | those codes moved by 0.0996 to 0.0999 % |

The first cut read every code as the first step after a reset release. That step is short while the CMFB of ota_int1 leaves its held state, and the readings were 0.27 % at tt and 1.64 % at ss_cold. In clocked steady state the same circuits read 0.137 %, 0.045 % and 0.013 % at tt, ss_cold and ff_hot.

The start that the model's DAC deck and the whole-modulator deck take (the generator from the .ic of benches/halfref.sp, the integrators' CMFB gate lines tied for the .op alone) was tried in this deck and not taken. `signoff sim benches/design.toml dac_levels --corner tt,ss_cold,ff_hot --at lp=0,1` on a copy (generator extracted) read error_pct 0.032 / 0.023 % at tt, 0.014 % at ss_cold in fast mode and 0.018 / 0.007 % at ff_hot (fast / lp), within 0.001 % of Vr of the CI run of 927c5f5, since the eight warm-up clocks settle the generator as well. At ss_cold with lp it read 29.86 %: a rerun of that deck with p1 written out shows p1 rising 3 in place of 4 clk periods after the one before at 176.6 periods, a slip of the sequencer in the deck's solution (Design failures), in the last measured clock, where the code was integrated twice and the half level rose to 412.6 mV. The bench keeps the reset .op start, which read 0.010 % there.

## Simulation time

One whole run is about 300 fs clocks of a circuit of about 1,000 transistors, about half of them sky130_fd_sc_hd logic. ngspice's accounting of a 1.1 us window showed about 280 accepted time points in every fs clock, most of them at the clock edges, and close to six Newton iterations at each point. Almost all of the time is spent evaluating devices. Three changes brought a run from the first estimate of 75 minutes to the figures above: KLU in place of the default sparse solver (the matrix has 6,000 equations), a leaner sequencer (see the sequencer note), and a maximum step of a fifth of the clock period, since the step is set by the truncation error at every edge anyway. The bench uses a truncation-error tolerance (trtol) of 10 in place of ngspice's 7, which cut the Newton iterations by 9 % and moved x1 by about 1 mV in a six-clock comparison, with the same codes.

Shorter runs were used to compare simulator options, because a whole run did not fit the time at hand. Each is the bench's own deck at tt in fast mode with 4 clocks of reset, 4 to settle and an 8-clock mean (`python3 -m sdm.modulator_bench --settle 4 --length 8` with the options line replaced, one core each, two side by side). The mean is not settled after 4 clocks, so its error only compares the options with each other. CPU time is the child time of the ngspice process.

| Options | CPU s | Time points | code_mean | mean_error_pct | idda_ua |
|---|---|---|---|---|---|
| klu trtol=10 (bench today) | 70.4 | 3995 | 0.9375 | 16.8873 | 1032.58 |
| klu trtol=20 | 64.0 | 3009 | 0.9375 | 16.8835 | 1032.87 |
| klu trtol=10 reltol=2e-3 | 54.2 | 3042 | 0.9375 | 16.8871 | 1032.70 |
| klu trtol=10 method=gear maxord=2 | 93.4 | 5730 | 0.9375 | 16.8862 | 1032.62 |

A trtol of 20 cut the time points by 25 % but the CPU time by only 9 %, so most of the cost is in Newton iterations at the clock edges and not in the number of points. Reltol 2e-3 cut the CPU time by 23 % with the same figures in this short run, and Gear integration of order 2 made it 33 % slower. A whole run with reltol 2e-3 was then made against the bench as it stands, both at tt in fast mode through `signoff sim signoff/modulator.toml modulator --corner tt --at lp=0` on the schematic, side by side on one core each. The CPU time fell from 28.1 to 20.8 minutes (26 %), but code_mean moved from 0.60028 to 0.59906, which is 0.061 % of full scale on the mean against the 0.02 % we allowed an option to move it, so the bench kept the default reltol then. In the CI run of commit 2ddec9e on this machine, with the second reset in the bench and every core busy, the eight whole runs took 52 to 58 minutes of wall time each (about 47 CPU minutes), the whole CI went past 100 minutes, and the run before it was stopped at 120 minutes on the CI machine. The bench ran at reltol 2e-3 with trtol 10 and 8 settling clocks for a while, and is back at reltol 1e-3 and 16 clocks: `signoff sim signoff/modulator.toml modulator --corner ff_hot --at lp=1 --samples 0` at reltol 2e-3 fitted a leak of 6.8 % a clock and read model_gap_pct 1.21 % (0.110 % at 1e-3 in the run of 2ddec9e), although tt in fast mode had looked right. A CI run of commit 34917a9 took trtol 20 as well, on the short comparison above, and that was wrong: the whole runs at trtol 20 fitted integrator 1 with a leak of 1.3 to 7.4 % a clock at tt and in low-power mode at ff_hot (the circuit's own is 0.02 to 0.03 %), the ±1 steps 2 % apart, mean errors up to 0.39 % of full scale against 0.05 to 0.19 % before, and model_agreement failed (0.86 % at ff_hot with lp, 1.33 % at tt sample 2). So a short run of a few clocks does not show what a tolerance does over 300. With trtol 10, reltol 2e-3 and 8 settling clocks, `signoff sim signoff/modulator.toml modulator --corner tt --at lp=0 --samples 0` (generator extracted, beside that CI run) read a mean error of 0.048 % (0.053 % at 1e-3 with 16 clocks in the CI run of 2ddec9e), a fitted leak of -0.0002, steps of +-100.4 mV, model_gap_pct 0.015 %, in 36 minutes of wall time against 52 to 58 at 1e-3 and 34 at trtol 20 with the machine loaded alike. The earlier whole-run comparison at reltol 2e-3 alone: the 0.061 % it moved the mean by is an eighth of the model_agreement limit (0.5 %) and a sixteenth of dc_mean's (1 %), and it is part of every model_gap_pct figure from then on. The settle was then cut from 32 to 16 fs clocks, because reset_ramp finds every integration on the loop from the fifth clock after release. With the generator extracted, `signoff sim signoff/modulator.toml modulator --corner tt --at lp=0 --samples 0` read a mean error of 0.0467 % of full scale with 16 clocks, against 0.0497 % in the CI run of commit 677a1c9 with 32, so the shorter settle moves the mean by 0.003 % and saves 16 of about 294 clock periods.


A single pass of the dac_levels deck (each code read once, 119 in place of 183 clock periods) was tried for CI time and not taken: `signoff sim signoff/modulator.toml dac_levels --corner tt,ff_hot --at lp=0,1` read error_pct 0.0806 / 0.0499 % at tt and 0.0993 / 0.1499 % at ff_hot (fast / lp) against 0.0796 / 0.0522 % and 0.0862 / 0.1345 % with both passes in the CI run of 34917a9, so one reading differs from the mean of two by up to 0.015 % of Vr, most of the row's limit.

More settings of the whole-modulator deck were tried for CI time on a copy of its deck from the CI run of 34917a9 (tt, fast mode, 26 fs clocks, KLU, trtol 10, the sign-off tool's .spiceinit), each against the same deck without it. A maximum step of tclk or tclk/2 in place of tclk/5 changed nothing (6498 against 6577 time points), since the steps are set by the clock edges. vntol 1e-5, abstol 1e-11, gmin 1e-11, rshunt 1e12 and itl4 40 each left the iterations within 1 % and the time within the scatter of the machine. chgtol 1e-13 took 42 % fewer time points and 36 % less time but broke the run: from the eighth clock the codes were wrong (-2 and +2 in turn at 0.3 of full scale) and x1 was 0.1 V off, so a charge tolerance that loose lets the small digital and parasitic nodes go wrong. None was taken. A shorter run was tried as well and not taken: the second reset after the measured clocks in place of before them, which saves the 12 running clocks ahead of it, with 8 settling clocks in place of 16. Without mismatch it read the same (`signoff sim signoff/modulator.toml modulator`, generator extracted: mean error 0.047 % and model_gap_pct 0.049 % at tt in fast mode, 0.155 % and 0.082 % at ff_hot with lp, 0.002 % and 0.003 % at ss_cold with lp, fitted leak 0.02 to 0.03 % a clock), but at tt in fast mode in mismatch samples 1 and 2 the fit found a leak of 5.3 and 6.0 % a clock, a running offset of 10.7 and 13.1 mV and steps of -98.1 and -98.3 mV, and model_gap_pct rose to 0.385 and 0.461 % (0.104 and 0.061 % with the bench as it is). The 12 running clocks also let the switched-capacitor CMFB of ota_int1 leave its operating-point value before the measured clocks, and under mismatch its common-mode transient reaches x1, so the bench keeps them.

Device bypass (`.options bypass=1`, off by default in the installed ngspice) was tried for CI time as well and not taken. On a copy of the whole-modulator deck over 40 fs clocks it cut the time by 37 % (193 against 307 s at tt in fast mode), and over whole runs (`signoff sim signoff/modulator.toml modulator --corner tt,ff_hot --at lp=0,1 --samples 0` and `--corner tt --at lp=0 --samples 2`, generator extracted, eleven to thirteen runs on the eight cores) a run took about 30 CPU minutes against 36 to 40. Every row still passed, but the transistor run itself moved. Without mismatch, where the circuit is symmetric, ota1_offset_mv read 0.106 mV at tt in fast mode in place of zero, the running offset 0.79 mV in place of 0.21 mV, and model_gap_pct rose from 0.055 to 0.107 % at tt and from 0.089 to 0.143 % at ff_hot in fast mode. In mismatch samples 1 and 2 it read 0.217 and 0.186 % against 0.104 and 0.061 % in the CI run of 39fd41e. The same option in the dac_levels deck read error_pct 0.175 / 0.083 % at tt (fast / lp) against 0.080 / 0.052 %, with single codes scattered by up to 0.17 % of Vr, so a bypassed device's held charge is too coarse for levels read to 0.02 % of Vr.

After the CI run of 2d355a9 was stopped at 120 minutes on the CI machine, more settings were tried on a copy of that run's whole-modulator deck at tt in fast mode, cut to its first 25 fs clocks (4 of reset, 12 running, 2 of reset and 7 more), one ngspice alone on this machine. As it stands the cut deck took 166 CPU seconds for 6,245 time points, 12 % of them rejected, with 5.6 Newton iterations a point; ngspice's rusage put 76 % of the time in loading the devices and 12 % in factoring. About half of the points sit at the two clock edges of each clk period, and a clk period in reset still takes 34. The option newtrunc gave the same iterations and points. Trapezoidal damping (xmu 0.4 and 0.25 in place of 0.5) gave 6,117 and 5,949 points and 34,203 and 34,534 iterations against 6,245 and 34,803, within 2 %. A clock from a B source with tanh edges of the same 80 ps (10 to 90 %), which has no breakpoints, took 85 s and 1,509 points, but the sequencer lost clock edges: 13 fs clocks in place of 19, with other codes. So the breakpoints of the clock source keep the logic right at a maximum step of tclk/5. None of these was taken.

The landing of 254554a did not finish within the CI machine's 120 minutes either, so this round measured where a whole run's time goes before cutting anything. A copy of the tt fast-mode deck of the CI run of 86cd546, cut to its first 28 fs clocks and run with ngspice's accounting, has 6,057 equations and 6,285 accepted points (915 rejected) for 39,764 Newton iterations, and 64 % of its time goes in loading the devices. Every clk edge costs about 14 points, since the clock source's breakpoints cut the step to 10 ps, and the phase edges take most of the rest (about 250 points a fs clock in all). Slower clk edges save points: 300 ps, 500 ps, 1 ns and 2 ns edges took 2.5, 5, 9 and 12 % fewer iterations, and the DAC deck of the model took 9 % fewer points with 1 ns edges. They are not taken, because with 1 ns and 2 ns edges the Johnson counter skipped and repeated slots at this deck's settings (doc/sequencer.md), which a short sequencer run at a 50 ps step shows to be the solution's and not the circuit's. The halfref bench gained nothing from 1 ns edges (64,521 against 66,518 iterations), nor from Gear integration (87,753), itl4 30 (the same run), xmu 0.3 (65,957) or newtrunc (the same run). abstol 1e-10 and 1e-9 and vntol 1e-5 left the whole-modulator deck within 2 % of its iterations. Huge pages for ngspice's heap (GLIBC_TUNABLES=glibc.malloc.hugetlb=1), four runs beside four without, took 250 against 255 s on average, within the scatter. A deck's CPU time grows with the load beside it: the halfref deck took 290 s of wall time with seven other runs on the machine and 249 s with three, for the same 64,521 iterations, and its 1 ns variant 191 s with one or two. On that day a CPU minute with every core busy bought less work than one on a quiet machine; the load test of the next round found little of that.

The landing of ffb8718 passed the CI machine's 120 minutes as well, so this round measured again, on a copy of the whole-modulator deck at tt in fast mode cut to 19 fs clocks (2 of reset, 2 running, 1 of reset and 14 more), written by `python -m sdm.modulator_bench` outside the tool with the generator's schematic and run with ngspice's accounting. Its 258 points a fs clock fall about half on the eight clk edges (about 15 each, the four falling edges included, where the Johnson counter does nothing) and half in the phase events after the rising edges.
- Threads: outside the tool the deck ran ngspice's default of two threads, 280 CPU seconds of analysis against 213 with one, for the same 5,216 points and a bit-identical raw file. The tool's .spiceinit sets one thread, so CI's runs were on one already; the deck and the sequencer bench now set it themselves, as every other deck does.
- Load: eight copies side by side took 207 to 247 CPU seconds each, and sixteen copies beside seven other runs (23 processes on the eight cores) 237 to 249 s, against 268 s for one copy beside one other run. On this day a run's CPU time hardly grew with the load.
- Sequencer: with the parallel fingers of the sequencer's inv_2, inv_4 and buf_8 cells merged into one device each (64 fewer transistors, the same circuit) the transient took 3 % less time, and with each dlygate4sd3 replaced as well by a two-stage cell of four transistors (144 fewer, its delay not matched) 7 % less. The sequencer's transistors are therefore not the lead that the earlier rounds named.
- Block decks: starting model_gap_pct's three block decks beside the transient (tried in sdm/modulator_bench.py) saves no CPU time and would put up to 32 ngspice of about 0.65 GB each on the 24 GB machine at the start of CI, so it was taken out again.
- Tolerance: chgtol 1e-15 with 1 ns clk edges, and chgtol 1e-16 with a tanh clock that has no breakpoints, bring the logic's small charges under the truncation-error control, but they took 9,876 and 10,158 points against 5,216 and about 1.6 times the CPU time.
- The same day, runs of the long benches (`signoff sim`, one thread each, up to twenty processes on the eight cores) took: halfref 4.8 CPU minutes at tt in fast mode without mismatch (alone; 15,825 points, 27 % of them rejected, 3,472 equations) and 6.7 on average at ss_cold and ff_hot in both modes; at tt, dac_levels 15.8, reset_ramp 9.6, halfref_start 4.3 and model 5.4 a run. The CI run of 927c5f5 had 14.4, 8.8 and 5.5 CPU minutes a run for dac_levels, reset_ramp and model, so its CPU minutes were not inflated much by its schedule either.

The landing of 1397f32 passed the 120 minutes as well; its CI had begun 51 deck runs at 110 minutes. CI runs on the submitting session's own machine right after the stop, so its time is this machine's. This round ran the decks by hand with the sign-off tool's own start-up file (ngspice's hsa mode for the kit; without it the halfref deck at tt read the generator's vdda current as 444 in place of 522 uA and took a third less time, so hand runs without it do not stand for the tool's).
- Since the last landing: `signoff sim signoff/halfref.toml halfref --corner tt --at lp=0 --samples 0` took 436 CPU seconds at 1397f32 and 561 at a2d94f5, side by side, and a copy of the whole-modulator deck at tt in fast mode cut to 40 fs clocks (by hand, without the start-up file) 475 against 532. So each run is cheaper than at the last landing, which took 102.6 minutes, and the CI run of 4325692 spent about twice the CPU minutes of the CI run of 24f8029 on each bench: the machine's speed, not the work, moved the CI time past 120 minutes. The same copy run alone took 475 s as well, so the load beside it did not set its time.
- Falling clk edges: with a fall time of 1 ns or 3 ns in place of 100 ps the 40-clock copy took 478 and 457 s against 475 s, and the halfref deck at tt 468 against 436 s. Their points cost little.
- KLU in the halfref deck: 426 against 436 s at tt in fast mode, and the low-power run was stopped unfinished after 9.7 CPU minutes, more than the 8.8 it takes without KLU. Not taken.
- Eight samples in place of twelve in the halfref deck: 333 against 436 s, but the level moved by 19 uV (error_pct 0.0069 against 0.0045 % at tt in fast mode, 25 uV of drift over the last sample). Not taken.
- Device bypass on the 40-clock copy, with the start-up file: 456 against 584 s, 22 % less. In the 12 running clocks before the second reset the two runs took other codes from the fourth clock on, and after it x1 moved apart from 0.1 mV at the first clock to 1.4 to 2.6 mV ten to twenty clocks later, with codes parting at some clocks. Not taken.
- Delay cells: with the sequencer's 24 dlygate4sd3 cells replaced in the tool's cell netlists by a two-stage cell (an inverter of 0.42 um width and 1.5 um length, then the kit cell's output inverter; 4 transistors in place of 8), the halfref deck at tt took 323 against 474 s (32 % less; level 399.990 against 400.036 mV), the 40-clock copy 516 against 584 s (12 % less), and `dac_levels` at tt in fast mode 1026 against 1160 s (12 % less; error_pct 0.0265 against 0.0324 %). The delays of such a cell do not follow the kit's cell over the corners. One cell loaded by the next (ngspice, kit models): the kit's cell takes 0.40 ns at tt, 0.31 to 0.35 ns at ss_cold and 0.29 to 0.30 ns at ff_hot; the two-stage cell closest to it at tt (an input nfet of 2 um length, a 1 um wide pfet of 1 um length) takes 0.46 / 0.50 ns (rising / falling) at tt, 0.60 / 0.86 ns at ss_cold and 0.39 / 0.34 ns at ff_hot, and with an input pfet of 0.5 or 0.6 um length the falling delay at ss_cold is 0.18 or 0.94 ns, so the kit's pfet bins there leave no smooth choice. At ss_cold every delay of the sequencer would about double and cut into the settling windows that halfref_error already misses there. Not taken; a sequencer with fewer slow delay stages is the lead this round leaves.

The split of the CI run of d8f000a (1252.8 CPU minutes, README, CI time) between the specification's rows and our own, from its per-bench CPU minutes: the eight whole-modulator runs (dc_mean, dc_mean_tt, dc_mean_mismatch, model_agreement, model_agreement_mismatch, idd_fast and idd_lp) 618.5; the halfref row's 30 runs about 268 (277.1 for 31, the nominal run of halfref_error_nominal taken at an equal share); the model's nine runs of sndr_fast, sndr_lp and sfdr_lp about 80 (97.2 for 15, where the six fast-mode runs of sndr_fast_hot_low_supply spanned about 3.5 minutes of wall time in their folders against about 10.5 for a run of both modes, so each was taken as a third); halfref_ota, ota1, ota2, startup, the decimator, DRC and the cell netlists 12.7. That is about 980 CPU minutes, which fill the 8 cores for about 122 minutes before any row of our own runs. The rows and faults of our own took about 255 (dac_levels 108.6, reset_ramp 64.3, halfref_start 24.3, the sequencer 7.3, the model's six runs about 18, the nominal halfref run about 9, the faults about 26). None of the cuts above takes a figure-neutral share of that, and CI needs about 40 % less CPU time to finish within 100 minutes at that speed. Leaving out every row of our own would still not bring CI under 120 minutes on this machine; only fewer runs of the specification's rows, cheaper runs of them or a faster machine would. On 2026-12-27 `signoff sim signoff/halfref.toml halfref --corner tt --at lp=0` (the nominal run and samples 1 to 5, one ngspice thread each, nothing else running) took 41.2 CPU minutes, 412 s a run, against 436 s for the nominal run alone the round before, so the machine ran at about the speed of the CI run of d8f000a.

This round took two cuts from the project's own benches. The DAC level bench and its two rows left CI for `make dac-levels` (DAC level bench, above). The halfref bench starts the amplifier's outputs, its CMFB gate line and the hold capacitors near their running values and runs 9 samples in place of 12, about a fifth less CPU time a run, which also settles the level that the 12 samples left unsettled at ss_cold in fast mode (doc/halfref.md, Bench settling). With both, the CI run of 0d22c38 took 143.7 minutes for 1069.1 CPU minutes, of which the specification's rows took about 900 (README, CI time). The round after it took the same kind of start into the whole-modulator deck: the gate lines of the two integrators' switched CMFB tied to their running values for the .op alone, and the generator started as in its own bench, so the 12 running clocks and the second reset are gone (278 in place of 292 fs clocks). Cut copies of the two decks at tt in fast mode (30 and 44 fs clocks, written by `python3 -m sdm.modulator_bench` by hand with the schematic generator) followed one trajectory from the eighth clock after release, x1 within 0.05 mV and its common mode within 0.1 mV, at about 241 time points a fs clock in both. Over whole runs (`signoff sim signoff/modulator.toml modulator --corner tt --at lp=0 --samples 2`, `--corner ss_cold,ff_hot --at lp=0,1 --samples 0` and `--corner tt --at lp=1 --samples 0`, generator extracted, the eight runs side by side on the eight cores) the offset read at the end of reset matches the second-reset reading within 1 uV (Offset readings), every mean error and model_gap_pct is within 0.01 % of full scale of the CI run of 0d22c38 and every idda within 1 uA, except at tt in low-power mode, where the bench before had slipped (Design failures): 0.115 against 0.559 % and 0.107 against 0.180 %. The transients took 1,767 to 2,172 s of ngspice's analysis time on that day. A window started 8 in place of 16 clocks after release, read from the same eight runs, moved the mean error by -0.006 to +0.009 % of full scale and model_gap_pct by no more than the model's noise seed does (0.02 %), and was not taken for its 8 clocks. Six samples in place of nine in the halfref bench were tried as well and not taken (doc/halfref.md, Problems met). The CI run of bdca1cf, with this bench, took 74.9 minutes for 564.6 CPU minutes, about half the CPU minutes of the CI run of 0d22c38 on every bench, the unchanged ones too, so the machine's speed on the day made most of that difference (README, CI time).

The landing of 549cce9 (the circuit and benches of da9d790, whose CI run here took 90.5 minutes) did not finish within the CI machine's 120 minutes either; its CI had begun 32 deck runs at 80 minutes and 66 at 110, where the run here had begun 71 at 80. CI is bound by CPU time (684.1 CPU minutes fill the eight cores for 85.5 minutes), and the eight whole-modulator runs were 415 of them. This round therefore took the sequencer's logic out of the whole-modulator deck and plays it back from a run of the sequencer alone (Modulator bench, sdm/sequencer_replay.py). On 2026-12-28, one ngspice alone on this machine:
- A copy of the tt fast-mode deck of the CI run of da9d790 cut to 1.6 us (16 fs clocks, 4 of them reset), with ngspice's accounting, took 213 s of analysis for 3,499 accepted points and 22,711 Newton iterations, 81 % of it loading the devices. The same copy with the sequencer's core played back from that deck's own nodes (a first cut with tanh edges) took 76 s for 3,001 points and 12,449 iterations. The points barely fell; the iterations fell by 45 % and the load of each by 39 %.
- That copy's own sequencer edges moved by up to 0.3 ns from one fs clock to the next (s3r, the late s3 line, at its rising edge), so the deck's timing of the logic carried that error. Runs of the sequencer alone at tt in fast mode, against one at a 10 ps maximum step: a 50 ps maximum step at ngspice's truncation-error tolerance of 7 put the edges up to 63 ps off (10,005 points), 25 ps 18 ps off (19,747), and a tolerance of 1 with a 200 ps maximum step 35 ps off (4,474). In low-power mode a 100 ps and a 200 ps maximum step at a tolerance of 7 were 218 and 250 ps off the 50 ps run. The recording takes the tolerance of 1 and 200 ps, about 40 CPU seconds in fast mode and 90 to 115 with lp under load.
- Whole runs, generator extracted: `signoff sim signoff/modulator.toml modulator --corner tt --at lp=0 --samples 2`, `--corner ss_cold,ff_hot --at lp=0,1 --samples 0` and `--corner tt --at lp=1 --samples 0`, the eight side by side, with a first recording at a 50 ps step, took 1,346 to 1,536 s of transient analysis a run, against 3,470 s at tt in fast mode in the CI run of da9d790, and with the final recording 1,560 to 1,642 s at tt with ten runs on the eight cores, where the transistor sequencer's runs beside them took 3,402 to 3,524 s. Without mismatch every idda was the CI run's within 0.02 uA. The mean errors read 0.141 / 0.125 % at tt, 0.100 / 0.032 % at ss_cold and 0.210 / 0.220 % at ff_hot (fast / lp), against 0.148 / 0.115, 0.106 / 0.044 and 0.176 / 0.165 % in the CI run of da9d790, and model_gap_pct 0.156 / 0.137, 0.162 / 0.067 and 0.232 / 0.238 %, against 0.156 / 0.122, 0.070 / 0.046 and 0.174 / 0.168 % (the ss_cold fast-mode and ff_hot low-power gaps refitted after the fix of the step fit below, from the same waveforms and block decks).
- The recording's settings alone move those figures by as much. At tt in fast mode the recording at a tolerance of 1 (35 ps from the 10 ps run) read a mean error of 0.212 % and model_gap_pct 0.226 %, against 0.141 and 0.156 % with the 50 ps recording (63 ps off): 0.07 % of full scale from edges that moved by tens of ps. The mean error is the input-referred shift that the switches' charge leaves on integrator 1 (model_gap_running_offset_pct closes the gap to 0.006 %), and that charge follows the edges' timing, so either deck resolves it no better than its timing of the logic, which in the transistor deck was off by up to 0.3 ns. The figures move by less than the rows' margins: the largest mean error read is 0.44 % against dc_mean's 1 %, the largest gap 0.25 % against model_agreement's 0.5 %.
- The deck's own truncation-error tolerance moves them by as much too. At ff_hot (`signoff sim signoff/modulator.toml modulator --corner ff_hot --at lp=0,1 --samples 0` on copies with trtol 7 in place of 10) the transistor sequencer's deck read mean errors of 0.213 / 0.180 % (fast / lp; 0.176 / 0.165 % at trtol 10 in the CI run of da9d790), the fast-mode run with a fitted leak of 1.4 % a clock, and the replay's deck, with the final recording, 0.225 / 0.256 % (0.210 / 0.220 % at trtol 10 with the first, 50 ps recording, so that comparison changes two settings). So a mean error or a gap that moves by a few hundredths of a per cent between two such runs has moved within what the deck resolves.
- Removing the logic from the deck changed what a mismatch sample draws for the analog blocks (Design failures): sample 1 and 2 read ota1_offset_mv -0.522 and -1.288 mV in place of 1.063 and 0.886 mV, and the vdda currents moved as well. spice/sd_modulator.sp now instances the sequencer last. With that order the transistor sequencer and the replay read the same offsets (0.645 and 1.068 mV) and currents (1,281.8 and 1,168.6 uA) in samples 1 and 2 (`signoff sim signoff/modulator.toml modulator --corner tt --at lp=0 --samples 2`, on a copy with the transistor sequencer instanced last and on the bench with the replay, at a tolerance of 1). Mean error 0.248 / 0.410 % and model_gap_pct 0.296 / 0.143 % with the transistor sequencer, 0.382 / 0.441 % and 0.244 / 0.177 % with the replay. The transistor run of sample 1 slipped: fs_clk periods of 0.52 and 0.73 at clocks 59 and 60 after release, one step of the mean's clock 44 off its code's by more than 2 mV, and a fitted leak of 2.1 % a clock. The replay's runs show no fs_clk period off one by more than 5 % and no step off by 2 mV.

## Start from a supply ramp

benches/reset_ramp.sp starts the whole modulator from a 2 us ramp of vdda, vccd, the references, vcm and the input (0.3 of full scale), with clk running, and releases rst_n a third of the way into a clock period once the bias has had 30 fs clocks (fast mode) to settle. It reads x1 and x2 before every phase 1 and the code during it, and compares each integration with the loop equations. The first fs clock from which every integration is within 1 % of a level step is valid_clock. It also counts the phases 1 with other than one level per side selected, and the phases 2 with any selected (reset_one_level).

| Corner | valid_clock fast / lp | worst x1 / x2 step after clock 10, fast (% of a level step) | select faults |
|---|---|---|---|
| tt | 4 / 0 | 0.38 / 0.36 | 0 |
| ss_cold | 4 / 4 | 0.27 / 0.56 | 0 |
| ff_hot | 5 / 0 | 0.48 / 0.55 | 0 |

These come from the CI run of 927c5f5 (generator extracted, 24 fs clocks after release). So the first code that follows the loop is at the latest the sixth after the release in either mode, counting the first as clock 0, and a decimator must treat the words that hold the first six codes as invalid. The deck takes a maximum step of 5 ns in both modes. With lp, its earlier tclk/5 (20 ns) let one 9 ns step flip the first flop of the sequencer's reset synchronizer at ff_hot in the CI run of 86cd546, which read 44 select faults (doc/sequencer.md). Before the start-up device of halfref_ota (doc/halfref.md) the generator's replica branch stayed without current after the ramp, and the ±1 levels were wrong for more than 40 clocks at ss_cold and for 28 at tt in fast mode.

## Design failures

With p1e driven from the early tap, the planted fault half_switch_narrow (the +1 switch pfet of int1_network at 1.2 um in place of 12 um) was not caught in the CI run of 927c5f5: sndr_fast_tt read 68.18 and 66.96 dB with it, against 59.74 dB before. The far plates now open before the plate switches, so the narrow switch moves the +1 level by only 0.031 and 0.039 % of Vr. With the model's DAC deck started as the whole-modulator deck is (doc/model.md), a patched copy through `signoff sim signoff/modulator.toml model --corner tt --samples 2 --at lp=0` read 70.12 and 70.19 dB, the +1 level moved by 0.006 and 0.004 % of Vr, and the fault's run in the CI run of 934f892 read the same. The fault is kept as it is and listed as a miss on signoff/pending, because dac_linearity, which would see it, fails at tt without it.

The first dac_levels run found the first two integrations after the start of the simulation short by 63 % and 2.6 %. The switched-capacitor CMFB of ota_int1 and the generator start from the operating point that ngspice finds with every phase held, which is not their clocked steady state. The dac_levels bench now releases reset twice before the first measured code. The modulator bench discards 16 clocks and was not affected.

In the dac_levels bench, measures of a differential voltage `v(x1p,x1n)` failed because the deck saves only a few nodes, and ngspice looks such a pair up as a vector of its own. Differential probes (a unity VCVS on a node of the bench) now carry x1, Vr and the half level.

The generator's level was 0.09 % of Vr high at tt in the modulator, 400.69 mV for Vr = 799.81 mV, while the halfref bench with PWL phases read 399.97 mV. Giving the generator references of its own did not change it. In the PWL bench, delaying each true phase line by 0.15 ns behind its complement, as the sequencer's drivers do, moved the level to 400.88 mV, and the s3 pair alone did it (400.87 mV). At the end of step 2 the leading s3_b opens the pfet halves of every step 2 switch while the nfet halves still conduct. The p-side C2 plate (on vrefp, carried by its pfet) floats first and takes the injection of its pfet, while the loop is still closed through the nfet halves of the C3 and C4 feedback switches, so the OTA moves charge onto C4. C4 floats through step 3 and keeps that charge, which enters the level. The fix is an early s3 (s3e, four delay cells ahead of s3) that drives only C4's feedback switches, so C4 is let go first. With it the PWL bench with the skew reads 399.98 mV, and the dac_levels deck reads the level at 399.97 mV for Vr = 799.98 mV at tt. The row halfref_hold_lead holds s3e at least 1 ns ahead of s3_b.

The redraw of bias_gen and int1_network broke three patches of tests/faults (no_startup, half_switch_narrow, miswired_vrefn), because a patch matches the schematic's text, coordinates included, and the sheets were drawn anew. Each patch was made again from the new sheet with the same device or label change, and each gives the same faulty netlist as the old patch on the old sheet (sorted device lines compared). A redraw must come with its patches.

The bench's figure at tt in low-power mode carried slips of the sequencer. Its mean error read 0.559 % of full scale in every CI run since 927c5f5, against 0.04 to 0.18 % at the other corners and modes, with a fitted leak of 0.54 % a clock. A rerun of that bench (`signoff sim signoff/modulator.toml modulator --corner tt --at lp=1 --samples 0`, with x2, vh and the CMFB gate line saved as well) showed fs_clk periods of 0.5 and 1.5 of a period after release, where the Johnson counter skipped and repeated a slot, and four clocks of the mean (58, 78, 146 and 214) whose step on x1 was off its code's by more than 2 mV. In tt sample 2 in fast mode two clocks (25 and 39) were off, which is the leak of 0.53 % the same runs fitted there. The sequencer bench, at a 50 ps step, counts every period, so we read these slips as the deck's solution at its maximum step of tclk/5 and its trtol of 10, not as the circuit's. The bench that starts from one reset with the gate lines tied (Modulator bench) reads no clock off by 2 mV in any of its eight runs, and 0.115 % at tt with lp, although fs_clk read intervals of 0.75 of a period in three of them (tt in both modes, ss_cold in fast mode) and one of 1.5 among the settling clocks of tt sample 2, which were not traced. A slip can still come in any run, because where it falls depends on the whole trajectory, so a mean error or gap that jumps between runs of one corner should first be checked for fs_clk periods other than one. The same kind of slip came in a copy of the dac_levels deck with another start, at ss_cold with lp (DAC level bench); that deck has the same maximum step of tclk/5.

Taking the logic out of the whole-modulator deck changed the mismatch of every analog block in samples 1 and 2. ngspice draws each device's mismatch in the order in which it expands the netlist, and the sequencer was the second instance of sd_modulator, so with 358 fewer of its transistors in the deck every later device took another draw: ota1_offset_mv read -0.522 and -1.288 mV in place of 1.063 and 0.886 mV. The sequencer is now the last instance of spice/sd_modulator.sp, so the analog draws no longer depend on the logic's netlist, and the transistor sequencer and the replay read the same offsets and currents in each sample (Simulation time). The samples are new draws against every run before this order; the nominal runs did not move (the transistor deck read the CI run's tt fast-mode mean error to the printed digit).

The same runs found a fault in the step fit of the bench's model comparison. At ss_cold in fast mode, ff_hot with lp and in tt sample 2 the fit read a leak of 10 to 25 % a clock and model_gap_pct 1.2 to 3.2 %. Each run had a code that came fewer than the fit's 8 times (code +2 two to four times): the fit gave that code no step of its own but kept its clocks, so their whole step fell on the gain term. The fit now leaves out the clocks of such a code (tests/test_modulator_bench.py has the case), and the same waveforms then read a leak of 0.01 to 0.03 % a clock and gaps of 0.16 to 0.24 %. None of the eight runs of the CI run of da9d790 had a code other than 0 and +1 in its 256 measured clocks (read from their raw files), so none had hit it.

The replay's first check refused the recording whenever the two recorded fs clocks differed anywhere by more than 2 % of vccd. On edges of 6 V/ns that is 6 ps, under the recording's own scatter, and every recording at the tolerance of 1 failed it (e1 0.19 V apart at tt). The check now compares the times at which each node crosses vccd/2 in the two clocks. At 50 ps it refused the ss_cold fast-mode run in the CI run of 40b2228 (e1's falling edge 82.526 against 82.475 ns after the quiet point, 51 ps apart), so dc_mean and model_agreement had no value there and modulator.toml ended SIGNOFF FAIL; the limit is now 100 ps, a third of the 0.3 ns by which the transistor deck's own edges moved. That change has not been through a CI run.

## Where the DAC error comes from

The old note blamed a dip of the half level while p1e_b rises, but a dip would make the ±1 codes small, and at tt they read large. Scratch copies of the dac_levels deck of the CI run of 39fd41e (generator extracted, reltol 3e-4, KLU) separate the two sides. The probe copy saves the Cd1 plates (cdp - cdn), the far plates (farp - farn) and the half level, and reads them where p1e crosses vccd/2 on its way down, which is when the far-plate nfet lets go of the charge. The stiff copy also disconnects the generator's outputs from vhp and vhn and drives them from 1.0839 V and 0.6839 V through 10 ohm with 1 nF, so every generator-side cause is gone. Each figure below is the mean over the two places of a code in the sequence, in % of Vr.

| Run | vh at p1e, minus Vr/2 | vh 0.2 ns before p1e_b leaves vss, minus Vr/2 | far plates at p1e, v = -1 / -2 | sampled Cd1 voltage minus its level, v = -1 / -2 | error_pct (dac_linearity) |
|---|---|---|---|---|---|
| tt fast, generator | +0.143 | -0.019 | +1.23 / +0.81 mV | -0.13 / -0.27 | 0.079 |
| tt fast, stiff vh | -0.001 | 0.000 | +1.82 / +0.81 mV | -0.26 / -0.27 | 0.220 |
| tt lp, generator | +0.115 | -0.011 | +1.42 / +0.76 mV | -0.08 / -0.28 | 0.053 |
| tt lp, stiff vh | 0.000 | 0.000 | +1.71 / +0.76 mV | -0.27 / -0.28 | 0.211 |
| ff_hot fast, generator | +0.178 | -0.007 | +0.79 / +0.77 mV | -0.04 / -0.39 | 0.086 |
| ff_hot fast, stiff vh | 0.000 | 0.000 | +1.93 / +0.77 mV | -0.03 / -0.38 | 0.018 |

Two things come out of it. The generator's output is not held through the edge. Before p1e_b moves the plates sit on their levels within 0.02 %, but by the time the far plate opens the half level has risen by 1.1 to 1.4 mV (0.11 to 0.18 %), so a rise, not a dip, as the review said. The integrator side has an error of its own. With a stiff vh the sampled Cd1 voltage of every nonzero code is too large by about the same amount (0.26 to 0.28 % at tt for both v = ±1 and ±2), while the v = 0 codes are right within 0.002 %. An error that does not scale with the level is what the endpoint fit turns into a ±1 error, and at tt it is 0.22 % with the stiff source. At the same instant the far plates are 0.8 to 1.9 mV apart for nonzero codes and 0.02 mV apart for v = 0, so the far-plate switch is still carrying charge that depends on the code when it opens. At tt the two effects partly cancel, which is why the circuit reads 0.079 % there and would read more with either one removed. At ff_hot the integrator side is small (0.018 % with the stiff source) and the generator's rise sets the error. A first try at the edge order was run on copies of the same decks, with 4 and 7 more delay cells between the early and late taps of the phase 1 line (p1 and p1_b later than p1e, the generator's phases with them). error_pct went from 0.080 to 0.078 and 0.074 % at tt and from 0.086 to 0.071 and 0.067 % at ff_hot, but from 0.006 to 0.022 and 0.029 % at ss_cold, all in fast mode, so the delay alone is not the repair. So both sides have to be mended. The generator needs a lower impedance at vh through the p1e and p1 edges, and the far-plate turn-off must stop depending on the code (for example a far-plate switch with matched impedance on both sides, or a longer gap between p1e and p1 so the plates have settled before the far plate opens).

The integrator side follows the edge order, and the sequencer now drives p1e straight from the early tap with a buf_8, and p1e_b with an inv_4, in place of p1e through one inv_2 behind p1e_b (doc/sequencer.md). In the CI run of 927c5f5 the dac_levels deck reads error_pct 0.032 / 0.023 % at tt, 0.013 / 0.010 % at ss_cold and 0.017 / 0.007 % at ff_hot (fast / lp), against 0.075 / 0.045, 0.004 / 0.024 and 0.078 / 0.123 % before, with wrong_codes 0, so only tt misses the row's 0.02 %. The same sequencer had been tried on an earlier circuit (commit f49a407, a CI run stopped after 57 minutes), where model_gap_pct read 1.608 % at ss_cold in fast mode. On the present circuit that run reads 0.064 %, and the eight whole-modulator runs read model_gap_pct 0.04 to 0.18 %. They read mean errors of 0.04 to 0.56 % of full scale, though, against 0.01 to 0.31 % before, and at tt with lp and in tt sample 2 the step fit finds a leak of 0.53 and 0.54 % a clock, against 0.01 to 0.04 % in the other runs. Those two came from slips of the sequencer in the deck (Design failures); the bench that starts from one reset reads 0.115 % at tt with lp and a leak of 0.02 to 0.04 % a clock in every run. p1e now rises 1.78 ns after p2 falls at tt (3.87 ns before), while the complement p2_b is still on its way up, so the far plates may reach vcm before integrator 1's phase 2 switches are fully off. That is not traced yet. A p1e that rises from the late tap and falls from the early one would keep the old gap at the rise.

## Open

dac_linearity is met at ss_cold and ff_hot and not at tt, 0.032 / 0.023 % in fast / low-power mode in the CI run of 927c5f5, since p1e lets go of the far plates first. At ff_hot in fast mode it reads 0.0167 %, 0.0033 % under the limit, which is more than the 0.0024 % by which reltol 3e-4 moved any code against 1e-4 (below), so the deck stays at 3e-4. The history of the row follows. The dac_levels deck ran at reltol 1e-4, because at the default 1e-3 the level read for one code moved from one occurrence to the next by more than the row's limit (a scratch copy at 1e-4 read 0.13 % at tt where the deck at 1e-3 read 0.016 %). With the generator's phase-1 switches as single native nfets (doc/halfref.md) and the deck at 1e-4, `signoff sim signoff/modulator.toml dac_levels --corner tt,ss_cold,ff_hot` on the schematic gives:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| error_pct (dac_linearity) | 0.049 | 0.010 | 0.087 | 0.02 max |
| wrong_codes (dac_levels) | 0 | 0 | 0 | 0 max |
| vh_error_pct | 0.0054 | 0.0039 | 0.0071 | |
| vh_loaded_error_pct | 0.0052 | -0.0063 | 0.0069 | |

Since the review of the drawn generator both rows run at lp 0 and 1. Low-power mode, `signoff sim signoff/modulator.toml dac_levels --corner tt,ss_cold,ff_hot --at lp=1` with the generator extracted (this round, not a CI run): error_pct 0.052 % at tt, 0.024 % at ss_cold, 0.135 % at ff_hot, wrong_codes 0 at each. So the DAC misses in low-power mode as in fast mode, and at ff_hot by more.

The v = 0 and ±2 codes sit on their levels, and the half level held just before phase 1 ends is right, so the error sits on the ±1 codes. An earlier note read a dip of the half level of 0.5 mV at tt and 1.1 mV at ff_hot while p1e_b rises, in scratch copies that printed the level every clock, and took it for the far-plate switches kicking the Cd1 plates. That account does not hold, because a dip would make the ±1 codes small. The probe and stiff-source runs in the section above find the level rising through the edge, and an error of the integrator side of its own. A sequencer with stronger phase-1 drivers and p1 four cells after p1e (branch work of that round, not taken) made tt worse (0.13 % against 0.055 % at reltol 1e-4).

With the generator extracted (`signoff sim signoff/modulator.toml dac_levels --corner tt` and `--corner ff_hot`, one core each) the worst code reads 0.0916 % at tt and 0.0729 % at ff_hot at reltol 1e-4. The ±1 codes are too large at tt and too small at ff_hot, so the kick changes sign between the corners. The same runs at reltol 3e-4 read 0.0908 % and 0.0724 %, with every code within 0.0024 % of Vr of the 1e-4 run, in 58 % and 62 % of the CPU time (651 against 1127 s at tt, 634 against 1029 s at ff_hot). The deck now runs at 3e-4 to keep CI within its time, and should go back to 1e-4 once the worst code comes near the limit.
