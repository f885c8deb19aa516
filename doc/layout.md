# Layout of the half-reference generator

The generator is drawn as one cell, halfref, with the OTA placed above the core on a common vertical axis. Three short Magic Tcl scripts draw it: layout/halfref_core.tcl and layout/halfref_ota.tcl draw the two cells, and layout/halfref.tcl places them and routes X, the outputs, the shared supplies and the phases between them. They share the drawing procedures of layout/lib.tcl. Every transistor comes from the kit's device generator in sky130A.tcl, every capacitor from its MIM generator, and everything else is painted with Magic's own commands. `make layout` writes build/layout/*.gds (and the .mag views), and `make layout-png` redraws the pictures in doc/ with KLayout (layout/png.py) and prints each cell's size.

![drawn generator](halfref_layout.png)

| Cell | Size (um) | Area (um2) |
|---|---|---|
| halfref_core | 188.8 x 143.3 | 27046 |
| halfref_ota | 293.6 x 116.5 | 34216 |
| halfref (both and the routing band) | 293.6 x 270.3 | 79356 |

The drawn generator matches spice/halfref.sp with the schematics of halfref_ota (switched-capacitor CMFB, start-up device MST) and halfref_core (C4 output switches on s3e, native nfets for the switches near mid-supply, phase-1 switches without pfets). Neither schematic carries estimated wire loads any more, so the generator is judged on its extraction alone.

## Rows and channels

Both cells use the same scheme, so that a changed size or an added device is a one-line edit of a table. The nfets stand in one row and the pfets in another, each inside its own tap ring (p+ in the substrate on vss, n+ in one n-well on vdda). Between the rows run two channels of metal2 tracks, one per net, the nfet channel next to the nfet row and the pfet channel next to the pfet row. Each device is drawn by the kit's generator with gate contacts on both ends. Our template joins the two gate bars by a metal1 riser beside the fingers (the generator alternates the contacts for L under 0.26 um), and lays a metal2 source bar and a metal2 drain bar across the fingers. Every terminal then drops on metal3 to its own track, the gate from the bar on the channel side and the source and drain from the ends of their bars, so no two drops share an x position. A net that has devices in both rows gets a metal3 link between its two tracks beyond the ends of the rows. Ports are labelled on metal at the ends of their tracks or drops.

In the core the p-side switches are listed from the axis outward and the n side is their mirror image, with the output short in the middle. In the OTA the bias devices sit at the left end, then the A side, the centre pairs, the mirrored B side, and the CMFB devices in a group of their own at the right end. The centre pairs are interleaved ABBA (input pair, nfet and pfet cascodes, pfet sources), the tail is split into two halves at the ends of the centre, and the sinks under the CMFB are a side-by-side pair. Every OTA device keeps the finger count of its schematic, so that the extracted devices fall in the same model bins. The switches of the core are cut into fingers of 3 to 4 um (one finger below 4 um), which keeps their rows low.

The nfets near mid-supply are native sky130_fd_pr__nfet_03v3_nvt devices (L = 0.5 um), drawn by the same template as the others. The kit's generator paints them as thick-oxide diffusion, and Magic grows the thick-oxide, native and tip implant areas from it when the GDS is written. They stand in two groups on each side of the nfet row, the phase-1 switches (MH, M1O, M2O) on both sides of the native output short and the vcm and X switches (M1C to M4C, M3P, MX) at the outer end, with the lvt switches of C3, C4 and the references (M3O, M4O, M1R, M2R) between them. So each group's markers form one area, and the gap of more than 2 um between neighbouring diffusions is wide enough between the groups. Both the KLayout deck and Magic's full rules accept it without any drawn marker. The phase-1 switches have no pfet, so the pfet row holds nine devices per side and is now narrower than the nfet row.

| Switch (p side) | nfet | W/L (um), fingers | pfet W/L (um), fingers | Gates |
|---|---|---|---|---|
| MHP | nfet_03v3_nvt | 16/0.5, 4 | none | p1 |
| M1OP, M2OP | nfet_03v3_nvt | 8/0.5, 2 | none | p1 |
| M3OP, M4OP | nfet_01v8_lvt | 6/0.15, 2 | 12/0.35, 3 | s3, s3e |
| M1RP, M2RP | nfet_01v8_lvt | 12/0.15, 3 | 24/0.35, 6 | s2, s3 |
| M1CP, M2CP | nfet_03v3_nvt | 4/0.5, 1 | 16/0.35, 4 | s3, s2 |
| M3CP, M4CP | nfet_03v3_nvt | 8/0.5, 2 | 16/0.35, 4 | s2 |
| M3PP | nfet_03v3_nvt | 8/0.5, 2 | none | p1 |
| MXP | nfet_03v3_nvt | 4/0.5, 1 | 8/0.35, 1 | s2e |
| MSH (centre) | nfet_03v3_nvt | 2/0.5, 1 | 4/0.35, 1 | sh |

## CMFB of the OTA

The CMFB group holds MCS and MCD in the nfet row, MCR at the right end of the pfet row, and the sixteen switches of the four refresh cells, four nfets and four pfets per cell. Each cell's switches stand together in both rows, the two on the gate-side plate (vbcm, vcmfb) first and the two on the output-side plate (vcm, the output) after them. The CMFB's own nets (the refresh plates, vbcm, vcmfb and vcm) are linked between the channels beyond the right end of the rows, and the other shared nets beyond the left end as before.

The seven capacitors stand in one row above the pfet row, with their bottom plates on one line:

| Capacitor | Size (um) | Top plate | Bottom plate | Place |
|---|---|---|---|---|
| CRap, CRan, CRbp, CRbn | 7 x 7 | rap_g, ran_g, rbp_g, rbn_g | rap_o, ran_o, rbp_o, rbn_o | over their own four switches |
| CS1, CS2 | 10 x 10 | vcmfb | outp, outn | over the centre pairs |
| CF | 15.5 x 15.5 | vcmfb | vss | over the centre pairs |

A refresh capacitor drops on metal4 straight onto the terminals of its switches, the top plate onto a gate-side switch and the bottom plate, through the generator's metal4 strip and a short jog, onto an output-side switch. The sense and filter capacitors drop onto their nets' tracks in the pfet channel at places where no device drop lies, which the wide fingers of the centre pairs leave free. CF's vss drop runs on through both channels to the vss track of the nfet channel.

The OTA's ports at the bottom edge are placed at equal distances from the axis, with vss, outp, vdda and ib on the left and vss, outn, vcm, p1, p1_b, p2 and p2_b on the right, next to the CMFB. In the core, vcm and p1 rise on the n side to meet them. The core has no p1_b, so the top cell routes p1_b to the OTA alone and labels it on the OTA's own port.

## Capacitor array

C1 to C4 of both sides are 24 of the 48 sky130_fd_pr__cap_mim_m3_1 units of 11.03 um square in one array of 8 columns and 6 rows on a pitch of 16 x 17.5 um, with a ring of dummies whose plates are tied together to vss. The p side holds the left half and the n side is its mirror image. Within each half the four capacitors have a common centroid (row 2.5, middle column), as in this view from the top (D is a dummy):

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 5 | D | D | D | D | D | D | D | D |
| 4 | D | C3 | C2 | C1 | C1 | C2 | C3 | D |
| 3 | D | C4 | C1 | C2 | C2 | C1 | C4 | D |
| 2 | D | C2 | C1 | C4 | C4 | C1 | C2 | D |
| 1 | D | C1 | C2 | C3 | C3 | C2 | C1 | D |
| 0 | D | D | D | D | D | D | D | D |

The top plates of a half are joined on metal4, and X leaves the array between columns 2 and 3 (4 and 5 for xn), upward to the OTA and downward to the X switch. Each bottom plate reaches down on a metal3 tab to a metal2 track in the gap under its row, and the tracks of a net meet on a metal3 riser beyond the dummies. Under every row a vss track runs directly below the plates, then the b1, b2 and b3 tracks, and at the bottom the b4 track between two more vss tracks. The vss tracks are tied to the dummy column. The two hold capacitors of each side stand beside the array, outside the risers, with their bottom plates on vss. The risers keep at least 8.6 um from the centre of the dummy column, because since the pfet row became narrower the rows no longer push them out.

## X and C4's floating plate

In step 3 the summing node X is held by the OTA while C4's bottom plate (b4) floats. Any capacitance from X to its output then acts as a feedback capacitor, and lowers the level by Vr/2 times its share of C1 + C2, so 1 fF costs about 0.024 % of Vr against a budget of 0.02 % for the whole error. A capacitance from b4 to a node that moves in step 3 reaches X through C4 in the same way. On each side op and b1 rise by about Vr/4 in step 3 while b2 falls by as much, so what counts is C(b4, op) + C(b4, b1) - C(b4, b2). The nodes that stay put in step 3 (vss, vcm, vrefp, b3) do no harm, and the phase edges reach both sides alike. Both sums are read from the extracted netlist with layout/wiring.py and kept near zero there:

- X never enters a channel. The X switch stands at the outer end of its rows, and X runs on metal4 from both halves of the switch past the ends of the channels to the array. In the OTA each input gate is taken straight down on metal4 to a metal3 bus of its own below the nfet row.
- The X switch carries metal1 on a fifth of its fingers only (the generator's via coverage of 20 %). The C4 output switch has its source vias at one end of the fingers and its drain vias at the other (coverage +20 and -20), and our template then lays its source and drain bars at the two ends of the fingers, 2.4 um apart in place of 0.18 um. This took C(b4, op) from 2.4 to 1.75 fF. What is left is mostly inside the device (the local interconnect strips of the fingers) and no shield reaches it.
- The b4 tracks are shielded as described under the array, and in the channels they lie between vcm and vss (nfet channel) and beside vdda (pfet channel). The b4 riser and link are the first beyond the array and the rows, so no other net's track runs past them. This took C(b4, b1) and C(b4, b2) from 2.2 and 3.1 fF to 1.4 and 1.3 fF.
- The C4 switch's own coupling to op is then taken up by a b2 finger of length `comp4` beside the b4 riser, set from the extracted couplings alone. In the redrawn core b4 couples 2.44 fF to op (1.75 fF before), and the sum is 0.66 and 0.02 fF at 25.4 and 34 um, so `comp4` is now 34.4 um.
- In the routing band X runs highest, with an empty level and then vss between it and the outputs.
- The coupling from X to its own output is cancelled by an equal one from the other output, which acts with the opposite sign. Each output runs on metal5 over the far side's X jog for a length `comp`. With the native X switch the direct coupling fell from 1.05 to 0.88 to 0.91 fF, while the cross coupling is 1.07 fF at 11.7 um and 0.81 fF at 8 um. At 9.2 um the two agree within 0.015 fF on each side.

Both lengths are set in layout/halfref_core.tcl, and both need a new look at the extracted couplings whenever the switches, the OTA or the routes near X and b4 change. Neither is ever set from the simulated level.

## Use in the modulator

signoff/modulator.toml lists halfref as a `[[cell]]` with its layout, its schematics (spice/halfref.sp and the netlists of halfref_ota and halfref_core) and the extracted netlist below, so every deck of that configuration that holds the whole generator (the modulator, dac_levels, reset_ramp and the model's DAC decks) simulates it extracted. benches/halfref_ota.sp instantiates halfref_ota alone and includes the two leaf schematics as plain SPICE.

## Extracted netlist

`make extract` writes the netlist that both configurations simulate, build/pex/halfref.spice. The sign-off tool extracts the layout with Magic (`signoff extract layout/extract.toml halfref`, wiring capacitance only, net names from the schematic), and sdm/fingers.py then merges the parallel fingers of each transistor into one device with nf fingers. Magic writes every finger as a device of its own, 312 transistors that merge into 123, and ngspice evaluates each device at every Newton iteration. Fingers merge when they share the model, the length, the finger width, the gate, the body and the pair of source and drain nets. The merged device has their summed width, and each side gets the junction areas and perimeters that the fingers have on that net. The MIM units and every wiring capacitor stay as extracted. Both configurations name the file with `extracted`, so the tool matches it against the schematic in LVS (158 devices and 22 ports) and reads its wiring from it (3591 fF).

A merged device draws one mismatch sample where its fingers drew one each. The kit scales the sigma with the whole gate area, so the spread is the same, but a seed gives other samples than it gave the finger-by-finger netlist.

The two netlists were compared at tt without mismatch on scratch copies of the generated decks, each run once with one thread. The halfref bench in fast mode read 0.00513 % of Vr with the merged netlist and 0.00508 % with Magic's, in 467 and 643 CPU seconds. A whole-modulator deck over the first 25 fs clocks (reset, running and release) gave the same 19 codes with both, x1 within 2.5 mV, in 344 and 383 CPU seconds.

## Results

All figures are from the extracted layout. DRC, LVS and extraction were run with `signoff run signoff/halfref.toml --only drc,lvs,pex`, and the wiring and coupling tables with `signoff extract` followed by `python3 layout/wiring.py` on build/extracted/halfref.spice, Magic's netlist before the fingers are merged.

| Check | Result |
|---|---|
| drc, KLayout deck and Magic's full rules | no violation in halfref |
| lvs | 158 devices and 22 ports match |
| pex | 3531 fF of wiring capacitance in halfref, area 77956 um2 |

The run still ends in FAIL, because the pending rows halfref:lvs and halfref:pex stand although nothing fails under them any more.

The wiring capacitance of X, the outputs and the phase lines, in total, to the supplies, and to the capacitors' bottom plates (b1 to b4 of either side, which act as part of C1 to C4):

| Net | Wiring (fF) | to vss and vdda (fF) | to the bottom plates (fF) |
|---|---|---|---|
| xp | 213.86 | 57.02 | 143.91 |
| xn | 211.98 | 55.12 | 143.92 |
| op | 237.48 | 72.98 | 16.24 |
| on | 236.78 | 56.81 | 16.13 |
| p1 | 140.30 | 44.02 | 6.02 |
| p1_b | 52.82 | 10.22 | 0.00 |
| s2 | 38.79 | 9.58 | 6.19 |
| s2_b | 45.83 | 13.64 | 11.84 |
| s2e | 22.85 | 7.51 | 1.74 |
| s2e_b | 20.82 | 7.17 | 1.83 |
| s3 | 27.17 | 6.14 | 3.66 |
| s3_b | 31.91 | 9.84 | 8.74 |
| s3e | 13.23 | 2.19 | 1.58 |
| s3e_b | 9.08 | 2.71 | 2.02 |
| sh | 2.46 | 0.73 | 0.00 |
| sh_b | 2.65 | 0.73 | 0.00 |
| p2 | 59.14 | 9.63 | 0.00 |
| p2_b | 52.13 | 12.26 | 0.00 |

The coupling from each phase line into X, in aF. The phases that switch while X is held (s2e, s2e_b at the end of step 1, p1 and p1_b at the start of step 3) reach both sides alike, so their charge is common mode. p1 and s2 reach X more than before (p1 17 and 67 aF, s2 35 aF), because the native switches on them have gates of L = 0.5 um and stand next to the X switch at the outer end. p1 now rises to the OTA on both sides of the core, so it reaches xp and xn within 2 aF of each other (16 aF apart when it rose on the n side alone), and p1_b no longer reaches the core. The p1 row of both tables is from the drawing with both risers, before the amplifier was resized.

| Phase line | into xp (aF) | into xn (aF) |
|---|---|---|
| p1 | 115.21 | 116.81 |
| p1_b | 0.00 | 0.00 |
| s2 | 114.81 | 114.04 |
| s2_b | 22.51 | 22.27 |
| s2e | 429.24 | 425.51 |
| s2e_b | 609.85 | 604.28 |
| s3 | 29.84 | 29.84 |
| s3_b | 0.00 | 0.00 |
| s3e | 6.34 | 6.34 |
| s3e_b | 0.00 | 0.00 |
| sh | 0.00 | 0.00 |
| sh_b | 0.00 | 0.00 |
| p2 | 0.00 | 0.00 |
| p2_b | 0.00 | 0.00 |

These wiring figures are from before the OTA's input pair, tail and top sources were enlarged. After it, xp and xn carry 216.60 and 214.68 fF, and the four X-to-output couplings below are unchanged to within 0.001 fF.

The couplings that act as feedback capacitors in step 3, in fF:

| Pair | fF |
|---|---|
| xp to op | 0.884 |
| xp to on | 0.895 |
| xn to on | 0.910 |
| xn to op | 0.895 |
| b4p to op | 2.439 |
| b4p to b1p | 1.294 |
| b4p to b2p | 3.741 |
| b4p to op and b1p, less b2p | -0.008 |
| b4n to on | 2.441 |
| b4n to b1n | 1.313 |
| b4n to b2n | 3.745 |
| b4n to on and b1n, less b2n | 0.009 |

The half level of the extracted generator without mismatch, from `signoff sim signoff/halfref.toml halfref --corner tt,ss_cold,ff_hot --at lp=0,1 --samples 0 -j 2` (the halfref bench with bias_gen and the sequencer), against the locked limit of 0.02 % of Vr:

| Corner, mode | error_pct, % of Vr | x_reset_mv | vh_mv | before the redraw, % of Vr |
|---|---|---|---|---|
| tt, fast | 0.0187 | 0.084 | 400.15 | 0.0155 |
| tt, low power | 0.0180 | 0.002 | 400.14 | 0.0192 |
| ss_cold, fast | 0.0074 | -0.096 | 399.94 | 1.635 |
| ss_cold, low power | 0.0076 | 0.003 | 400.06 | 0.0043 |
| ff_hot, fast | 0.0167 | 0.011 | 400.13 | 0.0214 |
| ff_hot, low power | 0.0083 | 0.078 | 400.07 | 0.0279 |

So without mismatch the extracted level now meets the row at all three corners in both modes. The native switches settle the X reset at ss_cold in fast mode (-0.10 mV against -12 mV before), and the level there drops from 1.6 % to 0.0074 %. Every level is now high by 0.06 to 0.15 mV, and tt is the closest to the limit in both modes (0.0187 and 0.0180 %).

The mismatch samples were not run on the redrawn core. Before the redraw, at tt (`signoff sim signoff/halfref.toml halfref --corner tt --at lp=0,1 --samples 5`), the level spread from 0.0077 to 0.0288 % in fast mode and from 0.0140 to 0.0267 % in low-power mode.

The planted fault tests/faults/x_along_p1.patch lays the p-side X jog over the p1 track of the core's nfet channel. Its first version followed the clean jog's extent, from the X switch to the array's exit, which gave 36 um along p1 and raised the coupling from p1 into xp from 101 to 454 aF. On the tt bench without mismatch it moved the level by -0.31 mV, to 0.0204 % (399.84 mV), a thin miss. The present version runs the jog 1 um wide along p1 on to 8 um short of the axis and climbs to the exit only there, as a designer might who keeps X in one straight run under the array. With the enlarged OTA, `signoff extract` and layout/wiring.py on a patched copy give 908 aF from p1 into xp (101 aF clean), and xp to op rises from 0.88 to 1.74 fF and xp to on from 0.90 to 0.93 fF, while the n side is unchanged. `signoff run signoff/halfref.toml --only drc,lvs` passes on the patched copy. On the tt bench without mismatch (`signoff sim signoff/halfref.toml halfref --corner tt --at lp=0 --samples 0`, extracted) the level moves from 400.114 mV (0.0143 %) to 399.523 mV (0.0596 %), three times the limit. Its other corners and low-power mode were not run, and neither was the fault's own run under `signoff run`, which reruns the row with its 5 samples at every corner. It is listed as a [[fault]] of signoff/halfref.toml.

## Problems met and their fixes

| Problem | Cause | Fix |
|---|---|---|
| Magic stopped with "Box out of bounds" | a net absent from an array row left its track extent at its start value | tracks are drawn only for nets present in the row |
| the GDS top cell was named build/layout/halfref_core | saving a cell under a path renames it | the scripts change into build/layout and save by name |
| devices landed off their places | getcell puts the cell's lower-left corner at the box | cells are placed by their origin (`getcell NAME child 0 0 parent X Y`) |
| licon and mcon spacing errors at the tap ring corners | overlapping strips made L-shaped contact areas | the contact strips stop 0.5 um short of the corners |
| metal1 spacing errors at every gate | a 0.23 um wire between the gate bar and the via pad left notches | the via pad abuts the bar and the joint is as wide as the pad |
| metal3 minimum area on via pads | a 0.36 um pad has 0.13 um2 against 0.24 um2 | metal3 pads of 0.5 um |
| MIM spacing to unrelated metal3 (capm.11, 1.34 um) | the bottom-plate tabs of one row came within 0.8 um of the next row's capacitors | row pitch raised from 15.5 to 16.5 um |
| LVS: op shorted to vss | a hold capacitor's vss drop was placed on the x position of the op link | every end-zone position is allocated before the hold capacitors are placed |
| gate positions read wrongly for some devices | the generator writes cells without magscale, in 0.01 um units | the reader takes the unit from the magscale line |
| Tcl errors from `port` and `expand` | our procedures had the names of Magic commands | renamed to pin and rowlist |
| extracted half level 0.25 % of Vr at tt (schematic 0.006 %) | X ran 150 um along the OTA's channel and beside op in the band, and the X switch's drop crossed the channels between op drops, 9 fF from X to op in all | X kept out of the channels, shielded in the band and the X switch moved to the row ends (0.07 to 0.08 % with mismatch) |
| extracted OTA current 5 % low in the first draw | the OTA was drawn with 5 um fingers where the schematic has 10 um, so the devices fell in other model bins | every OTA device keeps its schematic finger count |
| 1 fF left from X to op, and 3 to 4 fF from C4's floating plate to op | full-length metal1 on the switch fingers and an op drop beside a b4 drop | partial metal1 on the X and C4 switches, b4 turned toward vrefp, and the cross-coupled compensation of X (0.085 % to 0.026 % at tt without mismatch) |
| level error rose to 0.046 % when the b4 tracks were moved between static nets | the move cut b4's coupling to b2 more than to op and b1, and these terms cancel each other | a b2 finger beside the b4 riser restores the balance |
| the b2 finger had been trimmed on the extracted level, which amounts to a trim of the judged figure | its length was tuned on the simulated level at tt | the b4 couplings were cut by shields and the C4 switch's bars moved apart, and the finger takes up only the switch's own coupling, set from the extraction (see above) |
| the first drop of the CMFB capacitors found no free place in the pfet channel | the sixteen 1 um switches leave a drop every 1.2 um under the refresh capacitors | a refresh capacitor drops onto its switches' own terminals, and the sense and filter capacitors stand over the centre pairs |
| the OTA was 336 um wide with the sense and filter capacitors beyond the right-hand ports | their drops had been kept out of the rows altogether | capacitors over the centre pairs, 288 um |
| LVS: two extra pfets and ten extra nets after the C4 switch bars were moved | on the mirrored side the pfet (four strips) has our sources on the generator's drain strips, so the bars missed the metal1 at their end | the template swaps the two ends for a mirrored device with an even strip count |
| the C4 switch's own drain-source coupling stayed at 1.1 fF after its bars were moved apart | the local interconnect strips run the full finger length whatever the via coverage | taken up by the b2 finger, which is set from the extraction |
| b4 coupled 1.1 fF to b2 and 0.6 fF to b1 in each array row that holds a C4 unit | the b4 track ran 2.4 um from the b2 track over the width of the array | vss tracks on both sides of the b4 track and under every row's plates |
| Magic stopped on the link of vhp after the phase-1 pfets were removed | vhp has no device in the pfet row any more, so it has no track in the pfet channel | vhp keeps its nfet track only and is not linked |
| MIM spacing errors (capm.11 and capm.2b_a) beside the dummy column after the redraw | the risers had been kept off the array by the wide pfet row, and with the narrower rows they came within 1.2 um of the dummies' bottom plates | the risers start at least 8.6 um from the dummy column's centre whatever the rows' width |
| the b4 sum rose to 0.66 fF and the X couplings fell out of balance by 0.17 fF after the redraw | b4 to op rose from 1.75 to 2.44 fF, and the native X switch couples less to its own output | `comp4` from 25.4 to 34.4 um and `comp` from 11.7 to 9.2 um, both set from the extraction |
| extracted level 0.12 mV high at tt without mismatch | p1 rose to the OTA on the n side only, so it coupled 0.22 fF into b4n and 0.14 fF into b4p, and about 0.07 fF more into each of b1n to b3n. C4 floats in step 3, so its share of the p1 edge lands on X | p1 rises on both sides of the core, which brings every p1 coupling to the plates and to X within 3 aF of its mirror (the level moved by -72 uV) |

## Open items

- Every extracted level was high by 0.06 to 0.15 mV. We traced it at tt in fast mode without mismatch, on the generated deck of the halfref bench at reltol 3e-4 with the maximum step at a hundredth of the clock period, run by hand without the kit's ngspice start-up file (400.124 mV as drawn; with the start-up file, as the sign-off tool runs it, 400.164 mV as drawn and 400.093 mV with the p1 fix below, the same -71 uV step), by moving groups of extracted coupling capacitors to ground on both ends, so that every node keeps its load. Moving all phase-line couplings to analog nodes gave 400.055 mV. By line, p1 to the capacitor plates accounted for +58 uV, s3, s3e and their complements to the plates for +45 uV (s3e_b couples 0.88 fF into b4n and 0.84 fF into b4p), and p2 to the CMFB's switched nodes and gate line for -50 uV, the last through a 7 mV shift of the output common mode (p2 couples 5.9 fF into the p-side refresh node rap_o against 1.8 to 2.3 fF into the other three). The p1 part is mended above. The s3e_b imbalance and the p2 coupling in the CMFB are open.
- C(b4, op) rose from 1.75 to 2.44 fF in the redraw, and `comp4` now takes up 0.7 fF more of it. The cause was not traced. The M4O devices and their neighbours are unchanged, and the pfet row, and with it M4OPp, moved toward the axis.
- The OTA is 294 um wide and mostly channel, because each of its rows is single, every net has a track of its own and the CMFB group adds 17 devices to each row at one end. Splitting the CMFB group between the two ends, or two rows per type, would make it narrower.
- The core's switches are drawn with fingers of 3 to 4 um, where the schematic has one finger per device (the native nfets of 8 and 16 um too), so their extracted devices fall in other model bins than the schematic's.
- With mismatch the row still misses in fast mode at ss_cold (doc/halfref.md, Settling under mismatch). The fault was strengthened, and in the CI run of ca9fd3d it moved halfref_error to 0.042 to 0.115 % in all 30 of its runs, but the tool judges a fault only once the clean row passes.
- The pending rows halfref:lvs and halfref:pex and the project rows halfref_layout and fault_layout are closed by this drawing and are to be removed from signoff/pending.
