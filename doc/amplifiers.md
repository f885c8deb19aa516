# Integrator amplifiers and bias

## Design

bias_gen is a self-biased beta multiplier. The nfet diode MN1 and the four-times-wider MN2 with R1 (res_high_po, 0.35 x 6.6 um) in its source set about 10 uA in each branch, and the pfet_01v8_lvt mirror MP1/MP2 closes the loop. The start-up device MS3 connects the pfet gate line vp to the nfet gate line vn while the node st is high. st is pulled up by the long pfet MS1 and pulled down by MS2 once vn rises, so MS3 is off in normal operation. Each output (ib1, ib2, ibh) is four nfet legs of 2.5 uA mirrored from vn, each with a series switch. Leg 0 is always on and legs 1 to 3 are gated by lp_b from a sky130_fd_sc_hd__inv_1 on vccd, so an output sinks 10 uA in fast mode and 2.5 uA with lp = 1. The core current does not scale with lp.

ota_int1 and ota_int2 share one topology. The nfet_01v8_lvt input pair folds into pfet_01v8_lvt top sources, with pfet cascodes above the outputs and nfet cascodes over the sinks below. The diode MB sits between vdda and ib and carries the current that bias_gen sinks. Everything else is mirrored from it: the top sources directly, and the nfet reference vbn and both cascode gate lines through 10 uA branches. The cascode gates come from narrow diodes, so the top sources and sinks keep about 0.1 V of margin over their Vdsat.

The common mode is controlled by a switched-capacitor CMFB on the sink gates (cmfb). Two MIM sense capacitors CS1, CS2 tie the outputs to cmfb. Four MIM refresh capacitors are charged to vcm and vbn on their two plates, set a in p1 and set b in p2, and each set is connected between an output and cmfb during the other phase. The outputs therefore see the same load in both phases. The output common mode settles within about 30 mV of vcm, because the sinks need a gate voltage slightly different from vbn.

## Ports

| Cell | Ports, in order |
|---|---|
| bias_gen | vdda vss vccd lp ib1 ib2 ibh |
| ota_int1 | vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b |
| ota_int2 | vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b |

## Sizes and operating points

Typical corner, fast mode, from the transient and .op runs described under Results.

| Device | ota_int1 | ota_int2 |
|---|---|---|
| input pair MI1, MI2 (nfet_01v8_lvt) | 105 / 1.5 um, nf 15 (158 um^2), 60 uA, gm 1.09 mS | 4 / 0.5 um, 20 uA, gm 0.27 mS |
| top sources MS1, MS2 (pfet_01v8_lvt) | 260 / 2 um, 130 uA | 40 / 1 um, 39 uA |
| pfet cascodes MC1, MC2 | 60 / 1 um | 15 / 1 um |
| nfet cascodes MC3, MC4 | 10 / 0.5 um | 5 / 0.5 um |
| sinks MK1, MK2 (gate cmfb) | 50 / 2 um, 69 uA | 16 / 2 um, 18.5 uA |
| tail MT | 60 / 1 um, 121 uA | 20 / 1 um, 41 uA |
| CMFB sense / refresh caps (MIM) | 10 x 10 um / 7 x 7 um | 5 x 5 um / 3.5 x 3.5 um |
| fold node / sink drain / tail node | 1.41 V / 0.27 V / 0.33 V | 1.40 V / 0.31 V / 0.23 V |

The CMFB switches are transmission gates of nfet_01v8_lvt 1 / 0.15 um and pfet_01v8_lvt 1 / 0.35 um. In ota_int2 the top-source unit is 10 / 1 um rather than 20 / 2 um, which lowers the fold-node capacitance and helps the phase 2 margin.

bias_gen: MN1 8 / 2 um (nf 4), MN2 32 / 2 um (nf 16), MP1 and MP2 pfet_01v8_lvt 20 / 2 um, output legs 2 / 2 um each with a 1 / 0.15 um series switch. At tt the vn line is at 0.73 V and the ib pin of an OTA sits at 1.14 V in fast mode and 1.27 V in low-power mode.

