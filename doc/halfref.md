# Half-reference generator

The generator makes the half level Vr/2 for the DAC of integrator 1 without relying on a capacitor ratio. It follows the divide-by-two of the thesis on high-speed oversampled noise-shaping A/D converters, Section 3.4.2. One OTA and four capacitors per side run three steps every clock, and the result is held on Ch and on the selected DAC capacitors during phase 1.

| Step | When | C1 | C2 | C3 | C4 | OTA |
|---|---|---|---|---|---|---|
| 1 | slot 2 (s2, s2e) | ref | vcm | vcm | vcm | unity gain, X to output |
| 2 | slot 3 (s3) | vcm | ref | feedback | feedback | integrating |
| 3 | phase 1 (p1) | feedback | feedback | vcm | floating | drives Ch and Cd1 |

Here ref is vrefp on the p side and vrefn on the n side, and "feedback" means the bottom plate is on the OTA output while the top plate stays on the summing node X. Step 2 leaves Vo2 = (C1 - C2) Vr / (C3 + C4), and step 3 gives Vo3 = (C2 Vr + C3 Vo2) / (C1 + C2), which is Vr/2 up to the product of two mismatches. The OTA offset cancels because X sits at the offset in all three steps and C3 and C4 are reset with their output-side plates on vcm.

In step 1 the plates move first and X is put on the output afterwards. s2 closes as soon as phase 1 is off, while X still floats, and s2e closes about 1 ns later, once the plates have settled. Because C1 and C2 move by equal and opposite amounts when the level is right, X comes back to where it was and the OTA has almost nothing left to do. The OTA outputs are shorted differentially by sh from the end of phase 1 until s2e is on, so the outputs do not wander while X floats. At the end, s2e opens 1 ns before the slot 2 switches open, so the charge on X is fixed while every other plate is still driven. After that no switch touches X, and the only later charge that can reach it is the injection of the C4 switch as C4 is left floating. Note that the OTA has no feedback for about 2 ns before steps 2 and 3 and swings by up to 0.5 V in that gap. It recovers well inside each step, but it is the first thing to look at if settling ever gets tight.

## Cells

| Cell | Ports |
|---|---|
| halfref_ota | vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b |
| halfref_core | vdda vss vrefp vrefn vcm xp xn op on vhp vhn p1 s3e s3e_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b |
| halfref (spice/halfref.sp) | vdda vss vrefp vrefn vcm ib vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b |

In halfref, xp (fed back from op) goes to the OTA's inn and xn to inp. p1_b reaches only the OTA, because the phase 1 switches of the core are single nfets. The OTA uses p1, p1_b, p2 and p2_b for its switched-capacitor CMFB. In the core, s3e (an early s3 from the sequencer) drives only the two switches that put C4 on the output in step 2, so that C4 is let go before any other step 2 switch starts to open (see Problems).

## OTA

The OTA is a folded cascode with an nfet_01v8_lvt input pair and gain boosting on both cascodes. The pfet cascodes are regulated by single-ended boosters, each an nfet-input folded cascode that holds its fold node at vbref. We use a regular nfet_01v8 pair in these boosters because its higher threshold leaves room between their tail and their output, which must reach 0.5 V at ss_cold. vbref comes from a replica of the top source and its cascode, and the same replica branch makes the nfet bias, so that the top sources and the tail track each other in both modes. The nfet cascodes are regulated cascodes with a single common-source booster, which puts their sources at one Vgs (0.47 V at tt). Everything is mirrored from the diode on ib, so lp scales every current by four.

The CMFB is switched-capacitor, after the integrators' (xschem/ota_int1.sch, doc/amplifiers.md), and is clocked by p1 and p2. Two sense capacitors CS1 and CS2 (MIM, 10 x 10 um, 0.21 pF) tie outp and outn to the gate line vcmfb. Four refresh capacitors (7 x 7 um, 0.10 pF) are charged to vcm on the output side and to vbcm on the gate side, set a in p1 and set b in p2, and each set sits between an output and vcmfb in the other phase, so the outputs see the same load in both phases. The steady state is V(vcmfb) - Vcm,out = vbcm - vcm, and the averaging is linear in the outputs, so the CM loop keeps its gain over the whole +-0.2 V per side swing at every corner. vbcm is the gate voltage of a diode (MCD, one sink finger) that carries a fifth of the sink current of the nominal design: a copy of the top source (MCR, 0.19 of MPSA) less a copy of the tail (MCS, 1/11 of MTAIL), so it tracks the folded current in both modes.

The whole sink (MNMA, MNMB) is on vcmfb, as in the continuous design, and CF (15.5 x 15.5 um, 0.49 pF) from vcmfb to vss sets the CM loop gain. In step 1 the outputs drive the capacitor array through the X reset switch, whose resistance makes the CM output impedance resistive above about 30 MHz, so the CM loop gain has a shelf there and crosses late at ss_cold (350 MHz in fast mode); CF keeps that crossing at 80 degrees. A variant with only two of the five sink fingers on vcmfb and three on vbcm crossed at 16 to 45 MHz with 90 degrees, but under mismatch it spoiled the generator's offset cancellation (see Problems), so it was dropped.

