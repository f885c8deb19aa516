# Sequencer and level select

Both cells are sky130_fd_sc_hd gates on vccd, drawn in xschem.

## Sequencer

A two-flop Johnson counter on clk steps through the four slots, (q1 q0) = 00, 01, 11, 10 for slots 0 to 3. Only one bit moves on each edge, so the slot decodes do not glitch. Phase 1 is q1 low and phase 2 is q1 high. Each phase comes out of a cross-coupled NOR pair with a delay line behind each NOR: three dlygate4sd3 cells to the early tap and one more to the late tap. A phase can only rise after the other phase's late line has fallen, so the non-overlap covers the driver delays too.

The half-reference slots are derived from the phase 2 line. s2er is slot 2 (q1 and q0 high) gated by the phase 2 NOR delayed once (x2a), so it starts as soon as p1 is off. s2 is the OR of s2er and s2er delayed by three cells, so the plates move at once and C1 leaves ref three cells after the slot ends. s2e is the AND of s2er and s2er delayed by six cells, so X is put on the output about 1 ns after the plates have moved and the unity-gain reset opens at least 1 ns before C1 leaves ref. sh is high from the rise of the phase 2 NOR until l2 delayed by five cells, which keeps the generator's outputs shorted until s2e is on. s3e rises once s2 has fallen in slot 3, and s3 is s3e delayed by five cells. s3e drives only the switches that put C4 on the generator's output, so C4 is let go at least 1 ns before the leading complement s3_b starts to open the other step 2 switches. lat is slot 3.

Every output has a complement. Each pair is driven by two inv_2 cells in series, so the true output trails its complement by one inverter. The far-plate pair is the exception: p1e comes from the early tap e1 through a buf_8 and p1e_b from e1 through an inv_4, side by side, so that p1e is low before p1_b, which trails it by the late delay cell and one inverter, starts to open integrator 1's plate switches.

rst_n is taken through two reset flops. Reset is asserted at once and released on a clk edge. While it is held, both counter flops are set to slot 2, which keeps p2, p2e, s2 and s2e high, p1, p1e, s3, s3e, sh and lat low, and rst high. The first clk edge after the release enters slot 3, so the comparators latch before the first phase 1.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| non-overlap, phase 1 to phase 2 | 3.31 ns | 4.52 ns | 2.46 ns |
| non-overlap, phase 2 to phase 1 | 1.78 ns | 2.10 ns | 1.31 ns |
| p1e before p1, mid-points | 4.06 ns | 7.08 ns | 3.16 ns |
| p1e below 10 % of vccd before p1_b leaves vss (1 %) | 0.21 ns | 0.10 ns | 0.13 ns |
| s2e falling before s2 falling | 2.34 ns | 3.28 ns | 1.76 ns |
| s3e falling before s3_b rising | 2.23 ns | 2.26 ns | 1.70 ns |
| s2 falling to s3 rising | 3.03 ns | 3.25 ns | 2.22 ns |
| s2e rising before sh falling | 0.61 ns | 0.39 ns | 0.45 ns |

These come from `signoff sim signoff/modulator.toml sequencer --corner tt,ss_cold,ff_hot` on the schematic in fast mode, with each line loaded as in the modulator except for the parts named below. The loads are the estimated wire of spice/sd_modulator.sp, the switch gates of int1_network and int2_network from doc/networks.md, the generator's own gates and the level_select and comparator inputs (590 fF on p1e_b, 600 fF on p1_b). The generator's gates were measured on its schematic by an AC run at 1 MHz with each line low and then high, and the bench takes the mean (for example 58 and 146 fF on p1, 114 and 339 fF on s2_b). The bench used to load p1 and p2 with 400 fF and p1e_b with 200 fF. The loads leave out the CMFB switch gates of the two integrator amplifiers, which by the same gate estimate add about 36 fF to p1 and p2 and 70 fF to p1_b and p2_b.

Bottom-plate sampling needs the far plates of integrator 1 let go before its plate switches begin to open. The row p1e_off_before_p1_b asks for p1e below 10 % of vccd before p1_b leaves vss, and it reads 0.21 ns at tt, 0.10 ns at ss_cold and 0.13 ns at ff_hot (0.05 ns at the least over the crossings, doc/crossings.md). p1_b trails the early tap by the late delay cell and one inverter, and p1e follows the early tap through its buf_8 alone. p1e used to be driven from p1e_b through one inv_2, so it waited for p1e_b to rise under its 590 fF and was still falling 2.8 to 6.7 ns after p1_b had started to rise. With p1_b rising, the pfet halves of the plate switches let the plates move while the far plate still conducted, which made the ±1 DAC levels code-dependent (doc/modulator.md). More delay cells between the early and late taps did not mend it: four and seven more cells brought the lead to -1.97 and -0.81 ns at tt, -5.28 and -4.23 ns at ss_cold and -1.74 and -0.89 ns at ff_hot. Since p1e now rises from the early tap too, the phase 2 to phase 1 gap is 1.78, 2.10 and 1.31 ns (3.87, 5.23 and 2.89 ns before), over the 1 ns of phase_nonoverlap.