## Supply current

Transient at tt, CMFB clocked, OTAs in unity-gain feedback, averaged over 4 us (scratch deck, not a project bench).

| Block | Fast mode | lp = 1 |
|---|---|---|
| bias_gen core | 20.4 uA | 20.4 uA |
| ota_int1 (with its 10 uA reference) | 301 uA | 74 uA |
| ota_int2 (with its 10 uA reference) | 120 uA | 30 uA |
| ibh leg into the halfref_ota diode | 10.2 uA | 2.6 uA |

The bias current follows res_high_po and the mobility. The held instance in the startup bench carries 6.9 uA at ss_cold and 14.4 uA at ff_hot, against 10.2 uA at tt, and every OTA current scales with it.

## Results

All figures are from the schematics with `signoff sim signoff/modulator.toml BENCH --corner C --at lp=0,1`. The sign-off tool runs ngspice in the kit's hsa compatibility mode. A plain `ngspice -b benches/X.sp` from the project root runs without it and reads a bias current about 15 % lower (8.7 uA at tt).

| Bench | Figure | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|---|
| ota1 | pm_deg | 75.5 | 76.7 | 78.7 | 85.8 | 70.2 | 73.3 | 60 min |
| ota1 | cm_pm_deg | 94.2 | 94.8 | 101.4 | 97.8 | 93.1 | 94.6 | 45 min |
| ota1 | gain_db | 64.5 | 61.4 | 62.7 | 58.0 | 64.4 | 63.1 | 60 design |
| ota1 | ugf_mhz, phase 1 / phase 2 | 47 / 84 | 15 / 27 | 76 / 90 | 11 / 21 | 58 / 101 | 20 / 36 | |
| ota2 | pm_deg | 69.8 | 74.7 | 77.8 | 80.6 | 65.7 | 70.5 | 60 min |
| ota2 | cm_pm_deg | 89.8 | 88.5 | 85.7 | 87.4 | 92.1 | 89.3 | 45 min |
| ota2 | gain_db | 59.6 | 60.4 | 58.6 | 57.1 | 59.1 | 62.3 | 50 design |
| startup | start_ratio, ramp and zero start | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 0.98 to 1.02 |

In both OTA benches the worst phase is phase 2 (holding), where the feedback factor is highest and the load lightest.

With tests/faults/no_startup.patch applied to a copy, bias_startup is missed at every corner in both modes. At tt and ss_cold both cases stay near zero (start_ratio from 2e-9 to 1.4e-5). At ff_hot the ramp case still starts on leakage and reads 1, but the zero start reads 1.2e-6 (fast) and 4.6e-6 (lp), so the row fails there too.

## How the benches measure

benches/ota1.sp and benches/ota2.sp build the integrator network of each phase around the OTA from MIM capacitors and real transmission gates held on or off, with a real bias_gen. Integrator 1 has Cs1 = Cd1 = 1 pF and Ci1 = 4 pF per side and drives Cs2 = 0.5 pF of integrator 2 in phase 2. Integrator 2 has Cs2 = 0.5 pF, Cd2 = 2 x 0.125 pF and Ci2 = 0.5 pF and drives four comparator inputs, taken as 50 fF per side. Wire loads are the estimated capacitors. The DAC plates sit at code 0. The switch sizes in the benches (4 / 8 um and 2 / 4 um) are our guesses and should follow int1_network and int2_network once those are final.

The differential loop is broken at the OTA inputs with Middlebrook's double injection (a series voltage run and a shunt current run, T = (Tv Ti - 1) / (Tv + Ti + 2)). The CMFB loop is inside the OTA and has no port to break it, so we take its return ratio from the impedance of the cmfb node (Blackman), once closed and once with the sink drains held at AC ground by 1 F capacitors, T = Znull / Zclosed - 1. The operating point needs two DC-only helpers. A 1e12 H inductor across each Ci stands for the charge that reset leaves, and a servo through a 1e12 H inductor stands for the steady state of the switched CMFB, because the cmfb node has no DC path. Each deck runs one copy of the network eight times (two phases, four injections) with alterparam and reset. The sweep starts at 1 kHz so that the servo does not disturb the CM return ratio, and gain_db is read at 1 kHz, well below the open-loop pole.