The gate line has no DC path of its own (only the switches' junctions), so the cell has no defined operating point for the CM in .op. In a transient the switched loop pulls it in from wherever .op leaves it: the halfref bench starts from its reset .op and its level moves by less than 1 uV over the 16th sample at tt. While reset holds the phases still (slot 2: p2 high), set a stays across the outputs and vcmfb and the CM is held on the capacitors; nothing refreshes it, so a reset of many microseconds at 85 C leaves the CM to leakage until the clocks start. benches/halfref_ota.sp holds the phases static like the other switches and stands in for the switched loop's DC steady state with a servo through a 1e12 H inductor on vcmfb (clamped to 0 to 1.2 V so that the twelve copies' .op converges), as benches/ota1.sp does, and reads the CM loop from 1 kHz up, above the servo. Its CM loop is broken by holding the drains of the CMFB sinks (srca, srcb) at AC ground. Every copy takes ib from the ibh leg of a bias_gen of its own, with its own vccd and lp, so the amplifier is judged on the current it gets in the modulator and no test signal reaches another copy through a shared bias line.

xschem/halfref_ota.sch is drawn in its topology: the folded cascode in the middle (top sources, boosted pfet cascodes, outputs, boosted nfet cascodes and sinks, with the input pair and tail between the halves), the pfet-cascode boosters outside each half, the nfet-cascode boosters beside the nfet cascodes, the bias and replica branch on the left, and the CMFB reference, sense capacitors and the four refresh cells (capacitor with its four transmission gates) below. Wires carry the stacks, diodes, fold nodes, outputs, tail and the booster loops; labels carry vdda, vss, the bias lines and the phases across the sheet. Its netlist is the same as before the redraw (sorted device lines compared). Its symbol is the one from before the redraw: `make symbols` would now draw it with the pins in another order (tried on a copy), which would reorder the ports of halfref_ota under every instance, so `make symbols` now draws only a symbol that is missing.

| Device | Type | W/L (um) | Role | tt, fast mode |
|---|---|---|---|---|
| MINP, MINN | nfet_01v8_lvt | 60/0.5, nf=6 | input pair | about 100 uA each |
| MTAIL | nfet_01v8 | 220/1 | tail | about 200 uA |
| MPSA, MPSB | pfet_01v8_lvt | 200/1 | top sources | about 191 uA, fold nodes at 1.42 V |
| MPCA, MPCB | pfet_01v8_lvt | 100/0.5 | boosted cascodes | 99 uA, gates at 0.82 V |
| MNCA, MNCB | nfet_01v8_lvt | 60/0.5 | boosted cascodes | 99 uA, gates at 1.10 V |
| MNMA, MNMB | nfet_01v8 | 53/0.25, nf=5 | sinks under CMFB (vcmfb) | 99 uA, drains at 0.47 V |
| MBNA, MBNB | nfet_01v8_lvt | 20/1 | nfet-cascode boosters | 5.5 uA |
| MTIx1, MTIx2 | nfet_01v8 | 4/0.5 | pfet-cascode booster pairs | 10 uA tail each booster |
| MCR | pfet_01v8_lvt | 38/1, nf=4 | CMFB reference, top-source copy | about 36 uA |
| MCS | nfet_01v8 | 20/1, nf=2 | CMFB reference, tail copy | about 18 uA |
| MCD | nfet_01v8 | 10.6/0.25 | vbcm diode, one sink finger | about 18 uA |
| CMFB switches | nfet_01v8_lvt / pfet_01v8_lvt | 1/0.15 and 1/0.35 | sixteen transmission gates | |
| MPB | pfet_01v8_lvt | 10/1 | ib diode | 10 uA (2.5 uA with lp) |
| MST | nfet_01v8 | 1/1 | start-up of the replica branch, vbrc to vbn | off in operation (0.1 nA at ff_hot) |

The input pair, the tail and the top sources were enlarged for the settling of step 3 at ss_cold (see Settling under mismatch). The currents in the last column for them and for the CMFB reference are scaled from the figures measured with the previous sizes (input pair 40/0.5, tail 160/1, top sources 180/1, MCR 40/1), not measured again.

The replica branch is a loop: the cascode MPR2 takes its gate vbrc from a diode fed by MNRC, which mirrors vbn, and vbn is the diode MNR under MPR2. It has a second stable state with no current (vbn near 0.1 V and vbrc about 0.4 V under vdda), and a supply ramp leaves it there, so the tail, the sinks and the boosters stay off. MST, a small nfet from vdda into vbn with its gate on vbrc, pulls vbn up in that state. In operation vbrc sits 0.1 V below vbn (ss_cold) to 0.3 V above it (ff_hot), under the nfet's threshold, so MST carries 8 fA at tt and 0.1 nA at ff_hot (.op of the halfref bench), against microamps in the branch.

The supply current of the OTA is about 522 uA at tt in fast mode (485 uA before the input pair, tail and top sources were enlarged) and was 119 uA in low-power mode before that change (halfref bench, bias from bias_gen, no mismatch). It follows the bias current of bias_gen, which is 31 % low at ss_cold and 44 % high at ff_hot, so the OTA draws about 330 uA at ss_cold and 690 to 830 uA over the mismatch samples at ff_hot in fast mode; see Open issues.

## Capacitors and switches

Every capacitor is built from 0.25 pF sky130_fd_pr__cap_mim_m3_1 units of 11.03 um square (253 fF at 11.1 um was measured in ngspice, and the unit was trimmed to 250 fF). C1 and C2 are four units, C3, C4 and Ch two units each, per side. The top plate (c0) of C1 to C4 is on X, and Ch sits between vhp or vhn and vss. The schematics carry no estimated wire loads. The generator is drawn (doc/layout.md), and its wiring comes from the extracted layout.

The switches that pass the reference levels are transmission gates of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, the shortest the lvt pfet model accepts). Every switch that sits near mid-supply uses the native sky130_fd_pr__nfet_03v3_nvt (L = 0.5 um, the shortest bin) as its nfet. At ss_cold, with vccd = 1.62 V and -40 C, an lvt transmission gate of 8/16 um has 1.4 kohm at 0.9 V against 270 ohm at tt, while a native nfet of 8 um has 270 ohm at both corners. Its gate swings only to vccd, well inside its 3.3 V rating, and when off its gate is at least 0.5 V below every node it touches. The phase 1 switches are single native nfets with no pfet, so that p1_b, which rises 2 ns before p1 falls, puts no charge into vh (see Problems). Every nfet bulk is on vss and every pfet bulk on vdda.

| Switch | Devices | nfet/pfet W (um) | Phase |
|---|---|---|---|
| X reset (MXP, MXN) | nfet_03v3_nvt + pfet_01v8_lvt | 4/8 | s2e |
| C1, C2 to ref (M1R, M2R) | nfet_01v8_lvt + pfet_01v8_lvt | 12/24 | s2, s3 |
| C1, C2 to vcm (M1C, M2C) | nfet_03v3_nvt + pfet_01v8_lvt | 4/16 | s3, s2 |
| C3, C4 to vcm in step 1 (M3C, M4C) | nfet_03v3_nvt + pfet_01v8_lvt | 8/16 | s2 |
| C3 to vcm in step 3 (M3P) | nfet_03v3_nvt | 8 | p1 |
| C3, C4 to output (M3O, M4O) | nfet_01v8_lvt + pfet_01v8_lvt | 6/12 | s3, s3e |
| C1, C2 to output (M1O, M2O) | nfet_03v3_nvt | 8 | p1 |
| output to vhp/vhn (MHP, MHN) | nfet_03v3_nvt | 16 | p1 |
| output short (MSH) | nfet_03v3_nvt + pfet_01v8_lvt | 2/4 | sh |

Note that the ref and vcm switches of C1 and C2 are sized as a pair. When s2 and s3 close, the C1 and C2 plates move by equal and opposite steps, and X is only left alone if both plates move at the same pace. With the vcm nfets at 8 um the vcm plate ran ahead of the ref plate and left 0.15 to 0.25 mV on X at the end of steps 1 and 2 at ss_cold; at 4 um, with the ref switches at 12/24 um, what is left is 0.1 mV or less at all three corners.

## Bench

benches/halfref.sp runs the generator as it sits in the modulator. Its bias is the ibh leg of a schematic bias_gen (ib1 and ib2 return to vdda), and its phases come from a schematic sequencer, both included as plain SPICE with the kit's sky130_fd_sc_hd cells and not listed as cells in signoff/halfref.toml. clk (100 ps edges through 50 ohm, 40 MHz in fast mode and 10 MHz with lp), rst_n and lp come through the source impedances of spice/sd_modulator.sp and benches/dac_levels.sp, and vdda and vccd through 0.2 ohm. Every phase line carries the estimated wire of spice/sd_modulator.sp and the gate loads of int1_network and int2_network from doc/networks.md (for example 0.53 pF plus 60 fF on p1_b and p1e_b), and lat, lat_b and fs_clk the loads of benches/dac_levels.sp. The hold capacitors and the Cd1 load with its switches are as before. The .op is taken in reset (slot 2 held) with the amplifier's outputs, its CMFB gate line and the hold capacitors started near their running values by .ic, reset is released 4.37 clocks in, and 9 samples follow (1.1 us in fast mode, 4.3 us with lp); Bench settling below has the reason and the runs. Two cheaper settings were tried for CI time on copies of the deck, extracted and with mismatch. A maximum step of tclk/100 in place of tclk/250 read both tt samples in fast mode within 1 uV and saved 12 % of the time. With reltol 3e-4 as well, five samples at ss_cold in fast mode moved by up to 27 uV against the CI run of 677a1c9, which is too much of the 160 uV limit, so the deck keeps 1e-4 and tclk/250.

The complement phase lines lead the true lines by one inverter and rise slowly under their gate loads (p1e_b takes about 3 ns at tt), so the end of phase 1 is not one edge. The bench reads the level 0.2 ns before the first of those edges (p1e_b leaving vss, taken as 1 % of vccd), which is the settled level the old bench read before its ideal edges, and x 0.2 ns before s2e_b leaves vss. It also prints vh_edge_mv, the level where p1e crosses vccd/2, which is what integrator 1 freezes, and cm_mv, drift_uv (change over the last sample) and idd_ua (the generator's own vdda current).

### Bench settling

In reset the phases are held, and the switched CMFB of halfref_ota has no DC path, so the .op left the amplifier's output common mode wherever the leakage of its switches put it: 83 mV at tt and 237 and 263 mV at ss_cold in fast mode (samples 1 and 5), against a running 884 to 890 mV. The first samples kicked it up, it settled with a time constant of about 1.5 samples, and the level followed it. Copies of the tool's decks (extracted, reltol 1e-4, maximum step tclk/25, fast mode) that print the level 0.2 ns before p1e_b leaves vss at every sample, run alone by ngspice with the tool's start-up file:

| Run | tt, no mismatch | ss_cold, sample 1 | ss_cold, sample 5 |
|---|---|---|---|
| from the reset .op, sample 12 (the bench before) | 400.0365 mV, drift -0.8 uV | 399.9328 mV, drift 3.3 uV | 399.8045 mV, drift -6.3 uV |
| from the reset .op, sample 24 | 400.0360 mV | 399.9360 mV | 399.7978 mV |
| with the .ic, sample 9 (the bench now) | 400.0361 mV, drift -0.5 uV | 399.9369 mV, drift -0.8 uV | 399.7970 mV, drift 1.5 uV |
| with the .ic, sample 16 | 400.0360 mV | 399.9346 mV | 399.7978 mV |

With the .ic the output common mode starts 20 to 40 mV from its running value in place of 0.6 to 0.8 V, and at sample 9 the level is within 0.9 uV of the level after 24 samples from the reset .op, where the bench before read sample 5 at ss_cold 6.7 uV short of it (0.0244 against 0.0252 % of Vr), with a drift of up to 25.5 uV over its last sample in that corner's five draws (`signoff sim signoff/halfref.toml halfref --corner ss_cold --at lp=0 --samples 5` on 2751150). The whole row with the new bench, `signoff sim signoff/halfref.toml halfref --corner tt,ss_cold,ff_hot --at lp=0,1 --samples 5` (extracted), reads the worst sample at 0.0120 / 0.0160 % at tt, 0.0253 / 0.0137 % at ss_cold and 0.0178 / 0.0069 % at ff_hot (fast / lp), against 0.0119 / 0.0159, 0.0244 / 0.0138 and 0.0179 / 0.0069 % with the bench before (CI run of 927c5f5), and the drift over the last sample is at most 4.1 uV in any of the 30 runs. Outside ss_cold in fast mode every one of the 25 draws moved by 0.0002 % of Vr (1.6 uV) or less; at ss_cold in fast mode the five draws moved by -0.0028 to +0.0009 % (sample 4 by 22 uV), the draws that had not settled in the bench before. Without mismatch the row halfref_error_nominal reads 0.0045 % at tt in fast mode with either bench (0.0045438 %). The CI run of 0d22c38 read the same 31 values. A run of 9 samples is about 43 clock periods of the 55 of 12 samples, and the 16-sample decks took 545 to 578 CPU seconds against 823 to 863 for 24, so a run takes about a fifth less time.

## Results

The figures in this section are from the schematics, taken while they still carried estimated wire loads (2 % of each capacitor on its bottom-plate node, 2 fF per 10 um of route, and 4 to 20 fF on the OTA's and the generator's nodes). The extracted figures of the drawn generator are in doc/layout.md. Each mismatch sample is one seeded draw of the sign-off tool, five per corner and mode; a "no mismatch" figure is one run with MC_MM_SWITCH = 0.

Amplifier, `signoff sim signoff/modulator.toml halfref_ota --corner C --at lp=0,1` (benches/halfref_ota.sp):

| Figure | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|
| gain_db | 92.0 | 89.9 | 87.8 | 85.7 | 93.3 | 90.9 | 70 min |
| pm_deg | 86.7 | 87.9 | 81.8 | 85.4 | 86.4 | 87.8 | 60 min |
| cm_pm_deg | 88.8 | 87.8 | 80.2 | 91.0 | 87.1 | 87.2 | 45 min |
| CM loop crossing, lowest step (MHz) | 48 | 11 | 53 | 15 | 42 | 11 | |

Generator, halfref_error, worst of 5 samples in % of Vr:

| Circuit and bench | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|
| old OTA (continuous CMFB), PWL phases and 10 uA sink, from the first cut | 0.0074 | 0.0175 | 0.0446 | 0.0091 | 0.0166 | 0.0299 | 0.02 max |
| old OTA, sequencer and bias_gen (this bench) | 0.110 | 0.069 | 0.559 | 0.058 | 0.141 | 0.071 | 0.02 max |
| switched CMFB, split sink (dropped variant), PWL phases and 10 uA sink (the first cut's bench, scratch runs) | 0.0185 | 0.0115 | 0.0120 | 0.0062 | 0.0208 | 0.0235 | 0.02 max |
| switched CMFB, split sink (dropped variant), sequencer and bias_gen, `signoff sim signoff/halfref.toml halfref --corner C --at lp=0,1 --samples 5` | 0.106 | 0.088 | 0.824 | 0.125 | 0.128 | 0.094 | 0.02 max |
| switched CMFB, whole sink (final), PWL phases and 10 uA sink (scratch runs) | 0.0089 | 0.0056 | 0.0068 | 0.0069 | 0.0094 | 0.0142 | 0.02 max |
| switched CMFB, whole sink (final), sequencer and bias_gen, `signoff sim signoff/halfref.toml halfref --corner C --at lp=0,1 --samples 5` | 0.097 | 0.085 | 0.754 | 0.026 | 0.113 | 0.092 | 0.02 max |
| the same with s3e for C4 and the sequencer of four delay cells, no mismatch, read at 10 % of p1e_b, `signoff sim signoff/halfref.toml halfref --schematic --corner C --at lp=0,1 --samples 0` | 0.0035 | 0.0072 | 0.581 | 0.294 | 0.0059 | 0.0117 | 0.02 max |
| native mid-supply switches, s2 before s2e, sh until s2e is on, read at 1 % of p1e_b, no mismatch, same command | 0.0005 | 0.0044 | 0.0037 | 0.0028 | 0.0033 | 0.0125 | 0.02 max |
| the same, worst of 5 mismatch samples, `--samples 5` (tt and ff_hot fast not run) | | | 0.0121 | 0.0069 | | 0.0193 | 0.02 max |

The level at tt without mismatch, in mV (Vr = 800 mV, so 0.02 % is 160 uV):

| Run | fast | lp |
|---|---|---|
| old OTA, PWL phases, ideal 10 uA sink (the first cut's bench) | 399.971 | |
| old OTA, sequencer and bias_gen, read before the end-of-phase-1 edges | 400.725 | 400.421 |
| old OTA, sequencer and an ideal 10 uA sink | 400.715 | |
| old OTA, sequencer and bias_gen, read where p1e crosses vccd/2 (vh_edge_mv) | 419.20 | 425.11 |
| new OTA (split-sink variant), sequencer and bias_gen, read before the edges | 400.758 | 400.610 |
| new OTA (split-sink variant), sequencer and bias_gen, vh_edge_mv | 418.75 | 428.44 |
| new OTA (split-sink variant), sequencer, C1/C2 ref switches twice as wide (scratch) | 401.075 | 400.730 |

Steps to the present core at ss_cold in fast mode, no mismatch, scratch runs of the generated deck (the level 0.2 ns before p1e_b leaves 1 % of vccd, in mV):

| Core and sequencer | Level | x at the end of step 1 | x at the end of step 2 |
|---|---|---|---|
| lvt switches, old sequencer | 402.32 | -2.12 | -0.50 |
| native nfets in the mid-supply switches, pfets kept | 399.04 | 0.94 | 0.26 |
| the same, phase 1 switches as single native nfets | 399.27 | 0.67 | 0.24 |
| and s2e one delay cell after x2 instead of five, s2 on an or2 | 399.50 | 0.34 | 0.25 |
| and s2 before s2e, sh until s2e is on | 399.63 | 0.15 | 0.24 |
| and ref switches 12/24 um | 399.84 | 0.05 | -0.01 |
| and C1, C2 vcm nfets 4 um (present core) | 400.03 | -0.10 | -0.16 |

The same present core reads 399.995 mV at tt and 399.973 mV at ff_hot in that scratch setup, so the pairing of the ref and vcm switches holds over the corners. Doubling the pfet-cascode boosters of the OTA (scratch) left x at the end of step 1 unchanged (0.68 against 0.67 mV), so the boosters are not the slow part.

Under mismatch the switched CMFB holds the output CM much tighter: on this bench at tt the CM of vh spreads by 1.2 mV (sigma) in fast mode and 1.0 mV in low-power mode with the final amplifier (889 and 882 mV), against 32.6 mV and 51.6 mV with the old one, and the level itself by 45 and 48 uV against 132 and 131 uV. What is left of halfref_error there is the systematic shift below.

So the sequencer's edges move the settled level by +0.75 mV (0.094 % of Vr) in fast mode and +0.45 mV (0.056 %) in low-power mode, and the bias does not (an ideal sink in place of bias_gen gives the same level within 10 uV). At the moment integrator 1 opens its summing node the level is a further 18 to 28 mV high, because the slow rise of p1_b releases the channel charge of the pfets of the hold and output switches (MHP, MHN, 32 um, and the p1 pfets of C1 and C2) into vh while their nfets still conduct and the amplifier has 3 ns to absorb it.

Where the +0.75 mV comes from. Summing the charge on the plates around X (C1 to C4, from the saved plate and X voltages) shows the charge on X conserved to within 0.1 fC from the end of slot 2 to the end of phase 1 in both benches, and Vo2 at the end of slot 3 right in both (0.08 and 0.10 mV). What changes is the charge held on the floating C4 through phase 1: C4(Vb4 - VX), differential, is -0.04 fC with the PWL phases and -1.57 fC with the sequencer, and it jumps at the end of slot 3. With 2 pF (C1 + C2) on the output in phase 1, 1.5 fC is 0.75 mV. At the end of slot 3, s3_b rises over about 3 ns before s3 falls. The pfets of the C1 vcm switch, the C2 ref switch and the C3 and C4 output switches turn off at different points of that ramp (the C2 pfet at vrefn first, the one at vrefp last), so the network around X opens piece by piece, the amplifier loses its feedback, and its output moves while the C4 switch is still closing. C4 takes that movement with it into phase 1.

Ref-switch check (review R2). With the C1 and C2 ref switches twice as wide (nfet 12 um, pfet 24 um, scratch copy of the core netlist, same device names), the level at tt moves by +317 uV in fast mode (0.040 % of Vr) and +120 uV in low-power mode (0.015 %), with the sequencer and the split-sink variant of the new OTA; the first cut measured +37 uV and +29 uV with PWL phases. It misses the aim of 0.002 %. The trace points to the C4 path above: in a shorter scratch run with the wide switches (5 samples, new OTA, not fully settled) the C4 charge jump at the end of slot 3 grows from -1.6 fC to -2.2 fC and Vo2 from 0.1 to 0.7 mV, so the ref switches act through the C2 and C1 bottom plates as their switches open, while C4 is still connected. The ref switches' own size matters only because the network opens piece by piece; with one clean edge (PWL) the shift was ten times smaller.

## Settling under mismatch

The CI run of `signoff run signoff/halfref.toml` missed halfref_error on the extracted generator in fast mode, at ss_cold with three samples of five and at ff_hot with one. The samples are fixed draws, so `signoff sim signoff/halfref.toml halfref --corner ss_cold --at lp=0 --samples 5` repeats them exactly (extracted):

| Sample | error_pct | vh_mv | x_reset_mv | drift_uv | idd_ua |
|---|---|---|---|---|---|
| 1 | 0.0431 | 399.655 | -5.14 | 7.7 | 313 |
| 2 | 0.0430 | 399.656 | 2.08 | -4.4 | 266 |
| 3 | 0.0017 | 399.986 | -0.25 | 1.1 | 315 |
| 4 | 0.0669 | 399.465 | -3.91 | 20.8 | 281 |
| 5 | 0.0155 | 399.876 | -0.98 | -6.0 | 356 |

We traced sample 4 on scratch copies of its generated deck, with the amplifier's internal nodes saved and X read at the end of each step. The three candidates separate as follows.

- Finite gain. X at the end of step 3 was still moving back toward its step 1 value at the read point, by 0.12 mV/ns, on one time constant of 5.8 ns over the whole phase. Extrapolated, it returns to within 0.02 mV of the step 1 value, so the gain at the step 3 operating point does not limit. The AC bench agrees (87.8 dB at ss_cold in fast mode, schematic, see Results).
- Settling. With the clock slowed from 25 to 40 ns on the same draw, the level is 400.002 mV (0.0003 %). The whole error is settling.
- Charge injection. It is inside those 2 uV, since the slower clock leaves every injection unchanged.

Step 3 starts from a large error. When the slot 3 switches open, X jumps by 5 to 7 mV (also without mismatch), and the open-loop amplifier carries its outputs 85 to 100 mV apart before phase 1 closes 9 ns later. X is then kicked to between -95 and -130 mV and settles back with a single time constant: 5.2 ns without mismatch, 5.0 ns in sample 3 and 5.8 ns in sample 4. The read comes 35 ns after the kick. At that point the level of sample 4 was still rising by 0.17 mV/ns, and without mismatch it rose by 0.41 mV over the last 4 ns. The error is always negative because the level approaches from below. Part of the spread comes from the bias: bias_gen's own mismatch sets the generator's current (266 to 356 uA over the samples, 305 uA without mismatch), and sample 4 draws 281 uA. Sample 1 draws 313 uA and misses as well, so the current is not the whole story. The schematic with the same seed is a different draw (the device order differs), so the two views were not compared sample by sample. The schematic's worst of 5 at this corner was 0.0121 % (earlier round, see Results).

First attempt: more gm at about the same branch current. The input pair went from 40/0.5 to 60/0.5, the tail from 160/1 to 220/1 and the top sources from 180/1 to 200/1, which leaves about 91 uA per cascode branch against 99 uA. MCR went from 40/1 to 38/1, so that vbcm still matches one sink finger. The generator draws 328 uA at ss_cold and 522 uA at tt without mismatch, against 305 and 485 uA (+7.5 %). Without mismatch the level now rises by 0.06 mV over the last 4 ns before the read, against 0.41 mV, and reads 400.023 mV. The layout table follows the schematic, `make layout` and `signoff run signoff/halfref.toml --only drc,lvs` pass, and the OTA is 5.2 um wider.

| Run (extracted, 5 samples, fast mode) | Worst error_pct | Samples over 0.02 % | idd_ua |
|---|---|---|---|
| ss_cold, before | 0.0669 | 3 | 266 to 356 |
| ss_cold, first attempt | 0.0285 | 1 | 261 to 368 |
| tt, before (CI run) | 0.0194 | 0 | |
| tt, first attempt | 0.0209 | 1 | 449 to 570 |
| ff_hot, before (CI run) | 0.0250 | 1 | |
| ff_hot, first attempt | 0.0239 | 1 | 689 to 826 |

The samples of the first attempt are new draws, because the device count changed. At ss_cold the remaining miss (sample 2, 400.228 mV, +0.0285 %) is again settling: the same draw reads 400.044 mV with the 40 ns clock. Here the level is high, because X at the end of step 1 is 0.37 mV short of its settled value (x_reset 1.55 against 1.93 mV), and that residue is positive. In every run we traced, with or without mismatch, the output that is low in step 3 (on) and its summing node settle with a time constant of 4.7 to 5.8 ns, and the high side is as slow only in sample 4 before the resize. Scratch variants of that draw did not change that slow part: twice the input pair width (400.220 mV), twice the pfet-cascode boosters (399.857 mV, other draws in the booster), twice the nfet-cascode boosters (400.131 mV), the C1 and C2 output switches twice as wide (400.277 mV), and srca lowered by 50 mV with a wider nfet-cascode booster (400.353 mV). So the slow part is neither the input gm, nor a booster doublet, nor the output switches, nor the headroom of the nfet cascode. Its cause is open.

At tt and ff_hot the first attempt settles, and the samples sit 0.03 to 0.17 mV high at tt (0.0209 % worst) and 0.09 to 0.19 mV high at ff_hot (0.0239 % worst). Without mismatch the extracted level at tt is 400.114 mV (0.0143 %), against 400.004 mV on the schematic in the earlier round. That offset of the extracted level is not traced yet (doc/layout.md, Open items), and with the mismatch spread on top of it the row is missed by a few samples at every corner in fast mode. The schematic of the first attempt meets at ss_cold in fast mode (0.0131 % worst of 5, `--schematic`, its own draws), so what is left there comes with the layout.

Low-power mode with the first attempt, worst of 5 samples (extracted, `--at lp=1`):

| Corner | Worst error_pct | Samples over 0.02 % | Level range (mV) |
|---|---|---|---|
| tt | 0.0223 | 3 | 400.052 to 400.178 |
| ss_cold | 0.0151 | 0 | 399.924 to 400.121 |
| ff_hot | 0.0176 | 0 | 400.004 to 400.141 |

Low-power mode settles at every corner, and at tt the same offset of the extracted level takes three samples over the limit.

The amplifier rows with the first attempt, `signoff sim signoff/modulator.toml halfref_ota --corner C --at lp=0,1` (schematic):

| Figure | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|
| gain_db | 94.1 | 91.5 | 90.1 | 87.6 | 85.1 | 80.5 | 70 min |
| pm_deg | 85.2 | 86.4 | 88.8 | 87.6 | 82.4 | 64.6 | 60 min |
| cm_pm_deg | 89.0 | 88.1 | 95.1 | 90.2 | 87.7 | 90.6 | 45 min |

The phase margin at ff_hot in low-power mode fell from 82.8 to 64.6 degrees (the same bench with the previous amplifier), because the loop crossing there rose from 32 to 42 MHz. It still meets the row, but it is the figure to watch if the gm is raised further.

The offset of the extracted level was then traced to the routes of the core (doc/layout.md, Problems met): p1 rose to the amplifier on one side only and coupled more into that side's floating C4 plate in step 3. With p1 rising on both sides, the CI run of commit ca9fd3d (extracted, 5 samples) reads the worst sample at 0.0119 / 0.0134 % at tt, 0.0217 / 0.0167 % at ss_cold and 0.0132 / 0.0105 % at ff_hot (fast / low-power mode). Only fast mode at ss_cold still misses, with two samples of five on opposite sides (399.826 and 400.172 mV), so what is left there is the settling of step 3 under mismatch, which the first attempt reduced but did not remove.


## Amplifier bench on bias_gen

Until this round benches/halfref_ota.sp sank an ideal 10 uA (2.5 uA with lp) into ib, while bias_gen gives 31 % less at ss_cold and 44 % more at ff_hot. The bench now takes ib from bias_gen's ibh leg and prints the loop crossing beside each margin (pm_deg_stepN with ugf_mhz_stepN, cm_pm_deg_stepN with cm_ugf_mhz_stepN, and ugf_mhz and cm_ugf_mhz at the worst one), as well as ib_ua from the .op. If ib carries less than 1 uA the bench prints no figure, so a bias that did not start fails the rows.

The figures below come from `signoff sim signoff/modulator.toml halfref_ota -j 2 --corner tt,ss_cold,ff_hot --at lp=0,1` on commit 894eb7d (schematic of bias_gen and of the amplifier). The crossing of each margin is given in parentheses.

| Figure | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|
| ib_ua | 10.22 | 2.56 | 6.93 | 1.73 | 14.41 | 3.61 | |
| gain_db | 94.1 | 91.6 | 90.6 | 86.4 | 86.6 | 81.0 | 70 min |
| pm, step 1 (deg) | 85.1 (86 MHz) | 86.4 (25 MHz) | 88.7 (60 MHz) | 87.1 (16 MHz) | 80.9 (120 MHz) | 81.4 (48 MHz) | |
| pm, step 2 (deg) | 92.7 (81 MHz) | 89.7 (24 MHz) | 90.7 (59 MHz) | 89.2 (15 MHz) | 90.8 (111 MHz) | 86.9 (43 MHz) | |
| pm, step 3 (deg) | 97.3 (94 MHz) | 92.1 (27 MHz) | 99.3 (66 MHz) | 91.7 (17 MHz) | 93.9 (126 MHz) | 88.7 (49 MHz) | |
| pm_deg | 85.1 | 86.4 | 88.7 | 87.1 | 80.9 | 81.4 | 60 min |
| cm_pm_deg (lowest step, crossing) | 89.0 (step 2, 121 MHz) | 88.1 (step 2, 33 MHz) | 93.9 (step 3 at swing, 38 MHz) | 89.2 (step 2, 23 MHz) | 88.1 (step 2, 159 MHz) | 88.9 (step 2, 32 MHz) | 45 min |

Every margin meets its row, and the lowest is now 80.9 degrees in fast mode at ff_hot. At tt the figures agree with the CI run on the ideal sink within 0.1 dB and 0.1 degree, since bias_gen gives 10.2 uA there.

The old lowest margin, 64.6 degrees at ff_hot in low-power mode, belonged to the ideal 2.5 uA and not to the circuit. We ran the same bench with the ideal sink put back (a scratch copy, `signoff sim` at ff_hot, lp 0 and 1) and got the CI figures again: 82.4 degrees at 90 MHz in fast mode, and 64.6 degrees at 42 MHz in low-power mode with its CM loop crossing at 3 to 10 MHz. With bias_gen's 3.6 uA the same loop crosses at 48 MHz with 81.4 degrees, so in low-power mode the poles that cost the phase move up faster with the current than the crossing does. Note that this makes the margin at low current the one to watch. A bias_gen sample that gives much less than 2.5 uA at ff_hot would bring the margin back toward 65 degrees, and the bench has no mismatch row to show it.

## Start-up

The replica branch of the amplifier (MPR2, MNR, MNRC, MPRC) has a second stable state with no current, and MST pulls it out of that state (see OTA). Every other bench that holds the generator starts from .op, which never shows that state, and reset_ramp prints its first valid clock without a row, so a generator without MST used to pass every row. benches/halfref_start.sp and the row halfref_start judge the start-up on their own.

The bench holds the generator (the cell halfref, extracted in signoff/modulator.toml), bias_gen, the sequencer and the phase-line and DAC loads of benches/halfref.sp. The supplies, the references, vcm and lp rise from zero over 2 us with the clock running, the transient starts with every node at zero (uic), and reset is released at 4 us plus a third of a clk period in both modes. The level vhp - vhn is read at the end of every phase 1 after release, 0.2 ns before p1e_b leaves vss, as the halfref bench reads it. The bench prints the error against (vrefp - vrefn)/2 in % at each clock, error_pct at fs clock 4, and first_clock, the first clock that is within 1 %. The row asks for error_pct of 1 % at most, at every corner in both modes. It judges the start, not the level, which halfref_error holds to 0.02 % of Vr.

Results, `signoff sim signoff/modulator.toml halfref_start -j 2 --corner tt,ss_cold,ff_hot --at lp=0,1` on commit bbc0ed2 (generator extracted, bias_gen and sequencer schematic):

| Corner and mode | error_pct at clock 4 | first_clock | without MST: error_pct | without MST: first_clock |
|---|---|---|---|---|
| tt, fast | 0.0070 | 1 | 0.0074 | 1 |
| tt, lp | 0.0221 | 1 | 18.5 | none |
| ss_cold, fast | 0.0892 | 3 | 49.4 | none |
| ss_cold, lp | 0.0062 | 1 | 39.7 | none |
| ff_hot, fast | 0.0168 | 1 | 0.0168 | 1 |
| ff_hot, lp | 0.0046 | 1 | 0.0031 | 1 |

The columns without MST come from the same command on a scratch copy of the worktree with tests/faults/no_replica_startup.patch applied, which takes MST out of xschem/halfref_ota.sch and out of the device table and the bias row of layout/halfref_ota.tcl, followed by `make netlist layout`. That layout passes DRC and LVS (`signoff run signoff/halfref.toml --only drc,lvs` on the copy), and its extracted generator has one device fewer. Without MST the row fails in three runs of six. At ss_cold the level is still 49 % (fast) and 40 % (lp) off at clock 4, and at tt in low-power mode 18.5 %. That last run comes right at clock 5, as an earlier run of the copy with the level judged at clock 8 showed (`--corner tt --at lp=0,1`). In fast mode at tt and in both modes at ff_hot the level is right from clock 1 without MST, so the branch did not stay in its zero-current state there. These scratch runs printed first_clock = -1 for "none", and the deck now prints a note in its place. That change touches only the printing.

The patch is the planted fault no_replica_startup, with build = "make netlist layout". It was aimed at the row halfref_start (six runs) and caught in the CI run of 39fd41e at 49.4 % (ss_cold fast), 39.7 % (ss_cold lp) and 18.5 % (tt lp). It now aims at halfref_start_ss_cold_fast, a row of our own that judges the one run of halfref_start at ss_cold in fast mode under the same limit, so that the fault reruns one run at the end of CI.

A run of the bench takes 1.2 CPU minutes at tt in low-power mode (75 s by /usr/bin/time on the deck that `signoff sim` generated, with the kit's spinit). The six runs of the command above used 11.7 CPU minutes in all before the print change and 16.0 in the rerun on bbc0ed2, which gave the same figures on a busier machine (the user time of `signoff sim`, extraction included). A fault rerun of the row costs about the same.

## Problems met and their fixes

| Problem | Cause | Fix |
|---|---|---|
| Netlist fails on the lvt pfet | pfet_01v8_lvt has no model bin at L = 0.15 um | switch pfets at L = 0.35 um |
| Output CM 60 mV low in low-power mode | top sources and tail were mirrored at different drain voltages, and half of the sink was fixed | nfet bias taken from the replica branch at the source's own Vsd, whole sink under CMFB |
| error_pct 0.019 % at tt without mismatch | CMFB pairs (W/L = 4/1) saturated at 0.2 V per side, so the CM crept by 20 mV through phase 1 and the unequal resistance of the vhp and vhn switches turned the CM current into a differential error | CMFB pairs at W/L = 1/2, cascode branch raised to 100 uA, output switch doubled, giving 0.0036 % |
| 25 degree margin and a 90 MHz resonance in step 3 | the copies in the AC bench shared reference nodes, so the CM test current of one copy reached another copy's loop | each copy has its own references |
| CM margin 33 degrees in step 2 at ff_hot in low-power mode | slow CMFB mirror nodes at a quarter current | sinks at L = 0.25 um and smaller pfet mirrors, giving 53 degrees |
| error_pct 0.006 % against 0.019 % for the same circuit | ngspice's default reltol of 1e-3 | reltol = 1e-4 in the deck, equal to the sign-off setting, and checked against 1e-5 |
| halfref_error 0.0446 % at ss_cold fast and 0.0299 % at ff_hot lp (PWL bench) | the continuous CMFB lost its gain at 0.2 V per side, the output CM spread by 40 to 70 mV and a cascode left saturation | switched-capacitor CMFB: 0.0068 % and 0.0142 % on the same bench, 0.0094 % worst of all corners in fast mode |
| CM margin 53 degrees in step 1 at ss_cold with the first switched CMFB, crossing at 600 MHz | in step 1 the X reset switch makes the CM output impedance resistive above 30 MHz, so the loop gain had a 12 dB shelf up to where the cascode poles add their phase | CF = 0.49 pF from vcmfb to vss: 80 degrees at 350 MHz |
| halfref_error 0.0185 % at tt fast and 0.0208 % at ff_hot fast (PWL bench, 5 samples) with two of five sink fingers on vcmfb and three on vbcm (the first fix of the row above, which gave 89 to 94 degrees of CM margin) | the fixed sinks on vbcm, a high-impedance diode line that the refresh capacitors load every phase, made the amplifier's offset differ between the steps under mismatch, so it no longer cancelled; a larger CF did not help (0.0168 %) | whole sink back on vcmfb, CF kept: 0.0022 % and 0.0007 % for the same samples |
| AC bench .op failed (NaN, "timestep too small") at tt with the split sink | the DC servo (gain 50) drove vcmfb to any voltage during the Newton iterations of the twelve copies | servo output clamped to 0 to 1.2 V; rshunt = 1e12 ohm on every node of the AC deck |
| halfref bench read vh = 423.6 mV (2.9 % of Vr) with the sequencer | the read point, 0.4 ns before p1e's mid crossing, fell inside the 3 ns rise of p1_b, which pushes the pfet channel charge of the output switches into vh | read 0.2 ns before p1e_b leaves vss; the level at p1e's crossing is printed as vh_edge_mv |
| Level 0.75 mV high with the sequencer at tt (0.094 % of Vr) | the slow, leading complement edge at the end of slot 3 opens the switches around X one by one, so the amplifier's output moves while the C4 switch closes, and floating C4 carries 1.5 fC into phase 1 | s3e, an early s3 four delay cells ahead, drives only the C4 output switches; 0.0035 % at tt fast without mismatch, and 399.98 mV in the PWL bench with the skew (row halfref_hold_lead holds the lead at 1 ns or more) |
| After a supply ramp the half level read in the modulator was 0.12 V in place of 0.4 V at ss_cold for 40 clocks and more, and right only from clock 28 at tt in fast mode (benches/reset_ramp.sp) | the OTA's replica branch (MPR2, MNR, MNRC, MPRC) has a zero-current state, which .op never shows and a ramp falls into: vbn 0.12 V, vbref at vdda, the tail and the sinks off | start-up nfet MST from vdda into vbn, gate on vbrc: integrations right from clock 5 at ss_cold in fast mode (`signoff sim signoff/modulator.toml reset_ramp --corner ss_cold --at lp=0`, schematic), level at tt and ff_hot unchanged (0.0035 % and 0.0057 % without mismatch) |
| Level 4 to 6.6 mV high at ss_cold fast with the sequencer (0.48 to 0.56 % of Vr with the old amplifier, 0.66 to 0.82 % with the new one; 0.61 % without mismatch) | traced in the next two rows. The first notes: Not the bias: an ideal 10 uA sink gives 0.50 %. Under the sequencer s2e is high for 13 ns at ss_cold (16 ns at tt, 20.5 ns in the PWL bench), and in that time X does not reach the output: X trails the output by 25 to 30 mV and creeps toward it, because near 0.85 V with vccd = 1.62 V at -40 C both devices of the X reset switch barely conduct. x ends 1 to 2 mV off without mismatch (-9.3 to -0.9 mV over the samples, centred on zero at tt) and the level still moves by 0.07 to 0.3 mV over the 16th sample. Doubling the X reset switch (8/16 um, scratch) gave 0.59 % against 0.61 %, so the width alone is not the cure; with PWL phases the same corner gives 0.012 % | see the next two rows |
| halfref_error 0.29 % at ss_cold in low-power mode and 2.2 mV of the 4.6 mV in fast mode | a bench artefact. The level was read 0.2 ns before p1e_b crossed 10 % of vccd. At ss_cold p1e_b takes 0.7 ns to get there, and p1_b, which drove the 32 um pfets of MHP and MHN, starts to rise 0.4 ns after p1e_b, so the read fell inside the p1_b edge. The level 0.2 ns before p1e_b leaves 1 % is 399.983 mV in low-power mode (0.002 %) and 402.32 mV in fast mode, against 402.26 and 404.55 mV at the old read point | read at 1 % of vccd; with the phase 1 switches as single nfets (next row) p1_b no longer reaches vh at all |
| Level 2.3 mV high at ss_cold in fast mode once read before the edges (0.29 % of Vr) | step 1 did not settle. The charge audit of the last sample gives -809.1 fC on X at the end of step 1 against -800 fC (C1 Vr), made of X 2.1 mV and the output 7.6 mV off their final values and the C2 plate 2.0 mV off vcm, and that charge error alone accounts for the level. Steps 2 and 3 carry it through unchanged (X conserved within 0.4 fC). Two things made step 1 slow at ss_cold. The mid-supply switches (vcm and X reset, lvt gates of 1.4 to 2.9 kohm at 0.9 V) let the C2 plate trail, and sh (2/4 um) left 128 mV across the outputs. And X was already on the output while s2 moved the plates, so the mismatch in pace between the C1 ref plate and the C2 vcm plate kicked X by 50 to 60 mV, which the OTA then had to settle through 3 pF with a time constant of about C/gm, 3.8 ns at ss_cold against 0.5 ns at tt. That time constant does not depend on the X switch resistance, which is why a wider X switch did not help. Step 2 has the same kick from the C1 vcm and C2 ref plates and left 0.24 mV on X | native nfet_03v3_nvt in every mid-supply switch, phase 1 switches as single native nfets, C1 and C2 ref switches 12/24 um with their vcm nfets at 4 um so that both plates move at the same pace, and in the sequencer s2 closes with s2er (one delay after x2) while s2e closes six delays later and sh lasts four delays longer. 0.0037 % at ss_cold fast and 0.0028 % in low-power mode without mismatch |
| halfref_error 0.0669 % at ss_cold in fast mode on the extracted generator with mismatch (CI run, 3 samples of 5 over) | step 3 had not settled at the read point: X was kicked to -125 mV when phase 1 closed and came back with a 5.8 ns time constant, and the samples with the least bias current were the slowest. The same draw with a 40 ns clock reads 0.0003 % | input pair 60/0.5, tail 220/1, top sources 200/1 and MCR 38/1 (+7.5 % current): 0.0285 % worst, the rest still open (Settling under mismatch) |
| The amplifier's rows were judged on an ideal 10 uA (2.5 uA with lp) in ib, while bias_gen gives 31 % less at ss_cold and 44 % more at ff_hot | benches/halfref_ota.sp had its own current source, unlike the halfref, ota1 and ota2 benches | ib from bias_gen's ibh leg in each copy, crossings printed beside the margins. The lowest margin moves from 64.6 degrees (ideal 2.5 uA, ff_hot) to 80.9 degrees (fast mode, ff_hot), see Amplifier bench on bias_gen |
| With MST deleted every row still passed | no row judged the start-up, and every bench with the generator but reset_ramp starts from .op | benches/halfref_start.sp and the row halfref_start, with the planted fault no_replica_startup |
| CI over its time (the run after the model and decimator round was stopped at 120 minutes) with the halfref bench at 4.6 to 9 CPU minutes a run, 42 runs in CI | ngspice takes the output step (tclk/250) as its maximum step when none is given, so every phase was cut into 0.1 ns steps (0.4 ns with lp) | a maximum step of tclk/25. `signoff sim signoff/halfref.toml halfref --corner ss_cold --at lp=0,1 --samples 2`, extracted, both settings side by side: error_pct 0.02174 / 0.02158 % against 0.02243 / 0.02101 % in fast mode (samples 1 / 2) and 0.01668 / 0.00791 % against 0.01679 / 0.00788 % with lp, in 5.6 against 7.1 to 8.0 minutes (fast) and 5.9 against 9.0 minutes (lp). At tt in fast mode, samples 1 and 2 moved by +0.0002 and +0.0005 %. The row's figures carry about 0.0007 % of Vr from this setting |
| KLU in the halfref bench, tried for CI time: a low-power run on the extracted generator at tt had not finished after 30 minutes, against about 5 minutes without it (it read the level within 0.4 uV of the default solver at tt in fast mode) | not traced; the default sparse solver is kept | benches/halfref.sp keeps the default solver, with a comment that says why |
| reltol 3e-4 in the halfref bench, tried again for CI time with the maximum step of tclk/25 (37 % fewer iterations) | at ss_cold in fast mode the level still settles at the read point, and the looser tolerance moves it: error_pct 0.02245 / 0.02156 / 0.01165 / 0.00714 / 0.01284 % against 0.02243 / 0.02101 / 0.00864 / 0.00710 / 0.01274 % at reltol 1e-4 (samples 1 to 5, extracted, copies of the decks of the CI run of 34917a9 run side by side), so sample 3 moved by 24 uV of the 160 uV limit. With lp (sample 2) and at tt in fast mode (sample 1) it moved by 0.4 and 0.6 uV. trtol 20 at reltol 1e-4 moved sample 2 at ss_cold by 30 uV | reltol 1e-4 and trtol at its default are kept |
| The bench read the level before it had settled: at ss_cold in fast mode the five draws still moved by up to 25.5 uV over their last sample, and sample 5 read 0.0244 % against 0.0252 % after 24 samples | the .op in reset, where the switched CMFB of halfref_ota has no DC path, left the amplifier's output common mode at 0.08 to 0.26 V, and it came up to its running 0.88 V over the first samples with a time constant of about 1.5 samples, taking the level with it | .ic on the outputs (0.885 V), the CMFB gate line (0.71 V) and the hold capacitors (1.085 and 0.685 V, Vr/2 apart about that common mode), and 9 samples in place of 12: within 0.9 uV of the 24-sample level in three traced draws, about a fifth less CPU time a run (Bench settling) |
| Eight samples in place of twelve with the hold capacitors started at the half level (.ic v(vhp) = 1.085 V, v(vhn) = 0.685 V), tried for CI time at ss_cold in fast mode (samples 1 to 5, extracted) | the slow start is not in Ch: after eight samples the level still moved by -379 to +77 uV over the last sample (25 uV at tt), and with twelve samples sample 2 read 0.02088 % with a drift of -31.5 uV, against 0.02101 % and -30.7 uV from the reset .op alone | the bench keeps twelve samples from the reset .op. The mode that carries the start is still to be found; the common-mode loop of the OTA, which starts from wherever .op leaves its gate line, is the first candidate |
| The slow start of the halfref bench, looked for on the schematic at ss_cold in fast mode (samples 1 and 2, scratch copies of the deck with the OTA's gate line and outputs saved) | the reset .op leaves the OTA's outputs at 0.04 V and its gate line vcmfb at 0.81 V, since the switched CMFB gives the gate line no DC path, and after release the output common mode recovers through the refresh capacitors by about 0.45 a sample, with the level following it. A DC servo at the .op (vcmfb driven through 1e12 H to the output CM plus vbcm minus vcm, which leaves the refresh capacitors at their clocked charge) starts the outputs at 0.896 V: sample 2 then settles by sample 3 (0.0007 %), but sample 1 still reads 28 % low at the first sample, which kicks the output CM, and takes nine samples. With .ic on vhp and vhn as well, the first samples still read 12 and 36 % low | not taken; the bench keeps twelve samples from the reset .op. The first sample after release, not the hold capacitors or the gate line alone, carries the start |
| Device bypass (`.options bypass=1`) in the halfref bench, tried for CI time on copies of the decks of the CI run of 39fd41e (extracted) and through `signoff sim signoff/halfref.toml halfref --corner ss_cold --at lp=0 --samples 5` | it saved only 13 % of the CPU time (312 against 361 s at tt with lp, sample 1) and moved the level: by -8 and -10 uV in low-power mode (tt and ss_cold, sample 1), and by +17.9, +7.7, +3.5, -8.9 and +9.1 uV at ss_cold in fast mode (samples 1 to 5), with the drift over the last sample up from about 1 to 5 or 6 uV in low-power mode. In halfref_start it read 0.070 / 0.051 % at tt and 0.042 / 0.032 % at ss_cold against 0.007 / 0.022 % and 0.089 / 0.006 % without it | not taken in any generator deck |
| itl4 40 and trapezoidal damping (xmu 0.4) in the halfref bench, tried for CI time on a copy of the deck of the CI run of 2d355a9 (tt, fast mode, sample 1, extracted), one ngspice alone | as it stands the deck took 15,886 time points with 28 % of them rejected, 4.1 Newton iterations a point and 68 % of the time in loading the devices; most points fall in the half clk period after each rising clk edge, three periods of four, where the generator settles at reltol 1e-4. itl4 40 gave the same iterations and points, so every rejection is the truncation error's. xmu 0.4 gave 1.6 % fewer points and moved the level by -8 uV (error_pct 0.00694 against 0.00594 %) | not taken |
| Six samples in place of nine with the .ic start, tried for CI time (copies of the bench through `signoff sim signoff/halfref.toml halfref --corner tt,ss_cold --at lp=0 --samples 5`, extracted, beside the same command with nine) | six samples are about 28 % fewer clock periods, but the level is not settled there: the twelve runs moved by -22.9 to +16.3 uV against nine samples (tt sample 4 by +16.3 uV, ss_cold sample 4 by -22.9 uV), ss_cold sample 5 read 0.0267 against 0.0253 % and the nominal run 0.0049 against 0.0045 %, with up to 24.2 uV of drift over the last sample against 4.1 uV with nine | not taken; the bench keeps nine samples |

## Open issues

Both configurations now simulate the generator with the parallel fingers of each transistor merged (doc/layout.md), and a merged device draws one mismatch sample for all its fingers. In the CI run of 86cd546 the row's worst samples are 0.0185 / 0.0207 % at tt, 0.0515 / 0.0148 % at ss_cold and 0.0152 / 0.0123 % at ff_hot (fast / lp), so ss_cold in fast mode (sample 2) and tt in low-power mode (sample 5) miss, against 0.0224 % at ss_cold in fast mode and met elsewhere with the finger-by-finger netlist. Without mismatch the level is the same, 0.0051 % at tt in fast mode. In the CI run of 927c5f5, whose sequencer has two more drivers and so draws the samples in another order, the worst samples are 0.0119 / 0.0159 % at tt, 0.0244 / 0.0138 % at ss_cold and 0.0179 / 0.0069 % at ff_hot, so only ss_cold in fast mode misses (sample 5), and the level without mismatch reads 0.0045 %. With the bench's .ic start that draw reads 0.0253 % on a settled level (Bench settling), so the miss is the circuit's and not the bench's.

Before the bench's .ic start, at ss_cold in fast mode it read the level before some draws had settled. A scratch copy of benches/halfref.sp that prints the level after every sample (sample 2, extracted, run by a helper in the previous round) read 0.0808, 0.0503, 0.0337, 0.0256 and 0.0216 % of Vr at samples 8 to 12, each step about half of the one before. Twenty samples from the reset .op (copies of the CI decks of 34917a9, extracted, reltol 1e-4, maximum step tclk/25) settle it at 0.01794 %, with a drift of 0.7 uV over the last sample. Sample 1, though, reads 0.02221 % at twenty samples with a drift of -2.6 uV (0.02243 % at twelve), below Vr/2, so one draw misses on a settled level and the miss is not only the slow step 3 settling of the section Settling under mismatch carried from sample to sample.

The generator now meets the level without mismatch at tt, ss_cold and ff_hot in both modes (schematic, see Results). What is left at ss_cold in fast mode is shared by the finite gain of the OTA at a 0.2 V swing per side (X at -0.04 mV in step 3, worth -0.05 mV), the end of the step 3 settling at the read point (time constant about 5 ns, worth some -0.04 mV) and the droop of vrefp and vrefn through their 10 ohm after C1 draws its charge in step 1 (-0.14 mV on the C1 plate, worth -0.04 mV). The pairing of the C1 and C2 ref and vcm switches leaves the steps 1 and 2 residues of opposite sign, so they partly cancel, and it is a balance between an lvt gate and a native nfet. Under mismatch, ff_hot in low-power mode is the tight case (0.0193 % worst of five samples, 0.0125 % without mismatch), and the five samples at tt and at ff_hot in fast mode were not run. The layout does not follow it yet (19 nfets of the core change to nfet_03v3_nvt at L = 0.5 um, eight pfets and the p1_b port go, and the four ref switches double in width).

With single nfets on p1 the level integrator 1 sees (vh_edge_mv) is within 0.1 to 5 mV of the settled level at every corner, against 18 to 28 mV before, because p1_b no longer touches vh. What is left is the p1 nfet injection at the end of the edge, and dac_linearity with it is in the modulator note (0.010 % at ss_cold, 0.049 % at tt and 0.087 % at ff_hot).

On the extracted generator the row was still missed in fast mode after the first attempt of Settling under mismatch, and after the p1 riser it misses only at ss_cold in fast mode (see the end of that section). With the first attempt alone, the worst of 5 samples reads 0.0209 % at tt, 0.0285 % at ss_cold and 0.0239 % at ff_hot (`signoff sim signoff/halfref.toml halfref --corner C --at lp=0 --samples 5`, extracted), against 0.0194, 0.0669 and 0.0250 % in the CI run before it. Two things are left. At ss_cold the output that is low in step 3 settles with a time constant of about 5 ns whose cause is not found, and a residue of step 1 of either sign remains. At every corner the extracted level sits 0.1 to 0.2 mV high, which is most of the 0.16 mV budget before mismatch is added. In low-power mode the first attempt meets at ss_cold and ff_hot (0.0151 and 0.0176 %) and misses at tt (0.0223 %, three samples of five).

The supply current follows bias_gen: 663 to 778 uA in fast mode at ff_hot over the samples (old amplifier 643 to 742 uA), against the 580 uA budget, which was set with a fixed 10 uA. With the ideal 10 uA sink the new amplifier draws 455 to 503 uA at tt and 476 to 517 uA at ff_hot in fast mode over the samples (the old one 469 uA at tt without mismatch), so it is inside the budget with a fixed bias; the excess comes from bias_gen alone. Fitting the budget at ff_hot needs a bias that does not rise 44 % there, or an amplifier with 20 % less current, which the ss_cold settling can't spare today.

The amplifier bench (benches/halfref_ota.sp) lost its generator instance when the core dropped p1_b, and the CI run of this round stopped there ("Too many parameters for subcircuit type halfref_core"). With the port list mended, `signoff sim signoff/modulator.toml halfref_ota --corner tt,ss_cold,ff_hot --at lp=0,1` (schematic) gives gain 91.8 / 89.5 dB at tt, 87.8 / 85.7 dB at ss_cold and 82.3 / 77.7 dB at ff_hot (fast / lp), pm 82.8 deg and cm_pm 86.9 deg at worst. The gain at ff_hot fell from 93.3 / 90.9 dB, which we take to be the off-state leakage of the native switches at 85 C loading X and the outputs; it was not traced further.

Running a deck by hand needs the PDK's ngspice start-up file (libs.tech/ngspice/spinit, which sets ngbehavior=hsa) as .spiceinit, for example through SPICE_USERINIT_DIR. The sign-off tool writes its own.
