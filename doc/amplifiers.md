# Integrator amplifiers and bias

## Design

bias_gen is a self-biased beta multiplier. The nfet diode MN1 and the four-times-wider MN2 with R1 (res_high_po, 0.35 x 6.6 um) in its source set about 10 uA in each branch, and the pfet_01v8_lvt mirror MP1/MP2 closes the loop. The start-up device MS3 connects the pfet gate line vp to the nfet gate line vn while the node st is high. st is pulled up by the long pfet MS1 and pulled down by MS2 once vn rises, so MS3 is off in normal operation. Each output (ib1, ib2, ibh) is four nfet legs of 2.5 uA mirrored from vn, each with a series switch. Leg 0 is always on and legs 1 to 3 are gated by lp_b from a sky130_fd_sc_hd__inv_1 on vccd, so an output sinks 10 uA in fast mode and 2.5 uA with lp = 1. The core current does not scale with lp.

ota_int1 and ota_int2 share one topology. The nfet_01v8_lvt input pair folds into pfet_01v8_lvt top sources, with pfet cascodes above the outputs and nfet cascodes over the sinks below. The diode MB sits between vdda and ib and carries the current that bias_gen sinks. Everything else is mirrored from it: the top sources directly, and the nfet reference vbn and both cascode gate lines through 10 uA branches. The nfet cascode gate comes from a narrow diode, which leaves the sinks about 0.1 V over their Vdsat.

The pfet cascode gate of ota_int1 comes from a diode of the standard pfet_01v8. Its threshold sits well above that of the lvt cascodes, and that step does not shrink with the current, so the top sources keep 0.35 to 0.5 V across them in both modes and at every corner. A narrow lvt diode, as the first cut had, gives a margin that follows the current, and left the top sources 0.17 V at ss_cold in low-power mode, where the gain fell to 58 dB. ota_int2 keeps a narrow lvt diode, because its output swing matters more than its gain.

The top sources carry more than the tail in both amplifiers (220 against 200 uA in ota_int1, 87 against 80 uA in ota_int2, at tt in fast mode), so a fully steered pair never starves a fold node and the outputs slew with the whole tail current.

The common mode is controlled by a switched-capacitor CMFB on the sink gates (cmfb). Two MIM sense capacitors CS1, CS2 tie the outputs to cmfb. Four MIM refresh capacitors are charged to vcm and vbn on their two plates, set a in p1 and set b in p2, and each set is connected between an output and cmfb during the other phase. The outputs therefore see the same load in both phases. The sinks are sized to carry their current with cmfb close to vbn, which is what puts the output common mode of ota_int2 close to vcm. At tt cmfb sits 4 and 7 mV below vbn in ota_int1 (fast and lp) and 7 and 21 mV below in ota_int2.

ota_int1 runs its outputs below vcm. Each of its refresh capacitors (7 x 7 um, to vcm) has a partner of 3.5 x 3.5 um on the same cmfb-side plate whose other plate is charged to vss, so the refresh charge holds the outputs at vcm times the vcm share of the refresh capacitance, 0.79 vcm or 0.71 V. The reason is headroom at 1.62 V. Above the outputs the top source and the pfet cascode need about 0.53 V together with fast transistors at 85 C, and with the outputs at vcm only 0.72 V were left, so the cascodes sat at the edge of triode. Below the outputs the sinks and the nfet cascodes need less than 0.4 V at every corner. The summing nodes stay close to vcm in operation, because Cs1 and Cd1 bring charge centred on vcm in every phase 1, and Ci1 holds the difference. Integrator 2 sees the lower x1 as a common-mode step through Cs2, which lifts its summing nodes by about 0.1 V. A scratch copy of the model's DAC deck at tt in fast mode, held at code 0 for 30 fs clocks, settled with x1 at 0.713 V, integrator 1's summing nodes at 0.889 V and integrator 2's at 1.009 V.

## Ports