benches/startup.sp runs three bias_gen instances, each loaded by an OTA reference diode. One is held on by .ic, one starts with a 100 us ramp of vdda and vccd, and one starts with the supply up and vn = 0, vp = vdd. With gmin = 1e-15 it prints the ratio of the ib1 current of each started instance to the held one, at 139 us for the ramp and at 2 us for the zero start. In subthreshold the loop gain of the multiplier is about K = 4, so the zero state is not truly stable, and at ff_hot leakage alone starts it after 5 to 10 us. Judging the zero start at 2 us asks the start-up device for a prompt start, which it gives in well under 1 us at every corner, and keeps the planted fault visible at ff_hot.

## Noise

.noise of ota_int1 in its phase 1 network, referred to the series source at the OTA input, integrated from 10 Hz (scratch decks built from benches/ota1.sp, hsa mode, the kit's tt and ff sections with typical resistors and capacitors, 27 C and 85 C). The modulator-input column multiplies by 4 in power, because the OTA noise enters integrator 1 through both Cs1 and Cd1. Note that .noise is a continuous-time estimate and does not fold the sampled thermal noise.

| Corner, mode | Density at 1 kHz / 100 kHz | 10 Hz to 156 kHz | 10 Hz to 19.5 kHz | At the modulator input, own band |
|---|---|---|---|---|
| tt, fast | 120 / 21 nV/rtHz | 1.81e-10 V^2 | 1.06e-10 V^2 | 7.2e-10 V^2 |
| tt, lp | 121 / 27 nV/rtHz | 2.22e-10 V^2 | 1.10e-10 V^2 | 4.4e-10 V^2 |
| ff_hot, fast | 123 / 22 nV/rtHz | 1.94e-10 V^2 | 1.12e-10 V^2 | 7.8e-10 V^2 |
| ff_hot, lp | 123 / 29 nV/rtHz | 2.41e-10 V^2 | 1.15e-10 V^2 | 4.6e-10 V^2 |

Flicker dominates below about 30 kHz. The fast-mode figure includes the OTA thermal noise, so it is within the sum of the flicker line (7e-10) and the OTA thermal line (1.2e-9), but slightly above the flicker line on its own. The low-power figure is below its line of 5e-10.

## Settling

Step of the held phase 1 network, fast mode, with a 100 ps step on the input plates through the switches. The steps are the largest we expect: 0.6 V differential on Cs1 (0.15 V at x1) and 0.5 V differential on Cs2 (0.5 V at x2). Scratch decks built from the bench networks, with the corner models of the sign-off tool.

| Integrator, corner | Error at 20 ns | Error at 40 ns | Target |
|---|---|---|---|
| 1, tt | 1.4 % | 0.006 % | 0.05 % in about 20 ns |
| 1, ss_cold | 14 % | 1.4 % | 0.05 % |
| 2, ss_cold | 24 % | 3.6 % | 0.5 % in 40 ns |

Both integrators slew. The summing node takes a kick of about 0.1 to 0.2 V differential, which steers the whole tail current, and the output first moves the wrong way through Ci before it slews back. At ss_cold the bias falls to 69 % of typical, so the slew rate falls with it. These settling targets are not met. The cheapest fixes are a bias current that does not fall at ss_cold, a larger tail current in ota_int2 (its three 10 uA bias branches take a third of its 120 uA), and a softer switch edge than this bench applies.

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

## Open points

ota_int1 gain is 58.0 dB at ss_cold in low-power mode (60 dB design target). Longer cascodes would recover it. The settling targets above are not met at ss_cold. The bias legs of bias_gen have no cascode, so their output moves about 6 % between 1.6 and 2.0 V of supply.
