# Switched-capacitor networks and quantizer

The two integrator networks are the capacitors and transmission gates around ota_int1 and ota_int2. Each half has a sampling capacitor Cs, a DAC capacitor Cd and an integrating capacitor Ci. Cs and Cd share one far plate, which goes to vcm on p2e and to the summing node on p1e, so these switches open first and the sampled charge does not depend on the signal-side switches (bottom-plate sampling). Every switch is a transmission gate of nfet_01v8_lvt (L = 0.15 um, bulk on vss) and pfet_01v8_lvt (L = 0.35 um, bulk on vdda). The MIM bottom plate (c1) always faces the driven side, and Ci has its bottom plate on the OTA output.

In phase 2 the input (vin or x1) is sampled on Cs while the Cd plates are reset to vcm. In phase 1 the Cs plate goes to vcm and the Cd plate to the level chosen by level_select, and the charge moves onto Ci. With the summing node p on the OTA's inn and Ci from sump to outp, the integrator output rises with the input. Here is one clock of integrator 1 as an example: an input of 0.24 V with code +1 moves x1 by 0.25 (0.24 - 0.4) = -0.04 V.

The quantizer is a ladder of 32 equal res_high_po segments and four latch comparators. Comparators 3 and 2 compare x2 with +0.15 V (taps t19, t13) and +0.05 V (t17, t15). Comparators 1 and 0 compare -x2 with the same pairs and give therm on q_b, so the cleared quantizer reads 0011 (code 0).

## Capacitors

| Capacitor | Value per side | Drawn as |
|---|---|---|
| Cs1, Cd1 | 1 pF | one 22.21 x 22.21 um MIM each |
| Ci1 | 4 pF | four 1 pF units |
| Cs2, Ci2 | 0.5 pF | four 0.125 pF units (7.76 x 7.76 um) each |
| Cd2 a, Cd2 b | 0.125 pF | one unit each |
| ladder tap decoupling | 1 pF per tap | one 1 pF MIM from each tap to vss |

The MIM model gives 2 fF/um^2 on (W + 0.15 um)(L + 0.15 um), checked with an AC run. The kit's model has no MF parameter, so MF on the symbol is ignored without a warning. Every multiple is therefore a repeated instance.

Estimated wire loads (Cw..., capa.sym) are 2 % of each MIM capacitor on its bottom-plate node plus 2 fF per 10 um of route. The networks carry their own, and spice/integrator1.sp, spice/integrator2.sp and spice/quantizer.sp add the routes between leaves.

## Switches

Sizes were set at ss_cold (ss, 1.62 V, -40 C). The resistance comes from a .dc sweep of each gate size with its node swept from 0.5 to 1.3 V and 1 mV across it. Every gate is worst near 0.85 V, where the nfet has stopped conducting and the pfet still has little overdrive.

| Switch (per side) | Phase | nfet / pfet W (um) | R at its level, ss_cold | R max over 0.5 to 1.3 V, ss_cold |
|---|---|---|---|---|
| int1 input | p2 | 10 / 20 | 1.18 k at 0.9 V | 1.25 k |
| int1 Cs1 plate to vcm | p1 | 30 / 60 | 0.39 k | 0.41 k |
| int1 far plate to vcm | p2e | 20 / 40 | 0.59 k | 0.62 k |
| int1 far plate to sump | p1e | 30 / 60 | 0.39 k | 0.41 k |
| int1 Cd1 plate to vcm | p2 | 12 / 24 | 0.98 k | 1.04 k |
| int1 DAC to vrefp | dp2 (p), dm2 (n) | 2 / 10 | 0.68 k at 1.3 V | 4.3 k |
| int1 DAC to vhp | dp1 (p), dm1 (n) | 4 / 12 | 0.86 k at 1.1 V | 2.6 k |
| int1 DAC to vcm | dz | 10 / 20 | 1.18 k | 1.25 k |
| int1 DAC to vhn | dm1 (p), dp1 (n) | 8 / 8 | 0.41 k at 0.7 V | 2.8 k |
| int1 DAC to vrefn | dm2 (p), dp2 (n) | 4 / 4 | 0.38 k at 0.5 V | 5.8 k |
| int1 reset across Ci1 | rst | 2 / 4 | 6.3 k | 7.7 k |
| int2 input, far plate to vcm | p2, p2e | 4 / 8 | 3.0 k | 3.5 k |
| int2 Cs2 plate to vcm, far plate to sump | p1, p1e | 8 / 16 | 1.5 k | 1.6 k |
| int2 DAC unit switches and unit reset | u.., p2 | 1 / 2 | 12.9 k at 0.9 V | 16.4 k |
| int2 reset across Ci2 | rst | 1 / 2 | 12.9 k | 16.4 k |