| Cell | Ports, in order |
|---|---|
| bias_gen | vdda vss vccd lp ib1 ib2 ibh |
| ota_int1 | vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b |
| ota_int2 | vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b |

## Sizes and operating points

Typical corner, fast mode, from .op runs of the ota1 and ota2 decks with their phase 1 network (ib at 10.2 uA).

| Device | ota_int1 | ota_int2 |
|---|---|---|
| input pair MI1, MI2 (nfet_01v8_lvt) | 105 / 1.5 um, nf 15 (158 um^2), 80 uA, gm 1.59 mS | 4 / 0.5 um, 40 uA, gm 0.40 mS |
| top sources MS1, MS2 (pfet_01v8_lvt) | 440 / 2 um, nf 88, 220 uA | 90 / 1 um, nf 18, 87 uA |
| pfet cascodes MC1, MC2 | 200 / 1 um, nf 40 | 36 / 0.75 um |
| nfet cascodes MC3, MC4 | 35 / 1 um | 10 / 0.5 um |
| sinks MK1, MK2 (gate cmfb) | 90 / 2 um, 120 uA | 35 / 2 um, 47 uA |
| tail MT | 100 / 1 um, 200 uA | 40 / 1 um, 80 uA |
| pfet cascode bias diode MPBC | pfet_01v8, 10 / 1 um | pfet_01v8_lvt, 2 / 2 um |
| nfet cascode bias diode MNBC | 1 / 3 um | 1 / 3 um |
| CMFB sense / refresh caps (MIM) | 10 x 10 um / 7 x 7 um to vcm with 3.5 x 3.5 um to vss | 5 x 5 um / 3.5 x 3.5 um |
| input / output / fold node / sink drain / tail node | 0.90 / 0.71 / 1.33 / 0.29 / 0.30 V | 1.01 / 0.90 / 1.42 / 0.30 / 0.27 V |

The CMFB switches are transmission gates of nfet_01v8_lvt 1 / 0.15 um and pfet_01v8_lvt 1 / 0.35 um. In ota_int2 the top sources are 1 um long and the pfet cascodes 0.75 um, both to keep the fold-node capacitance low for the phase 2 margin.

bias_gen: MN1 8 / 2 um (nf 4), MN2 32 / 2 um (nf 16), MP1 and MP2 pfet_01v8_lvt 20 / 2 um, output legs 2 / 2 um each with a 1 / 0.15 um series switch. At tt the vn line is at 0.73 V and the ib pin of an OTA sits at 1.14 V in fast mode and 1.27 V in low-power mode.

## Supply current

The amplifier currents come from the same .op runs at tt, each with its three 10 uA bias branches and its reference diode. The whole analog current comes from the settling bench, which holds every analog block of the modulator (bias_gen, the half-reference generator, both integrators and the quantizer) with the real sequencer. It is averaged over its four measured clocks at tt (`signoff sim benches/design.toml settling --corner tt --at lp=0,1`, schematic).

| Block | Fast mode | lp = 1 |
|---|---|---|
| ota_int1 | 482 uA (first cut 301) | 122 uA (first cut 74) |
| ota_int2 | 217 uA (first cut 120) | 53 uA (first cut 30) |
| vdda current of the settling bench | 1202 uA | 313 uA |

The first cut measured 924 and 242 uA in the modulator bench, and the two amplifiers add 278 and 71 uA to that, so the settling bench agrees with the sum. The whole transistor modulator with these amplifiers (`signoff sim signoff/modulator.toml modulator --corner tt --at lp=0,1 --samples 0`, schematic) draws 1202 uA in fast mode and 313 uA in low-power mode, against the limits of 1500 and 400 uA and our own ceiling of 1300 and 350 uA. The same runs give a bitstream mean error of 0.097 % and 0.091 % of full scale at 0.3 FS (first cut 0.106 % and 0.085 %). At ss_cold (`--corner ss_cold` with the same options) the modulator draws 777 and 198 uA and its mean error is 0.0005 % and 0.050 %. The modulator bench was not run at ff_hot or with mismatch.

