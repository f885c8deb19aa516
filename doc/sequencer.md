# Sequencer and level select

Both cells are sky130_fd_sc_hd gates on vccd, drawn in xschem.

## Sequencer

A two-flop Johnson counter on clk steps through the four slots, (q1 q0) = 00, 01, 11, 10 for slots 0 to 3. Only one bit moves on each edge, so the slot decodes do not glitch. Phase 1 is q1 low and phase 2 is q1 high. Each phase comes out of a cross-coupled NOR pair with a delay line behind each NOR: three dlygate4sd3 cells to the early tap and one more to the late tap. A phase can only rise after the other phase's late line has fallen, so the non-overlap covers the driver delays too.

The half-reference slots are derived from the phase 2 line. s2er is slot 2 (q1 and q0 high) gated by the phase 2 NOR delayed once (x2a), so it starts as soon as p1 is off. s2 is the OR of s2er and s2er delayed by three cells, so the plates move at once and C1 leaves ref three cells after the slot ends. s2e is the AND of s2er and s2er delayed by six cells, so X is put on the output about 1 ns after the plates have moved and the unity-gain reset opens at least 1 ns before C1 leaves ref. sh is high from the rise of the phase 2 NOR until l2 delayed by five cells, which keeps the generator's outputs shorted until s2e is on. s3e rises once s2 has fallen in slot 3, and s3 is s3e delayed by five cells. s3e drives only the switches that put C4 on the generator's output, so C4 is let go at least 1 ns before the leading complement s3_b starts to open the other step 2 switches. lat is slot 3.

Every output has a complement. Each pair is driven by two inv_2 cells in series, so the true output trails its complement by one inverter.

rst_n is taken through two reset flops. Reset is asserted at once and released on a clk edge. While it is held, both counter flops are set to slot 2, which keeps p2, p2e, s2 and s2e high, p1, p1e, s3, s3e, sh and lat low, and rst high. The first clk edge after the release enters slot 3, so the comparators latch before the first phase 1.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| non-overlap, phase 1 to phase 2 | 3.31 ns | 4.52 ns | 2.46 ns |
| non-overlap, phase 2 to phase 1 | 3.87 ns | 5.23 ns | 2.89 ns |
| p1e before p1, mid-points | 0.89 ns | 1.04 ns | 0.68 ns |
| p1e below 10 % of vccd before p1_b leaves vss (1 %) | -3.49 ns | -6.66 ns | -2.82 ns |
| s2e falling before s2 falling | 2.35 ns | 3.28 ns | 1.76 ns |
| s3e falling before s3_b rising | 2.23 ns | 2.26 ns | 1.70 ns |
| s2 falling to s3 rising | 3.03 ns | 3.25 ns | 2.22 ns |
| s2e rising before sh falling | 0.61 ns | 0.39 ns | 0.45 ns |

These come from `signoff sim signoff/modulator.toml sequencer --corner tt,ss_cold,ff_hot` on the schematic in fast mode, with every line loaded as in the modulator. The loads are the estimated wire of spice/sd_modulator.sp, the switch gates of int1_network and int2_network from doc/networks.md, the generator's own gates and the level_select and comparator inputs (590 fF on p1e_b, 600 fF on p1_b). The generator's gates were measured on its schematic by an AC run at 1 MHz with each line low and then high, and the bench takes the mean (for example 58 and 146 fF on p1, 114 and 339 fF on s2_b). The bench used to load p1 and p2 with 400 fF and p1e_b with 200 fF.

Bottom-plate sampling needs the far plates of integrator 1 let go before its plate switches begin to open. The row p1e_off_before_p1_b asks for p1e below 10 % of vccd before p1_b leaves vss, and it is missed at every corner by 2.8 to 6.7 ns. The complement p1_b leads p1 by one inverter and starts to rise while p1e is still falling, because p1 trails p1e by only one delay cell. With p1_b rising, the pfet halves of the plate switches let the plates move while the far plate still conducts, which fits the code-dependent far-plate voltage found in the DAC (doc/modulator.md). More delay cells between the early and late taps of the phase 1 line were tried on copies of the bench (each cell adds about 0.38 ns at tt, and phase 2 waits for p1, so the non-overlap stays). Four and seven more cells bring the lead to -1.97 and -0.81 ns at tt, -5.28 and -4.23 ns at ss_cold and -1.74 and -0.89 ns at ff_hot, so the delay alone does not meet the row. The slow part is the fall of p1e itself, which is driven from p1e_b through one inv_2 and so waits for p1e_b to rise under its 590 fF. Driving p1e from the early tap e1 with a buf_8, and p1e_b with an inv_4, was tried on copies of the bench: the lead becomes 0.21 ns at tt, 0.10 ns at ss_cold and 0.13 ns at ff_hot, so the row is met, while p1, p1_b and every generator phase keep their timing. p1e then rises earlier, and the phase 2 to phase 1 gap falls to 1.78, 2.10 and 1.31 ns, still over the 1 ns of phase_nonoverlap. It is not in the circuit, because in a CI run of it model_gap_pct read 1.608 % at ss_cold in fast mode (doc/modulator.md, with its DAC figures).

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

A short bench of the sequencer with a maximum time step of 1 ns stepped over the 1.6 ns sh pulse and printed no edge for it. The bench now runs with a 50 ps maximum step. The whole-modulator bench keeps a longer maximum step, because its edges are resolved by the circuit's own time-step control.

The first slot 2 lines put X on the generator's output (s2e) before the plates moved (s2), and s2e waited five delay cells after p1 was off for sh to end. At ss_cold in fast mode that left 13 ns of reset, and X was kicked by 50 to 60 mV as the C1 and C2 plates moved at different paces, which the generator's OTA could not settle in time (doc/halfref.md). s2 now closes one cell after p1 is off, s2e six cells later, and sh stays on until s2e is; only the closing edges moved, so the opening order and its 1 ns lead are as before.

An ngspice .control block in a batch run executes before the analysis of the netlist, so its `let` lines cannot see the measures. The benches compute their figures with `.meas ... param=` and have no .control block.

With four cells between s3e and s3, s3e led s3_b by only 0.94 ns with ss transistors at 1.98 V and -40 C (`make crossings`), under the 1 ns of the row halfref_hold_lead, because the fast supply shortens the delay cells more than the drivers. A fifth cell gives 1.18 ns there (`signoff sim signoff/modulator.toml sequencer --corner ss_cold --at vccd=1.98 --at temp=-40`), and the s3e row of the edge table above is from the run with it.
