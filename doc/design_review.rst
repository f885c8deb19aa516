Design review
=============

Before design work started, three independent reviews of the plan, each given only the specification and the plan, reported the findings R1 to R13, and the plan was changed for them. Two more cases found later by reading the plan (C1, C2) came with the first circuit. The review of the first cut added F1 to F8 and V1 to V7, and the review of the drawn generator G1 to G7; the rows for them are at the end. The repair of G2 and the whole of G5 are still open, and their rows say so. The table keeps each finding, what we did about it and the bench, row or run in this project that covers it. Where a run is still missing the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Transmission gates near vcm barely conduct at ss_cold (an nfet_01v8 of 1 um measures about 10 Mohm at 0.9 V), so the step 1 reset and the Cs1 sampling do not settle.
     - serious
     - Every switch is an nfet_01v8_lvt and pfet_01v8_lvt pair sized at ss_cold. The pfet bulks sit on vdda (see C2), which costs some width over a well on the source.
     - Switch resistance sweeps at ss_cold in the networks' design note; halfref bench at ss_cold; dac_levels row (make dac-levels, outside CI).
   * - R2
     - Without an early opening at the slot 2 to 3 edge the ref switch charge of C1 lands on the level, and the p and n sides do not cancel (0.16 % of Vr).
     - serious
     - The sequencer makes s2e, which opens the generator's unity-gain reset before s2 moves C1 off ref and C2 to C4 off vcm.
     - Row halfref_reset_lead (s2e leads s2 by 1 ns or more at every corner); halfref bench with the ref switches twice as wide, in the generator's design note.
   * - R3
     - The step 1 reset starts with the generator's outputs at +-0.2 V, and the kick at X leaves 0.01 % of Vr.
     - serious
     - The outputs are shorted differentially by sh in the gap before slot 2, Ch is 0.5 pF and halfref_ota has gm of about 1.3 mS.
     - halfref bench prints x_reset_mv (X at the end of slot 2) and error_pct at every corner.
   * - R4
     - With s2 = 1/2 x2 reaches 0.75 V to 0.83 V at -1 dBFS, near the pfet rail at ss_cold.
     - moderate
     - The loop run sets s2 = 1/4, so x2 peaks at 0.42 V at -1 dBFS, with a 32-segment ladder.
     - Loop run (doc/loop.md, tests/test_loop.py). The ota_int2 swing sweep at ss_cold (benches/ota2_swing.sp, 0.55 V differential in fast mode) is in the amplifiers' design note; the model with clipping is not built yet.
   * - R5
     - The model had no OTA offset, and a block run cannot reproduce a mismatch sample's offset.
     - serious
     - Reset shorts Ci1, so x1 is the offset of ota_int1 in unity gain; the modulator bench reads it at the end of reset.
     - modulator bench prints ota1_offset_mv. model_agreement_mismatch waits for the model.
   * - R6
     - A beta multiplier starts on gmin and displacement current with no start-up branch, so bias_startup could not fail.
     - serious
     - The startup deck also starts from the zero-current state with the supply up (.ic, gmin 1e-15) and judges it after 2 us.
     - Row bias_startup; planted fault tests/faults/no_startup.patch must fail it.
   * - R7
     - With every phase low in reset, nodes float, the generator rails and the latches keep power-up codes; a boundary decode ties vrefp, vcm and vrefn together.
     - moderate
     - Reset holds the slot 2 switch set, shorts Ci1 and Ci2, clears the latches to code 0 and releases into slot 3. level_select decodes by the count of ones.
     - sequencer bench (reset_state_ok), dac_levels bench (all 16 codes, make dac-levels, outside CI). benches/reset_ramp.sp starts from a vdda ramp with rst_n released at an arbitrary phase, row reset_one_level.
   * - R8
     - lp is taken asynchronously by the decimator, and the half level was never judged in low-power mode.
     - moderate
     - halfref_error is run at lp = 0 and 1. The decimator is not built yet.
     - halfref bench at both lp values. The Icarus run toggling lp waits for the decimator.
   * - R9
     - At +0.3 FS only codes -1 to +2 occur, so a miswired -Vr switch passes every row.
     - moderate
     - The dac_levels deck drives integrator 1 with the generator through all 16 codes, each from reset, and prints the step and level error of each code.
     - Rows dac_levels (every code on its own level) and dac_linearity (0.02 % of Vr), run outside CI by make dac-levels; planted fault tests/faults/miswired_vrefn.patch must fail dac_levels (not a [[fault]], signoff/pending).
   * - R10
     - A whole-modulator run takes about 40 minutes, not 8.
     - serious
     - The modulator bench has minutes = 60 and the runs start in one wave. The sequencer was cut from 489 to 330 transistors, and the bench uses KLU, which brought one run from about 75 to 44 minutes of CPU in fast mode and 50 in low-power mode.
     - CPU time of one whole run in each mode, in the README and the modulator note. With the generator extracted a whole run takes about 40 minutes of CPU; the README's CI table gives the runs of the latest CI.
   * - R11
     - A pair sized only for offset gives in-band flicker of 2.3e-9 V^2.
     - serious
     - ota_int1 has an nfet_01v8_lvt pair of 158 um^2 per device.
     - .noise of ota_int1 in its phase 1 network at tt and ff_hot, in the amplifiers' design note.
   * - R12
     - ota_int2 at 0.2 mS settles to 1.2 % in 40 ns, against 0.5 %.
     - moderate
     - gm 0.27 mS, and s2 = 1/4 raises the feedback factor to about 0.4.
     - Integrator 2 step response at ss_cold in the amplifiers' design note (still missed, see there).
   * - R13
     - The loop runs gave 72.1 dB at OSR 32, not 73 dB.
     - moderate
     - The loop run here gives 71.1 dB, which goes into the noise budget.
     - Loop run, doc/loop.md.
   * - C1
     - The half-level row is judged on the schematic, and nothing fails if the drawn generator has DRC or LVS errors or unequal parasitics.
     - serious
     - The generator is drawn as one cell (layout/halfref.tcl over halfref_ota and halfref_core) and judged in signoff/halfref.toml of kind analog, whose limits come from the lock: DRC, LVS and halfref_error after extraction, with a planted layout fault. signoff/modulator.toml simulates the extracted generator wherever a deck holds it whole.
     - signoff run signoff/halfref.toml in CI. halfref_error is still missed under mismatch (signoff/pending, halfref:spec).
   * - C2
     - A switch pfet with its own well tied to the driven side is forward-biased while off (0.4 V to 0.6 V), which loads the half levels and risks latch-up at 85 C.
     - serious
     - No switch pfet has its own well: every switch pfet bulk is on vdda, and the switches are sized at ss_cold with that body effect.
     - The networks' and the generator's schematics; dac_levels and halfref benches.
   * - F1
     - The halfref bench took its bias from an ideal 10 uA sink and its phases from PWL sources, so the half level was judged at a current and a timing that the generator never sees (bias_gen gives 6.9 uA at ss_cold and 14.4 uA at ff_hot).
     - serious
     - The bench takes ibh from bias_gen and every phase from the sequencer, both schematic and included as plain SPICE, with the modulator's phase-line loads. With the real edges the level moved by +0.75 mV at tt, which led to F3's cause below.
     - halfref bench in signoff/halfref.toml at every corner in both modes, on the extracted generator. With the real edges the level also missed at ss_cold, where step 1 did not settle through mid-supply switches of 1.4 kohm and the bench read inside the p1_b edge; native nfets, nfet-only phase-1 switches and a new slot-2 order fixed it on the schematic.
   * - F2
     - The plan still asked for switch pfets in wells tied to the driven side, which are forward-biased while off.
     - moderate
     - Already so in the circuit: every switch pfet bulk is on vdda, sized at ss_cold. The plan was corrected.
     - Switch resistance sweeps at ss_cold in the networks' design note.
   * - F3
     - dac_linearity read 0.27 % of Vr at tt and 1.64 % at ss_cold against 0.02 %.
     - serious
     - Two causes were found. The deck read every code as the first step after a reset release, so it now reads each code in clocked steady state (checked on scratch copies with one Cd1 1 % small and with 0.1 % of Vr added to vhp). The generator's level followed the complement skew of s3, because C4 floated with charge that the OTA had moved while the other step 2 switches opened, so C4 now leaves the output first on an early s3 (s3e). What is left comes as phase 1 ends and is open: the ±1 codes see the half level kicked while p1e_b rises. With the generator's native phase-1 switches the deck at reltol 1e-4 reads 0.049 %, 0.010 % and 0.087 % at tt, ss_cold and ff_hot on the schematic generator, and 0.092 % at tt and 0.073 % at ff_hot with the generator extracted (signoff sim runs in the modulator note).
     - Rows dac_linearity (make dac-levels, outside CI) and halfref_hold_lead; the DAC level bench in the modulator note. dac_linearity stays on signoff/pending.
   * - F4
     - Integrator 1 settled to 1.4 % and integrator 2 to 3.6 % in 40 ns at ss_cold, against 0.05 % and 0.5 %.
     - serious
     - More tail and top-source current in both OTAs (482 and 217 uA at tt in fast mode), a top source larger than its tail, and a standard-threshold pfet cascode bias diode in ota_int1, which also brought its gain to 64 dB at ss_cold in low-power mode. idda is 1202 uA at tt in fast mode.
     - benches/settling.sp at every corner in both modes, recorded in the amplifiers' design note (0.045 % and 0.25 % worst at ss_cold in fast mode).
   * - F5
     - The first integrations after reset were short, so the first valid code after reset was unknown.
     - moderate
     - benches/reset_ramp.sp starts the whole modulator from a 2 us supply ramp with the clock running and releases rst_n at an arbitrary phase. With the first-cut generator it found the generator's outputs stuck at the supply through reset and the half level missing for 13 fs clocks after release, which the switched-capacitor CMFB of halfref_ota was designed to avoid. Later it found the amplifier's replica bias branch left without current by the ramp, which a start-up device now prevents. Every integration follows the loop from the fifth fs clock after release at every corner in both modes.
     - Row reset_one_level (one DAC level per side in every phase 1, none in phase 2, both modes, every corner); the bench prints valid_clock, the first clock after which every integration follows the loop equations within 1 %.
   * - F6
     - CI would outgrow its 120 minutes, and the README's time came from a loaded machine.
     - moderate
     - .ci/run prints its cores, the minutes after each stage, the CPU minutes of every bench and its own CPU time; the README keeps the table. Short comparisons of simulator options are in the modulator note. With the generator extracted CI took 106 minutes; a settle of 16 fs clocks in the modulator bench and reltol 3e-4 in the dac_levels deck, each checked against the previous setting, brought it to 94 minutes on 8 cores (643 CPU minutes).
     - The CI run of every landing; the README's CI table.
   * - F7
     - The leaf schematics were grids of devices joined by labels, so no reader could see a topology.
     - moderate
     - halfref_ota and halfref_core are redrawn with wires on the signal path. The amplifiers, bias and comparator are not redrawn yet.
     - Reading the schematics.
   * - V1
     - The locked half-level row had samples but no corners, so it ran at tt alone.
     - serious
     - The locked row names tt, ss_cold and ff_hot.
     - halfref:spec:halfref_error, 30 runs.
   * - V2
     - In kind analog a listed cell without a layout fails its row whatever its value.
     - serious
     - signoff/halfref.toml lists the drawn generator alone; the halfref deck includes bias_gen and the sequencer as plain SPICE.
     - signoff run signoff/halfref.toml, in which DRC and LVS pass and halfref_error is still open.
   * - V3
     - Faults get an equal share of the cores and rows run in the lock's order, so a fault on a many-run row costs more than its bench.
     - serious
     - Each planted fault aims at the shortest bench it can fail: no_startup at startup (6 short runs), narrow_integrators at the decimator bench (one logic run), no_replica_startup at halfref_start_ss_cold_fast (one run of halfref_start under its limit), half_switch_narrow at sndr_fast_tt (samples 1 and 2 of sndr_fast at tt, under its limit) through the model bench. The layout fault aims at the row of our own halfref_error_nominal (one run without mismatch, tt in fast mode) in place of the sampled row's 30. .ci/run reports its stage times and cores.
     - The CI run of every landing.
   * - V6
     - The routes between the OTA and the array were an estimated 10 fF to ground, so no extraction would see coupling into X.
     - serious
     - The generator is drawn as one cell, halfref, whose top script routes X, the outputs and the phase lines, and signoff/halfref.toml judges that cell. The drawing follows the switched-capacitor CMFB, s3e, the start-up device and the native switches, passes DRC and matches LVS, and its schematics have lost their estimated loads. signoff/modulator.toml takes the same extracted cell for every deck that holds the whole generator.
     - halfref:spec:halfref_error after extraction, and the planted fault tests/faults/x_along_p1.patch, listed in signoff/halfref.toml.
   * - F8
     - Under mismatch the transistor mean moved by +0.24 and +0.29 % of full scale, with far too little offset read at the end of reset to explain it.
     - serious
     - The offset of ota_int1 read at the end of a reset from the plain .op is 47 and 79 % of it in samples 1 and 2 (V4). The modulator bench now reads it at the end of reset with the CMFB gate line tied to its running value at the .op, and fits integrator 1's steps per code from the run's own x1 (V7). With those terms the gap under mismatch is less than half of the gap without the offset term (doc/modulator.md, Offset readings), and in the CI run of 934f892 model_gap_pct is 0.046 to 0.174 % over the three corners in both modes and 0.162 and 0.177 % in mismatch samples 1 and 2.
     - Rows model_agreement and model_agreement_mismatch; the bench prints model_gap_pct with and without each term (model_gap_no_offset_pct, model_gap_running_offset_pct, model_gap_deck_levels_pct).
   * - V4
     - The offset handed to the model was read at the end of the first reset, where the switched-capacitor CMFB still holds its operating-point value and a unity-gain reading gives about half of the offset.
     - serious
     - For the .op alone the bench ties each integrator amplifier's CMFB gate line through 1e12 H to its running value, and ota1_offset_mv is read at the end of reset. At tt in fast mode (signoff sim, schematic with the extracted generator) it reads 1.063 and 0.886 mV in samples 1 and 2, within 1 uV of a reading after 12 running clocks and a second reset, against 0.500 and 0.697 mV from the plain .op (doc/modulator.md, Offset readings).
     - The modulator bench's offset figure in every run; model_agreement_mismatch.
   * - V5
     - fs_clk is held low through reset, so a decimator reset synchronously on fs_clk is never reset, and words just after reset were not marked invalid.
     - moderate
     - rtl/sinc3_decimator.sv resets every flop asynchronously, marks 4 words invalid after reset and 3 after a ratio change, and its Icarus reset test holds fs_clk low through reset.
     - Rows decimator_reset (unknown_outputs) and decimator_bench; the planted logic fault narrow_integrators.
   * - V7
     - A block deck at a mismatch sample is another mismatch draw than the whole run at that sample, so a mismatch term from it can double the gap as well as close it.
     - serious
     - model_gap_pct takes from the block decks only the terms that the corner sets (the OTA gains, the integrator gains, the levels of codes the run does not use) and takes the offset and the steps of every code the run used from the run's own waveforms. The comparator offsets are left out. model_gap_deck_levels_pct prints the gap with the deck's levels in place of the run's.
     - Row model_agreement_mismatch and the variant figures above.
   * - G1
     - The model would have taken the generator's own level, which is within 0.013 % of Vr at tt, while the +-1 codes in integrator 1 are off by 0.080 %; and dac_linearity never ran in low-power mode.
     - serious
     - The model bench takes the four non-zero levels from a short deck of integrator 1 with the extracted generator, level_select, the sequencer and bias_gen in each mode, and prints them beside the generator's own. dac_levels and dac_linearity run at lp 0 and 1. Low-power dac_linearity (signoff sim, generator extracted): 0.052 % at tt, 0.024 % at ss_cold, 0.135 % at ff_hot, unmet; on the model the +-1 level costs sndr_lp 8.5 dB at tt (doc/model.md).
     - Rows dac_linearity and dac_levels in both modes (make dac-levels, outside CI); sndr_lp and sfdr_lp on the model bench; the pending list.
   * - G2
     - The stated cause of the DAC miss (a dip of the half level while p1e_b rises) did not fit the +-1 codes reading large at tt, and the sequencer bench loaded p1e_b with 200 fF where the modulator has 590 fF and read only true-line mid-points.
     - serious
     - Scratch copies of the dac_levels deck with the Cd1 and far plates probed at the far-plate switch's turn-off, and with vh from a stiff 10 ohm, 1 nF source (doc/modulator.md). The half level rises by 0.11 to 0.18 % of Vr through the edge, and with a stiff vh the integrator side alone reads 0.22 % at tt and 0.018 % at ff_hot, with the far plates 0.8 to 1.9 mV apart for nonzero codes, so both sides contribute and partly cancel at tt. The sequencer bench now carries the modulator's line loads, and the new row p1e_off_before_p1_b finds p1_b leaving vss 2.8 to 6.7 ns before p1e is below 10 % of vccd. p1e is now driven straight from the early tap: the row reads 0.10 ns at the least, and dac_linearity 0.032 / 0.023 % at tt and under 0.02 % at ss_cold and ff_hot, with model_gap_pct 0.18 % at the most (CI run of 927c5f5).
     - The scratch runs in doc/modulator.md; row p1e_off_before_p1_b at every corner; dac_linearity (unmet at tt); the pending list.
   * - G3
     - halfref_ota's own bench sank an ideal 10 uA (2.5 uA with lp) where bias_gen gives about 44 % more at ff_hot.
     - serious
     - benches/halfref_ota.sp takes ib from bias_gen's ibh leg and prints the loop crossing frequency beside each margin. All three rows are met at every corner in both modes (signoff sim): worst phase margin 80.9 deg at ff_hot in fast mode, gain 81.0 dB at least.
     - Rows halfref_gain, halfref_pm and halfref_cm_pm.
   * - G4
     - No row judged the generator's start-up; with the replica branch's start-up device MST deleted every row still passed.
     - serious
     - benches/halfref_start.sp starts the generator, bias_gen and the sequencer from a supply ramp and reads the half level at fs clock 4 after reset release. On a scratch copy without MST, 3 of 6 runs failed (18 to 49 % off); with it every corner and mode is within 0.09 % of Vr/2 (doc/halfref.md).
     - Row halfref_start at every corner in both modes, and the planted fault tests/faults/no_replica_startup.patch (MST out of schematic and layout) aimed at it.
   * - G5
     - The drawn amplifier takes its whole vdda current through one 0.4 um metal2 track from the left end, about 7 to 10 mV of drop at the top sources by hand, and the extraction has no wire resistance.
     - moderate
     - Not done yet: the straps of vdda and vss over each row, fed from both ends, and the scratch netlist with the track resistances added by hand.
     - None yet; signoff/pending (halfref_supply_straps).
   * - G6
     - A system Python refuses pip, so .ci/run, make test and make modulator stopped at once on such a machine.
     - moderate
     - make deps installs requirements.txt into build/venv, and every make target and .ci/run use that environment; .ci/run installs python3-venv where it is missing.
     - make test with only the system Python on PATH (run once while building it); every CI run.
   * - G7
     - CI took 83 minutes for 575 CPU minutes before the model's runs, its fault, dac_levels in low-power mode, the block runs of model_gap_pct and the flow were added, and faults run after every row on a share of the cores.
     - serious
     - Taken: the two configurations side by side, the generator's niced; KLU in the dac_levels and model DAC decks; a maximum step of tclk/25 in the halfref bench; the layout fault on a one-run row of our own, and each other fault on the shortest bench it can fail; reset_ramp over 24 clocks; the model's comparator deck at tclk/10 and the crossing row in fast mode alone; the generator's extraction with its fingers merged; one ngspice thread in every deck; the DAC level rows moved out of CI to make dac-levels; the halfref bench started near its running state by .ic, with 9 samples in place of 12; the whole-modulator bench started from one reset, with the CMFB gate lines tied to their running values at the .op, in place of 12 running clocks and a second reset; the sequencer's logic played back into its drivers in the whole-modulator deck from a run of the sequencer alone at the same corner, supply and sample, which cut the deck's transient to about 45 % of its CPU time (doc/modulator.md, Simulation time); CPU per bench summed over each run's processes (sdm/cpu_time.py) and a progress line every 10 minutes in .ci/run. Tried and taken out or not taken, each for a figure it moved or for no gain: reltol 2e-3 and trtol 20 in the modulator bench (integrator 1's charge balance), twice as many slots as cores, device bypass, other solver options, slower clk edges, huge pages, eight and six halfref samples, a window 8 clocks after release and two-stage delay cells in the sequencer (doc/modulator.md, Simulation time). The CI run of 24f8029 here passed in 65.8 minutes, a2d94f5 landed in 102.6 and d2c6e00 in 88.7; the landings of 2d355a9, 254554a, ffb8718, 1397f32, af28194 and 5624b5c did not finish within 120 minutes. CI runs on the session's own machine, whose speed has varied by about two: its CI run of 0d22c38 took 143.7 minutes (1069.1 CPU minutes), that of bdca1cf 74.9 minutes (564.6 CPU minutes), about half the CPU minutes on every bench, and that of 934f892, whose model DAC deck starts from the same tied start, 90.9 minutes (685.6 CPU minutes) (README, CI time).
     - The CI run of every landing, against 100 minutes.
   * - X1
     - Fast-mode SNDR 56.1 dB at 1.62 V and 85 C with fast transistors, ota_int1's pfet cascodes in triode.
     - serious
     - ota_int1's outputs at 0.79 vcm through its CMFB refresh charge, pfet cascodes 200 / 1 um, then p1e from the sequencer's early tap, which mended the +-1 DAC level: 69.70 dB at the least (CI run of 934f892).
     - Row sndr_fast_hot_low_supply.
   * - X2
     - One seeded model run resolves SNDR to about 1 dB: comparator offsets moved by 0.06 mV moved sndr_fast by up to 1 dB.
     - moderate
     - None yet; more seeds or a longer record cost model CPU time.
     - doc/model.md, CPU time; signoff/pending (model_resolution).