At tt the same gates measure about a third of these values, and at ff_hot about a fifth. The DAC gates only need to be low near their own level, because the plate starts from vcm and ends at the level.

The phase lines see these gate loads (gate area times 8.5 fF/um^2 plus overlap, an estimate, not extracted):

| Line | int1_network | int2_network |
|---|---|---|
| p1_b, p1e_b | 0.42 pF each | 0.11 pF each |
| p1, p1e | 0.11 pF each | 0.03 pF each |
| p2_b / p2e_b | 0.31 / 0.28 pF | 0.08 / 0.06 pF |
| p2 / p2e | 0.08 / 0.07 pF | 0.02 / 0.01 pF |
| level lines (dz_b largest) | 0.14 pF | 0.014 pF |

## Comparator

The comparator is a dynamic latch with a signal pair (inp, inn) and a threshold pair (refn, refp) on one tail, after the regenerative latch of the thesis on high-speed oversampled noise-shaping A/D converters, Section 5.4, with no preamplifier. inp and refn pull latch_n, inn and refp pull latch_p, so latch_n falls first when inp - inn > refp - refn. While lat is low the four precharge pfets hold both latch nodes and both drain nodes at vdda. The latch resolves at the rising edge of lat. Two inv_1 cells give equal loads on the latch nodes and drive a nor3b_1 / nor2_1 SR latch on vccd, which holds q while the latch precharges. rst_n low forces q = 0. lat_b is not used inside the cell.

| Device | Type | W / L (um) |
|---|---|---|
| signal and threshold pairs | nfet_01v8_lvt | 2 / 1 |
| tail | nfet_01v8 | 2 / 0.15 |
| cross-coupled nfets | nfet_01v8 | 2 / 0.3 |
| cross-coupled pfets | pfet_01v8 | 1 / 0.3 |
| precharge | pfet_01v8 | 0.5 / 0.15 |

Each input loads its node with 3.6 fF while lat is low and 15 fF while it is high (AC run at tt, inputs near vcm).

## Results

All figures below are from scratch transients of the schematics at the stated corner, fast mode (T = 100 ns) unless said otherwise. The integrator runs use a behavioural stand-in for the OTA (gm 0.6 mS and 60 dB for int1, 0.24 mS and 50 dB for int2), because the transistor OTAs did not exist yet. Settling is the difference between the same code sequence run at T = 100 ns and T = 1000 ns, so the stand-in's finite gain drops out.

| Check | Corner | Result | Target |
|---|---|---|---|
| Cs1 sampling error 20 ns after p2, 0.24 V step | ss_cold | 0.046 % | 0.05 % in about 20 ns |
| int1 x1 at the end of phase 1, fast minus slow, steps up to 0.26 V | ss_cold | 4.6e-4 V worst (0.18 % of the step) | 0.05 % |
| int1 x1 at the end of phase 2, where Cs2 samples it | ss_cold | 1.4e-4 V worst (0.054 % of the step) | 0.05 % |
| int1 the same at the end of phase 1 with every switch 8 times wider | ss_cold | 5.9e-4 V worst | (stand-in floor) |
| int1 with the transistor ota_int1 (10 uA into ib), x1 steps from the third clock on | tt | within 1e-4 V of the ideal steps | |
| int1 x1 against the ideal recurrence, 10 clocks, all five codes | tt | within 0.3 % (stand-in gain) | |
| Cs2 sampling error 40 ns after p2 | ss_cold | 0.035 % | 0.5 % in 40 ns |
| int2 x2 at the end of phase 1, fast minus slow, steps up to 0.5 V, Cs2 transfer gates still 4 / 8 um | tt | 1.2e-4 V worst | 0.5 % |
| int2 x2 at the end of phase 1, fast minus slow, quantizer load | ss_cold | 8.0e-4 V worst (0.22 % of the step) | 0.5 % in 40 ns |
| int2 the same at the end of phase 2 | ss_cold | 4.1e-4 V worst | |
| ladder current, taps | tt | 20.08 uA, 0.825 / 0.875 / 0.925 / 0.975 V | 20 uA |
| quantizer codes for x2 = -0.2, -0.1, 0, +0.1, +0.2 V | tt, ss_cold, ff_hot | 0000, 0001, 0011, 0111, 1111, held until the next latch | |
| quantizer after rst_n | tt, ss_cold, ff_hot | 0011 | 0011 |
| quantizer thresholds, slow ramp of x2, 1 mV steps | tt | -150.2, -50.2, +50.8, +151.8 mV | +-50, +-150 mV |
| comparator offset, sigma of 24 samples (tt_mm, seeds 1 and 2) | tt | 9.75 mV, mean -0.3 mV | about 10 mV |
| quantizer vdda current | tt / ss_cold / ff_hot | 2.8 / 2.5 / 3.1 uA | about 10 uA |
| quantizer vccd current | tt / ss_cold / ff_hot | 0.36 / 0.30 / 0.52 uA | |