In the whole-modulator deck the sequencer's logic is not simulated with the rest: the bench records the inputs of the output drivers from a run of the sequencer alone at the same corner, supply, mismatch sample and clock, with the loads of the sequencer bench, and plays them back into the driver cells, which stay transistors (doc/modulator.md, Modulator bench). Every other deck that holds the sequencer (halfref, halfref_start, reset_ramp, the model's DAC deck, dac_levels) simulates it whole.

## Level select

level_select turns the thermometer code into one level per side by counting its ones, so that all 16 codes are decoded, including the ones a healthy quantizer never gives. Each pair of bits is added with an AND, an XOR and a NOR, and the five counts (no ones to four ones) come from and2, a22o and a222oi gates. Each DAC select is a nand2 with the late phase 1, followed by an inverter, so every select is low outside phase 1 and exactly one level per side is on during it.

| Ones in therm | v | Cd1 p side | Cd1 n side | Cd2 unit a | Cd2 unit b |
|---|---|---|---|---|---|
| 4 | +2 | vrefp (dp2) | vrefn | + | + |
| 3 | +1 | vhp (dp1) | vhn | + | 0 |
| 2 | 0 | vcm (dz) | vcm | 0 | 0 |
| 1 | -1 | vhn (dm1) | vhp | - | 0 |
| 0 | -2 | vrefn (dm2) | vrefp | - | - |

## Design failures

The first sequencer used a binary counter, five delay cells in each phase line, clkinv_4 drivers and a separate delay for sh, 489 transistors in all. A 1.1 us profile of the whole modulator with it (ngspice acct, tt) pointed to about 75 minutes for one whole run, because every time point evaluates every transistor and the logic was two thirds of the circuit. The Johnson counter, four delay cells in each phase line and inv_2 drivers brought it to 330 transistors and kept every edge above its row.

A short bench of the sequencer with a maximum time step of 1 ns stepped over the 1.6 ns sh pulse and printed no edge for it. The bench now runs with a 50 ps maximum step. The whole-modulator bench keeps a longer maximum step, because the breakpoints of the clock source's 100 ps edges force short steps at every clk edge. Those breakpoints are what keep the flops right there. With 1 ns and 2 ns clk edges, tried for CI time, the Johnson counter skipped and repeated slots at the modulator deck's settings (KLU, trtol 10, maximum step 5 ns), both in the sequencer bench and in the first 28 fs clocks of the whole modulator, while the sequencer bench at its 50 ps step counted every period with either edge. So the benches keep 100 ps clk edges.

The first slot 2 lines put X on the generator's output (s2e) before the plates moved (s2), and s2e waited five delay cells after p1 was off for sh to end. At ss_cold in fast mode that left 13 ns of reset, and X was kicked by 50 to 60 mV as the C1 and C2 plates moved at different paces, which the generator's OTA could not settle in time (doc/halfref.md). s2 now closes one cell after p1 is off, s2e six cells later, and sh stays on until s2e is; only the closing edges moved, so the opening order and its 1 ns lead are as before.

An ngspice .control block in a batch run executes before the analysis of the netlist, so its `let` lines cannot see the measures. The benches compute their figures with `.meas ... param=` and have no .control block.

With four cells between s3e and s3, s3e led s3_b by only 0.94 ns with ss transistors at 1.98 V and -40 C (`make crossings`), under the 1 ns of the row halfref_hold_lead, because the fast supply shortens the delay cells more than the drivers. A fifth cell gives 1.18 ns there (`signoff sim signoff/modulator.toml sequencer --corner ss_cold --at vccd=1.98 --at temp=-40`), and the s3e row of the edge table above is from the run with it.

In the CI run of 86cd546 the reset_ramp deck at ff_hot in low-power mode read 44 select faults against 0. From fs clock 2 after release one level was selected at the deck's phase 2 read time and none at its phase 1 read time, while the loop kept to its equations. That run was the first with the generator's fingers merged (doc/layout.md), and the same deck with Magic's finger-by-finger netlist read 0. A rerun of the merged deck with the sequencer's nodes saved (48 faults) showed sync1, the first flop of the reset synchronizer, falling to 0 at 130.54 clk periods, 4 ns after a clk edge that followed a 9 ns time step, with its D tied to vccd and rst_n high since its release. rsync_n fell one clock later, so the Johnson counter was reset again and restarted two clk periods late. A flop in that state cannot take a 0 from its input, so we read this as the deck's solution flipping the latch at its maximum step of tclk/5 (20 ns with lp), not as the circuit's behaviour. With a maximum step of tclk/20 the low-power run at ff_hot read 0, but the fast-mode run there then read 2 faults with valid_clock 23 (`signoff sim signoff/modulator.toml reset_ramp`, once, not traced). The deck now takes a maximum step of 5 ns in both modes, which is tclk/5 in fast mode as before and tclk/20 with lp, and every run reads 0 (`signoff sim signoff/modulator.toml reset_ramp --corner tt,ss_cold,ff_hot --at lp=1` with the p1e drivers above, and all six runs in the CI run of 927c5f5).

