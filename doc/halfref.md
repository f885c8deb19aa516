# Half-reference generator

The generator makes the half level Vr/2 for the DAC of integrator 1 without relying on a capacitor ratio. It follows the divide-by-two of the thesis on high-speed oversampled noise-shaping A/D converters, Section 3.4.2. One OTA and four capacitors per side run three steps every clock, and the result is held on Ch and on the selected DAC capacitors during phase 1.

| Step | When | C1 | C2 | C3 | C4 | OTA |
|---|---|---|---|---|---|---|
| 1 | slot 2 (s2, s2e) | ref | vcm | vcm | vcm | unity gain, X to output |
| 2 | slot 3 (s3) | vcm | ref | feedback | feedback | integrating |
| 3 | phase 1 (p1) | feedback | feedback | vcm | floating | drives Ch and Cd1 |

Here ref is vrefp on the p side and vrefn on the n side, and "feedback" means the bottom plate is on the OTA output while the top plate stays on the summing node X. Step 2 leaves Vo2 = (C1 - C2) Vr / (C3 + C4), and step 3 gives Vo3 = (C2 Vr + C3 Vo2) / (C1 + C2), which is Vr/2 up to the product of two mismatches. The OTA offset cancels because X sits at the offset in all three steps and C3 and C4 are reset with their output-side plates on vcm.

The X-side reset (s2e) opens 1 ns before the slot 2 switches open, so the charge on X is fixed while every other plate is still driven. After that no switch touches X, and the only later charge that can reach it is the injection of the C4 switch as C4 is left floating. The OTA outputs are shorted differentially by sh in the gap before slot 2, so that step 1 starts near zero. Note that the OTA has no feedback for about 2 ns before steps 2 and 3 and swings by up to 0.5 V in that gap. It recovers well inside each step, but it is the first thing to look at if settling ever gets tight.

## Cells

| Cell | Ports |
|---|---|
| halfref_ota | vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b |
| halfref_core | vdda vss vrefp vrefn vcm xp xn op on vhp vhn p1 p1_b p1e p1e_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b |
| halfref (spice/halfref.sp) | vdda vss vrefp vrefn vcm ib vhp vhn p1 p1_b p1e p1e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b |

In halfref, xp (fed back from op) goes to the OTA's inn and xn to inp. The OTA does not use p1 and p2, and the core does not use p1e, because no summing-node switch opens at the end of phase 1.

## OTA

The OTA is a folded cascode with an nfet_01v8_lvt input pair and gain boosting on both cascodes. The pfet cascodes are regulated by single-ended boosters, each an nfet-input folded cascode that holds its fold node at vbref. We use a regular nfet_01v8 pair in these boosters because its higher threshold leaves room between their tail and their output, which must reach 0.5 V at ss_cold. vbref comes from a replica of the top source and its cascode, and the same replica branch makes the nfet bias, so that the top sources and the tail track each other in both modes. The nfet cascodes are regulated cascodes with a single common-source booster, which puts their sources at one Vgs (0.47 V at tt). Everything is mirrored from the diode on ib, so lp scales every current by four.

The CMFB is continuous. Two long nfet pairs (W/L = 1/2) compare outp and outn with vcm, and their summed current drives the whole bottom sink through a 1:2 pfet mirror and a 1:5 nfet mirror. We chose this over a switched-capacitor CMFB because it gives a defined operating point in .op and in the AC bench, injects nothing onto the outputs at phase edges, and needs no running clock while reset holds the phases still. Its weak point is gain at full swing in low-power mode, described under Open issues.

| Device | Type | W/L (um) | Role | tt, fast mode |
|---|---|---|---|---|
| MINP, MINN | nfet_01v8_lvt | 40/0.5, nf=4 | input pair | 73 uA each, gm 1.31 mS |
| MTAIL | nfet_01v8 | 160/1 | tail | 146 uA, drain at 0.29 V |
| MPSA, MPSB | pfet_01v8_lvt | 180/1 | top sources | 172 uA, fold nodes at 1.42 V |
| MPCA, MPCB | pfet_01v8_lvt | 100/0.5 | boosted cascodes | 99 uA, gates at 0.82 V |
| MNCA, MNCB | nfet_01v8_lvt | 60/0.5 | boosted cascodes | 99 uA, gates at 1.10 V |
| MNMA, MNMB | nfet_01v8 | 53/0.25 | sinks under CMFB | 99 uA, drains at 0.47 V |
| MBNA, MBNB | nfet_01v8_lvt | 20/1 | nfet-cascode boosters | 5.5 uA |
| MTIx1, MTIx2 | nfet_01v8 | 4/0.5 | pfet-cascode booster pairs | 10 uA tail each booster |
| MC1 to MC4 | nfet_01v8_lvt | 1/2 | CMFB pairs | 10 uA tail each pair |
| MPB | pfet_01v8_lvt | 10/1 | ib diode | 10 uA (2.5 uA with lp) |

The supply current of the OTA is 470 uA at tt in fast mode and 114 uA in low-power mode, both from the operating point and the halfref transient.

## Capacitors and switches

Every capacitor is built from 0.25 pF sky130_fd_pr__cap_mim_m3_1 units of 11.03 um square (253 fF at 11.1 um was measured in ngspice, and the unit was trimmed to 250 fF). C1 and C2 are four units, C3, C4 and Ch two units each, per side. The top plate (c0) of C1 to C4 is on X, and Ch sits between vhp or vhn and vss. Estimated wire loads are 2 % of each capacitor on its bottom-plate node plus 2 fF per 10 um of route.