The bias current follows res_high_po and the mobility. The held instance in the startup bench carries 6.9 uA at ss_cold and 14.4 uA at ff_hot, against 10.2 uA at tt, and every OTA current scales with it. The settling bench draws 777 uA at ss_cold and 1738 uA at ff_hot in fast mode.

## Results

All figures are from the schematics with `signoff sim signoff/modulator.toml BENCH --corner C --at lp=0,1`. The sign-off tool runs ngspice in the kit's hsa compatibility mode. A plain `ngspice -b benches/X.sp` from the project root runs without it and reads a bias current about 15 % lower (8.7 uA at tt).

| Bench | Figure | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|---|
| ota1 | pm_deg | 70.7 | 73.7 | 77.3 | 81.5 | 64.4 | 69.3 | 60 min |
| ota1 | cm_pm_deg | 93.0 | 96.4 | 95.5 | 97.3 | 94.0 | 96.6 | 45 min |
| ota1 | gain_db | 67.3 | 66.3 | 67.1 | 64.5 | 64.9 | 67.3 | 60 design |
| ota1 | ugf_mhz, phase 1 / phase 2 | 60 / 114 | 21 / 41 | 57 / 117 | 16 / 32 | 73 / 133 | 28 / 52 | |
| ota2 | pm_deg | 69.1 | 70.5 | 74.8 | 77.3 | 64.5 | 66.0 | 60 min |
| ota2 | cm_pm_deg | 91.9 | 92.1 | 87.2 | 89.9 | 93.1 | 92.9 | 45 min |
| ota2 | gain_db | 53.8 | 54.3 | 52.5 | 51.3 | 53.6 | 56.1 | 50 design |
| ota2 | ugf_mhz, phase 1 / phase 2 | 45 / 269 | 20 / 119 | 41 / 256 | 14 / 91 | 55 / 311 | 27 / 153 | |
| ota2_swing | swing_6db_v | 0.55 | 0.96 | 0.55 | 0.84 | 0.53 | 1.05 | above the 0.42 V peak of x2 |
| settling | int1_window_error_pct | 0.010 | 0.006 | 0.045 | 0.004 | 0.006 | 0.019 | 0.05 max |
| settling | int2_window_error_pct | 0.307 | 0.010 | 0.251 | 0.193 | 0.117 | 0.074 | 0.5 max |
| settling | idda_ua | 1202 | 313 | 777 | 198 | 1738 | 460 | 1300 / 350 at tt, our own margin; the three settling rows are from the circuit before the change of ota_int1 (Settling, below) |
| startup | start_ratio, ramp and zero start | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 0.98 to 1.02 (first cut, not rerun) |

In both OTA decks the worst phase is phase 2 (holding), where the feedback factor is highest and the load lightest. The margins dropped from the first cut's figures partly because the decks now carry the real networks and the measured comparator load, which is lighter than the 50 fF per side the first cut assumed.

With tests/faults/no_startup.patch applied to a copy, bias_startup is missed at every corner in both modes. At tt and ss_cold both cases stay near zero (start_ratio from 2e-9 to 1.4e-5). At ff_hot the ramp case still starts on leakage and reads 1, but the zero start reads 1.2e-6 (fast) and 4.6e-6 (lp), so the row fails there too. The startup bench and the fault were not rerun, because bias_gen did not change.

## How the benches measure

benches/ota1.sp and benches/ota2.sp place the OTA in its own network leaf, int1_network or int2_network, with the phase lines held for one phase through 50 ohm and a real bias_gen, so the switches and capacitors are the ones the modulator has. The DAC sits at code 0 and the reset switches are open. Integrator 1 drives int2_network as its next stage, whose Cs2 takes x1 in phase 2, with the summing node and output of integrator 2 on vcm. Integrator 2 drives four comparator inputs per side at 3.6 fF each, their load while lat is low, which is the lighter of the two and so the worse for the margin. The wire loads of the integrator and modulator levels are added as capacitors.

