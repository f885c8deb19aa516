# Sequencer and level select

Both cells are sky130_fd_sc_hd gates on vccd, drawn in xschem.

## Sequencer

A two-flop Johnson counter on clk steps through the four slots, (q1 q0) = 00, 01, 11, 10 for slots 0 to 3. Only one bit moves on each edge, so the slot decodes do not glitch. Phase 1 is q1 low and phase 2 is q1 high. Each phase comes out of a cross-coupled NOR pair with a delay line behind each NOR: three dlygate4sd3 cells to the early tap and one more to the late tap. A phase can only rise after the other phase's late line has fallen, so the non-overlap covers the driver delays too.

The half-reference slots are derived from the phase 2 line. s2er is slot 2 (q1 and q0 high) gated by the phase 2 NOR delayed once (x2a), so it starts as soon as p1 is off. s2 is the OR of s2er and s2er delayed by three cells, so the plates move at once and C1 leaves ref three cells after the slot ends. s2e is the AND of s2er and s2er delayed by six cells, so X is put on the output about 1 ns after the plates have moved and the unity-gain reset opens at least 1 ns before C1 leaves ref. sh is high from the rise of the phase 2 NOR until l2 delayed by five cells, which keeps the generator's outputs shorted until s2e is on. s3e rises once s2 has fallen in slot 3, and s3 is s3e delayed by five cells. s3e drives only the switches that put C4 on the generator's output, so C4 is let go at least 1 ns before the leading complement s3_b starts to open the other step 2 switches. lat is slot 3.

Every output has a complement. Each pair is driven by two inv_2 cells in series, so the true output trails its complement by one inverter.

rst_n is taken through two reset flops. Reset is asserted at once and released on a clk edge. While it is held, both counter flops are set to slot 2, which keeps p2, p2e, s2 and s2e high, p1, p1e, s3, s3e, sh and lat low, and rst high. The first clk edge after the release enters slot 3, so the comparators latch before the first phase 1.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| non-overlap, phase 1 to phase 2 | 2.98 ns | 4.10 ns | 2.23 ns |
| non-overlap, phase 2 to phase 1 | 2.86 ns | 3.91 ns | 2.16 ns |
| p1e before p1 | 1.91 ns | 2.97 ns | 1.49 ns |
| s2e falling before s2 falling | 1.62 ns | 1.85 ns | 1.18 ns |
| s3e falling before s3_b rising | 1.93 ns | 1.75 ns | 1.45 ns |
| s2 falling to s3 rising | 2.51 ns | 2.77 ns | 1.87 ns |
| s2e rising before sh falling | 0.72 ns | 0.52 ns | 0.51 ns |

These come from benches/sequencer.sp through `signoff sim` on the schematic, with 400 fF on p1 and p2 and the other lines loaded as in the bench, in fast mode.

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