Every switch is a transmission gate of nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt (L = 0.35 um, the shortest the lvt pfet model accepts), with the nfet bulk on vss and the pfet bulk on vdda.

| Switch | nfet/pfet W (um) | Phase |
|---|---|---|
| X reset (MXP, MXN) | 4/8 | s2e |
| C1, C2 to ref | 6/12 | s2, s3 |
| C1 to C4 to vcm | 8/16 | s2, s3, p1 |
| C3, C4 to output | 6/12 | s3 |
| C1, C2 to output | 8/16 | p1 |
| output to vhp/vhn (MHP, MHN) | 16/32 | p1 |
| output short (MSH) | 2/4 | sh |

## Results

All figures are from the schematics with estimated wire loads. Each mismatch sample is one seeded draw of the sign-off tool, five per corner and mode.

| Figure | Deck | tt fast | tt lp | ss_cold fast | ss_cold lp | ff_hot fast | ff_hot lp | Limit |
|---|---|---|---|---|---|---|---|---|
| gain_db | benches/halfref_ota.sp | 92.0 | 89.3 | 85.5 | 85.1 | 92.7 | 89.2 | 70 min |
| pm_deg | benches/halfref_ota.sp | 89.7 | 88.8 | 94.5 | 90.0 | 88.0 | 88.2 | 60 min |
| cm_pm_deg | benches/halfref_ota.sp | 76.2 | 63.7 | 91.6 | 78.0 | 68.9 | 53.1 | 45 min |
| error_pct, worst of 5 samples | benches/halfref.sp | 0.0074 | 0.0175 | 0.0446 | 0.0091 | 0.0166 | 0.0299 | 0.02 max |
| error_pct, no mismatch | benches/halfref.sp | 0.0036 | 0.0060 | | | | | |

Two of the thirty samples miss the limit (ss_cold fast, sample 5, and ff_hot lp, sample 2). The gain is the lower of the value at rest and at the full 0.4 V output swing, and the phase margin is the lowest of the three step networks, with step 3 at full swing. The CM margin is found with Blackman's impedance relation at the CMFB gate line, comparing that node's impedance with the CMFB sense node grounded for AC and without.

At tt in fast mode, vh drops to 160 mV when Cd1 (charged to vcm) joins the hold capacitors, and it is within 80 uV (0.01 % of Vr) of its final value 25 ns after p1 rises and within 8 uV after 31 ns, out of 48 ns. In low-power mode the same points are 130 ns and 185 ns out of 198 ns. Doubling the ref switches (C1 and C2 to vrefp and vrefn) moves the level by +37 uV in fast mode and +29 uV in low-power mode at tt, that is 0.0046 % and 0.0036 % of Vr, against the 0.002 % we aimed for. Because the shift is about the same with four times the settling time, it is charge and not settling, but its path to X has not been found yet.

## Problems met and their fixes

| Problem | Cause | Fix |
|---|---|---|
| Netlist fails on the lvt pfet | pfet_01v8_lvt has no model bin at L = 0.15 um | switch pfets at L = 0.35 um |
| Output CM 60 mV low in low-power mode | top sources and tail were mirrored at different drain voltages, and half of the sink was fixed | nfet bias taken from the replica branch at the source's own Vsd, whole sink under CMFB |
| error_pct 0.019 % at tt without mismatch | CMFB pairs (W/L = 4/1) saturated at 0.2 V per side, so the CM crept by 20 mV through phase 1 and the unequal resistance of the vhp and vhn switches turned the CM current into a differential error | CMFB pairs at W/L = 1/2, cascode branch raised to 100 uA, output switch doubled, giving 0.0036 % |
| 25 degree margin and a 90 MHz resonance in step 3 | the copies in the AC bench shared reference nodes, so the CM test current of one copy reached another copy's loop | each copy has its own references |
| CM margin 33 degrees in step 2 at ff_hot in low-power mode | slow CMFB mirror nodes at a quarter current | sinks at L = 0.25 um and smaller pfet mirrors, giving 53 degrees |
| error_pct 0.006 % against 0.019 % for the same circuit | ngspice's default reltol of 1e-3 | reltol = 1e-4 in the deck, equal to the sign-off setting, and checked against 1e-5 |

## Open issues

The output CM is the main weakness. Under mismatch the CM at the end of phase 1 spreads by about 40 mV (sigma) in fast mode and 55 to 70 mV in low-power mode, and in low-power mode it also drifts by up to 100 mV during phase 1, because the CMFB pairs lose most of their gain at 0.2 V per side when their current is a quarter. Both failing samples sit at the edge of the output range (vhp at 1.23 V at ss_cold, vhn at 0.55 V at ff_hot), where one cascode leaves saturation. A CMFB whose sensing does not depend on the bias current, such as a switched-capacitor CMFB with a defined DC path, or CMFB control on the top sources as well, is the next step. The ss_cold and ff_hot figures above were run once, without any further tuning.

The ref-switch check above is not met yet. The ref switches open after X is isolated, so their own injection should not reach the level, and the path is still to be traced (for example by probing the charge on X across the slot 3 and slot 0 edges).

Running a deck by hand needs the PDK's ngspice start-up file (libs.tech/ngspice/spinit, which sets ngbehavior=hsa) as .spiceinit, for example through SPICE_USERINIT_DIR. The sign-off tool writes its own.