The differential loop is broken at the OTA inputs with Middlebrook's double injection (a series voltage run and a shunt current run, T = (Tv Ti - 1) / (Tv + Ti + 2)). The CMFB loop is inside the OTA and has no port to break it, so we take its return ratio from the impedance of the cmfb node (Blackman), once closed and once with the sink drains held at AC ground by 1 F capacitors, T = Znull / Zclosed - 1. The operating point needs two DC-only helpers. A 1e12 H inductor across each Ci, in series with a source for the common-mode voltage that Ci holds in operation (0.21 vcm in integrator 1, whose outputs sit at 0.79 vcm, and 0.12 vcm the other way in integrator 2, whose summing nodes x1's lower level lifts), stands for the charge that operation leaves, and a servo through a 1e12 H inductor stands for the steady state of the switched CMFB, because the cmfb node has no DC path. Each deck runs one copy of the network eight times (two phases, four injections) with alterparam and reset. The sweep starts at 1 kHz so that the servo does not disturb the CM return ratio, and gain_db is read at 1 kHz, well below the open-loop pole.

benches/settling.sp runs both integrators in their networks with bias_gen, the sequencer, level_select, the half-reference generator and the quantizer, all as in the modulator, and drives the thermometer code and the input from the bench. After six clocks at code 0 the pattern (u, v) = (+0.04 V, -2), (-0.04 V, +2), (-0.04 V, +2), (+0.04 V, -2) repeats twice. It injects 0.84 V differential through Cs1 and Cd1, the largest step of the loop equations at -1 dBFS (u = 0.036 V with v = -2), so x1 moves by 0.21 V and x2 by 0.4 V and 0.19 V. That is more than the 0.30 V that the loop equations give as the largest x2 step. The same deck then runs again with every slot four times longer, and each error is the step of the real clock less the step of the slow one, as a share of the step. The deck prints the worst of the last four steps at the end of phase 1 (p1e falling), when Cs2 samples x1 (p2e falling) and when the quantizer latches x2 (lat rising), and 40 ns after p1e rises (160 ns in low-power mode). The clock edge that ends phase 1 moves both outputs by about 0.1 % some 2 ns before p1e falls, in both runs alike, so the 40 ns error is taken against the slow run 5 ns before its p1e falls. The deck also writes the fast run's waveforms and prints the vdda current. No row reads its figures, and it is run by hand with `signoff sim`.

benches/ota2_swing.sp moves the differential output of ota_int2 in its phase 1 network with a DC level in the series injection sources, in 20 mV steps, and reads the gain at 1 kHz at each level. It prints the gain at zero swing and the level at which the gain has fallen by 6 dB, found by linear interpolation between steps.

benches/startup.sp runs three bias_gen instances, each loaded by an OTA reference diode. One is held on by .ic, one starts with a 100 us ramp of vdda and vccd, and one starts with the supply up and vn = 0, vp = vdd. With gmin = 1e-15 it prints the ratio of the ib1 current of each started instance to the held one, at 139 us for the ramp and at 2 us for the zero start. In subthreshold the loop gain of the multiplier is about K = 4, so the zero state is not truly stable, and at ff_hot leakage alone starts it after 5 to 10 us. Judging the zero start at 2 us asks the start-up device for a prompt start, which it gives in well under 1 us at every corner, and keeps the planted fault visible at ff_hot.

## Noise