The int1 residue of 0.18 % at the end of phase 1 at ss_cold is set by the stand-in OTA. Widening every switch by eight does not reduce it, and x1 keeps settling in phase 2, so at the end of phase 2, where integrator 2 samples it, the residue is 0.054 %. The transistor ota_int1 must be checked for this in its own network.

One run at tt used the transistor ota_int1 as it stood. The first two clocks after rst falls came out wrong (x1 moved by -0.016 V and then +0.163 V against -0.14 V and +0.26 V), and every later step matched the ideal recurrence within 1e-4 V. The lost charge stays in x1 as a 0.034 V offset. This points at the OTA's common-mode loop or bias settling after reset rather than at the network, and is left to the OTA's own checks.

Both integrators were later run with their transistor amplifiers in these networks, with the real sequencer, bias and quantizer, at tt, ss_cold and ff_hot in both modes (benches/settling.sp). Integrator 1 settles within 0.045 % at 40 ns and integrator 2 within 0.31 %, with the switch sizes above. The figures are in the note on the integrator amplifiers and bias, section Settling.

Kickback onto x2 was read with x2 driven through 100 ohm and 0.3 pF per side. At the latch edge x2p dips by 1.4 mV and x2n by 3 mV, and both recover within 1 ns. This is a common-mode kick mostly. ota_int2 has a higher output impedance than 100 ohm, so the kick on x2 in the modulator will be larger and must be checked there.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| int2 steps of -0.97 V instead of -0.3 V | the DAC unit plate nets were named uap, ubp and so on, the same as the control ports, so each plate was tied to its own control line | plate nets renamed cdap, cdbp, cdan, cdbn |
| Cs1 sampling error 1.6 % at 20 ns at ss_cold | the shared far-plate switch also carries the reset charge of Cd1, and both the far switch and the Cd1 reset switch (10 / 20 and 6 / 12) were too weak near vcm | far switch 20 / 40, Cd1 reset 12 / 24, error 0.046 % |
| int1 transfer error 0.5 % of the step at ss_cold | the Cs1 plate and far-plate switches near vcm have 0.2 V of overdrive at ss_cold and run in saturation during the charge transfer | both 30 / 60, error down to the stand-in floor |
| thresholds off by more than 50 mV (x2 = 0.1 V read as 1111) | each latch edge pulled the ladder taps down by 0.2 V through the gates of the threshold pairs, while x2 was held by its driver | 1 pF MIM from each tap to vss, thresholds within 2 mV |
| int2 transfer error 0.8 % of the step at ss_cold | Cs2 plate and far-plate switches of 4 / 8 um near vcm, as in int1 | both 8 / 16, error 0.22 % |
| comparator offset 19.7 mV | input pairs of 1 / 0.5 um and a minimum-length latch | inputs 2 / 1 um and latch nfets 2 / 0.3 um, 9.75 mV |

## Notes for integration

No switch pfet has a well of its own tied to the driven side. Such a well is forward-biased while the switch is off, so every pfet bulk is on vdda, and the resistances in the table include that body effect. Ci2 is 0.5 pF, as the scaling s2 = 1/4 needs.