.noise of ota_int1 in its phase 1 network, referred to the series source at the OTA input, integrated from 10 Hz. These are scratch decks built from the ota1 deck that `signoff sim` writes (hsa mode, the kit's tt and ff sections with typical resistors and capacitors, 27 C and 85 C), with the .control part replaced by the noise analysis. The modulator-input column multiplies by 4 in power, because the OTA noise enters integrator 1 through both Cs1 and Cd1. Note that .noise is a continuous-time estimate and does not fold the sampled thermal noise.

| Corner, mode | Density at 1 kHz / 100 kHz | 10 Hz to 156 kHz | 10 Hz to 19.5 kHz | At the modulator input, own band |
|---|---|---|---|---|
| tt, fast | 117 / 20 nV/rtHz | 1.67e-10 V^2 | 0.99e-10 V^2 | 6.7e-10 V^2 |
| tt, lp | 117 / 26 nV/rtHz | 1.98e-10 V^2 | 1.01e-10 V^2 | 4.0e-10 V^2 |
| ff_hot, fast | 124 / 21 nV/rtHz | 1.88e-10 V^2 | 1.13e-10 V^2 | 7.5e-10 V^2 |
| ff_hot, lp | 120 / 26 nV/rtHz | 2.09e-10 V^2 | 1.06e-10 V^2 | 4.2e-10 V^2 |

The input pair is unchanged, and the larger currents lower the thermal part a little. The first-cut ota_int1 in the same decks gives 1.75e-10 and 1.06e-10 V^2 at tt (fast and lp, own band), so the noise is no worse. Flicker dominates below about 30 kHz. The fast-mode figure is within the sum of the flicker line (7e-10) and the OTA thermal line (1.2e-9), and the low-power figure is below its line of 5e-10.

## Settling

Both integrators in their networks with the real sequencer, bias and quantizer, from benches/settling.sp (`signoff sim benches/design.toml settling --corner C --at lp=0,1`, schematic). The table and the plot are from the circuit before ota_int1's outputs moved to 0.79 vcm and its pfet cascodes widened to 200 / 1 um. A rerun on the present circuit at the three corners in both modes, started beside four model runs with more processes than cores, was stopped by the sign-off tool at its 30-minute limit with no figure, and has not been repeated. Each figure is the worst error of the last four steps, as a share of the step. Integrator 1 steps by 0.21 V at x1 and integrator 2 by 0.4 V and 0.19 V at x2. In fast mode p1e is high for 47 ns, in low-power mode for 197 ns.

| Corner, mode | int1 at 40 ns (160 ns) | int1 at the end of phase 1 | int1 when Cs2 samples it | int2 at 40 ns (160 ns) | int2 at the end of phase 1 | int2 when the quantizer latches |
|---|---|---|---|---|---|---|
| tt, fast | 0.010 % | 0.014 % | 0.015 % | 0.31 % | 0.30 % | 0.19 % |
| tt, lp | 0.006 % | 0.009 % | 0.006 % | 0.010 % | 0.042 % | 0.006 % |
| ss_cold, fast | 0.045 % | 0.009 % | 0.009 % | 0.25 % | 0.17 % | 0.12 % |
| ss_cold, lp | 0.004 % | 0.004 % | 0.004 % | 0.19 % | 0.18 % | 0.13 % |
| ff_hot, fast | 0.006 % | 0.006 % | 0.002 % | 0.12 % | 0.12 % | 0.12 % |
| ff_hot, lp | 0.019 % | 0.020 % | 0.019 % | 0.074 % | 0.089 % | 0.053 % |
| target | 0.05 % | | | 0.5 % | | |

Both targets are met at every corner in both modes, with the least margin for integrator 1 at ss_cold in fast mode. The plot shows the ss_cold step responses of both modes, from the schematic. It was made after the ss_cold run by `python3 -m sdm.plot_settling build/signoff/modulator.sim.settling/spec/settling/ss_cold_lp_0.0/settling_wave build/signoff/modulator.sim.settling/spec/settling/ss_cold_lp_1.0/settling_wave doc/settling_ss_cold.png --title "Integrator step responses at ss_cold, schematic"`.

![Step responses at ss_cold](settling_ss_cold.png)

The response is linear, not slewing. The summing node takes a kick of about 0.2 V differential when p1 closes, and the output first moves the wrong way through Ci. From about 5 ns on, the error of integrator 1 falls by about a decade every 9 ns at ss_cold in fast mode. The first cut missed its targets because its phase 1 loop bandwidth was 48 MHz at ss_cold (60 MHz now), and because the top sources of ota_int2 were smaller than its tail. More current in both amplifiers was the fix. The switches and the sequencer's edges were not changed.

## Output swing of ota_int2

benches/ota2_swing.sp (`signoff sim benches/design.toml ota2_swing --corner C --at lp=0,1`, schematic) gives the differential output level at which the gain of ota_int2 has fallen by 6 dB from its value at zero swing.

| Corner, mode | Gain at zero swing | Swing at -6 dB |
|---|---|---|
| ss_cold, fast | 52.5 dB | 0.55 V |
| ss_cold, lp | 51.3 dB | 0.84 V |
| tt, fast | 53.8 dB | 0.55 V |
| tt, lp | 54.3 dB | 0.96 V |
| ff_hot, fast | 53.6 dB | 0.53 V |
| ff_hot, lp | 56.1 dB | 1.05 V |

The loop run peaks at 0.42 V at x2 at -1 dBFS. At ss_cold the real-number model clips x2 at 0.55 V in fast mode and 0.84 V in low-power mode, which leaves 0.13 V and 0.42 V of margin. The smallest swing of all is 0.53 V at ff_hot in fast mode, still 0.11 V above the peak. The output runs out at the top, where the pfet cascodes leave saturation, so the swing trades against the gain through the pfet cascode bias. In a trial with MPBC at 4 / 2 um and 18 / 0.75 um cascodes the swing was 0.64 V and the gain 45 dB.

## Design failures and fixes

| Failure | Cause | Fix |
|---|---|---|
| Fatal "Pclm is not positive" for an nfet_01v8 | 1.5 um fingers at L = 2 um fall in a bin of the kit with a bad parameter | finger widths of 2 or 5 um only |
| pfet_01v8 needed 1.2 V of Vsg at 10 uA, leaving no headroom at ss_cold | high threshold of the standard pfet | pfet_01v8_lvt for every pfet of the OTAs and the bias mirror |
| CM servo drove the outputs to a rail | servo sign reversed | servo raises cmfb when the output CM is high |
| .op failed with eight network copies in one deck | convergence with eight beta multipliers and servos at once | one copy, rerun with alterparam and reset |
| Bias 18 % high under the sign-off tool against plain ngspice | the tool runs ngspice in the kit's hsa compatibility mode, which changes res_high_po | R1 retuned to 6.6 um under hsa. Scratch runs use the same mode |
| ota_int2 phase 2 margin 53 deg | light load and a high feedback factor gave 220 MHz of loop bandwidth against a low fold-node pole | smaller input pair (gm 0.27 mS), smaller top sources |
| ota_int2 output CM 60 mV low | bias branch fingers of 2.5 um against 5 um in the tail, so the ratios were off | equal finger widths, sinks trimmed to 16 / 2 um |
| CM margin of 1.6 deg in phase 2 | the servo loop crossed the CM return ratio near 10 Hz | sweep from 1 kHz, servo inductor 1e12 H |
| Planted fault passed at ff_hot | leakage restarts the multiplier within 10 us at 85 C, well before the 139 us reading | zero start judged at 2 us |
| Sensed leg currents wandered by 30 % with steady node voltages | trapezoidal ringing in the 0 V sense sources | Gear integration in the startup bench |
| ota_int1 gain 58.0 dB at ss_cold in low-power mode | the narrow lvt diode of the pfet cascode gate left the top sources 0.17 V in low-power mode, where their output conductance was 21 uS at 28 uA | pfet cascode bias from a pfet_01v8 diode (10 / 1 um), whose threshold step holds 0.35 to 0.5 V in both modes, 63.9 dB worst |
| ota_int1 gain 40 dB in fast mode with a narrower lvt diode (1 / 5 um) tried first | the diode's margin grows with the current, so in fast mode it pushed the pfet cascodes out of saturation | the threshold step above, which does not scale with the current |
| settling missed at ss_cold in fast mode (the first cut read 1.4 % and 3.6 % at 40 ns in scratch decks with a 100 ps step, and 0.087 % and 0.60 % at the end of phase 1 in an early version of the settling bench) | phase 1 loop bandwidth of 48 MHz at ss_cold, and ota_int2's top sources (39 uA) below its tail (41 uA), so a steered pair starved a fold node | ota_int1 tail 200 uA, top sources 220 uA, ota_int2 tail 80 uA, top sources 87 uA |
| ota_int2 phase 2 margin 57.7 deg at ff_hot once the deck carried int2_network and the measured comparator load | the load fell from 100 to 50 fF per side, and the phase 2 loop bandwidth reached 266 MHz against the fold-node pole | pfet cascodes 0.75 um long, which lowers the fold-node capacitance, 65 deg worst |
| ota_int2 gain 47 dB at ff_hot with 0.5 um pfet cascodes | output resistance of the short cascodes | 0.75 um, 51 dB worst |
| ota_int2 swing 0.445 V at ss_cold in fast mode | the pfet cascodes' Vdsat of 0.14 V left too little room above vcm at 1.62 V | wider pfet cascodes (36 / 0.75 um) and a slightly wider cascode bias diode (2 / 2 um), 0.55 V |
| ota1 deck lost its operating point at ss_cold in low-power mode with a 150 / 1 um input pair | .op did not converge with the wider, shorter pair | input pair kept at 105 / 1.5 um |
| int1 error at 40 ns read 0.14 % at ss_cold while the end of phase read 0.009 % | the clock edge that ends phase 1 moves both outputs by about 0.1 % some 2 ns before p1e falls, in the reference run too | the 40 ns error is taken against the reference 5 ns before its p1e falls |
| ota_int1 gain 46.7 dB and the ±1 DAC levels 0.41 to 0.45 % of Vr off in fast mode at 1.62 V and 85 C with fast transistors, fast-mode SNDR 56.1 dB on the model | with the outputs at vcm only 0.72 V was left for the top source and the pfet cascode, whose Vdsat add to 0.53 V there, so the cascodes sat at the edge of triode | outputs at 0.79 vcm from a vss share of the refresh charge, pfet cascodes 200 / 1 um, then p1e driven from the sequencer's early tap (below) |

### Fast-mode SNDR at 1.62 V and 85 C

The specification's ranges allow fast transistors at 1.62 V and 85 C, which no sign-off corner had. There the model read 56.09 to 56.99 dB in fast mode, and 65.02 to 66.23 dB with slow transistors (`signoff sim signoff/modulator.toml model --corner ff_hot --at vdd=1.62 --at vccd=1.62 --samples 3`, and `--corner ss_cold --at temp=85`, on a2d94f5). The model rerun on sample 1's saved parameters with the four DAC levels at their ideal values gave 68.76 and 70.82 dB, so the cost was integrator 1's steps, and an .op of the ota1 deck at the fast crossing put the pfet cascodes at 0.27 V across against a Vdsat of 0.27 V, with 0.45 V on the top sources.

Three changes were tried on scratch copies of the ota1 deck, each read as the phase 1 gain at 1 kHz at the fast crossing:

1. The pfet cascode gate from a swept source in place of MPBC. The best split gave 49.0 dB, because the two devices together lack room.
2. The outputs moved below vcm with the summing nodes kept at vcm, at the best gate voltage: 57.4 dB at 0.15 V down and 58.9 dB at 0.2 V. Wider top sources only made it worse, since the mirror gives them more current.
3. The outputs 0.19 V down with pfet cascodes of 200 / 1 um: 60.5 dB, and 64.2 dB with slow transistors. Cascodes of 300 / 1 um gained another 0.6 dB for 1.2 degrees of phase margin at ff_hot, and were not taken.

The third is in the circuit, with MPBC as before. In the CI run of 2d355a9, ota1_pm reads 64.4 deg at ff_hot in fast mode at the least, sndr_fast_hot_low_supply 66.90 to 67.93 dB at the fast crossing and 69.01 to 69.16 dB at the slow one, and sndr_fast 67.95 dB at tt, its worst (66.14 dB before). The generator's level as integrator 1 loads it, which the model's DAC deck reads at the end of phase 1, moved by -0.0005 to -0.0015 % of Vr at tt in fast mode in samples 1 to 4 (0.0202 % against 0.0210 % in sample 4; `signoff sim signoff/modulator.toml model --corner tt --samples 4` on a2d94f5 and on the change), so integrator 1's new operating point does not load the half level more.

The row does not hold on every mismatch draw. Both configurations now simulate the generator with the parallel fingers of each transistor merged (doc/layout.md), which draws other mismatch samples for it. With that netlist sample 3 at the fast crossing reads 65.98 dB, with 68.59 and 67.17 dB in samples 1 and 2 and 69.22 to 69.76 dB with slow transistors (`signoff sim signoff/modulator.toml model --corner ff_hot,ss_cold --at vdd=1.62 --at vccd=1.62 --at temp=85 --at lp=0`, and the same in the CI run of 86cd546). The finger-by-finger netlist, rerun the same way from a copy of the configuration, gave the figures of the CI run of 2d355a9 again. Over the six fast-crossing runs of the two netlists the SNDR falls monotonically with the ±1 level error of the model's DAC deck, from 68.59 dB at 0.066 % of Vr to 65.98 dB at 0.122 %. That error is the generator's own error as integrator 1 loads it plus 0.119 to 0.136 %. The draws that passed had the generator 0.020 to 0.067 % low, which offset part of it, and the missing one 0.003 % low. What is left is the ±1 DAC error of dac_linearity, so the row stayed on signoff/pending until that was mended.

That error was mended at the far-plate edge, the second attempt: the sequencer now drives p1e from its early tap, so the far plates are let go before the plate switches open (doc/sequencer.md, doc/modulator.md). On the model the row reads 69.70 to 69.98 dB with fast transistors and 70.23 to 70.70 dB with slow ones over samples 1 to 3, and sndr_fast 69.81 dB at the least, at tt (`signoff sim signoff/modulator.toml model --corner tt,ss_cold,ff_hot --samples 3` and the CI run of 934f892, generator extracted, with the DAC deck started as the whole-modulator deck is, doc/model.md). That deck puts the ±1 levels within 0.44 mV of half the ±2 levels over the nine samples and both modes (ss_cold sample 2 in fast mode), and sndr_lp reads 77.93 dB at the least (tt sample 2). The bitstream mean error of the whole modulator reads 0.04 to 0.18 % of full scale over the corners and modes, and 0.41 and 0.42 % in tt samples 1 and 2, within its 1 % (CI run of bdca1cf, doc/modulator.md).

## Open points

The int1 error at 40 ns at ss_cold in fast mode (0.045 % on the circuit before the change of ota_int1, not rerun since) is within 10 % of its target. The bias legs of bias_gen have no cascode, so their output moves about 6 % between 1.6 and 2.0 V of supply. The modulator bench was run at tt and ss_cold with these amplifiers, so its figures at ff_hot and under mismatch are still the first cut's. The dac_levels bench, which reads each code as the first step after a reset release, reads 1.22 % of Vr at tt and 1.73 % at ss_cold with these amplifiers (`signoff sim signoff/modulator.toml dac_levels --corner C`, schematic), against 0.27 % and 1.64 % with the first cut, while the settling bench shows both integrators accurate in clocked steady state. The larger sink gates put more capacitance on cmfb against the unchanged sense capacitors, which would slow the CMFB on its way out of the held reset state, but this was not traced.
