# Sequencer and level select

Both cells are sky130_fd_sc_hd gates on vccd, drawn in xschem.

## Sequencer

A two-flop Johnson counter on clk steps through the four slots, (q1 q0) = 00, 01, 11, 10 for slots 0 to 3. Only one bit moves on each edge, so the slot decodes do not glitch. Phase 1 is q1 low and phase 2 is q1 high. Each phase comes out of a cross-coupled NOR pair with a delay line behind each NOR: three dlygate4sd3 cells to the early tap and one more to the late tap. A phase can only rise after the other phase's late line has fallen, so the non-overlap covers the driver delays too.

The half-reference slots are derived from the phase 2 line. sh is high from the rise of the phase 2 NOR until the late tap p2 rises, so the generator's outputs are shorted in the gap after phase 1. s2e is slot 2 (q1 and q0 high) gated by p2 delayed once more, so it starts after sh has ended. s2 is s2e delayed by three cells, which opens the unity-gain reset at least 1 ns before C1 leaves ref. s3e rises once s2 has fallen in slot 3, and s3 is s3e delayed by four cells. s3e drives only the switches that put C4 on the generator's output, so C4 is let go at least 1 ns before the leading complement s3_b starts to open the other step 2 switches. lat is slot 3.

Every output has a complement. Each pair is driven by two inv_2 cells in series, so the true output trails its complement by one inverter.

rst_n is taken through two reset flops. Reset is asserted at once and released on a clk edge. While it is held, both counter flops are set to slot 2, which keeps p2, p2e, s2 and s2e high, p1, p1e, s3, s3e, sh and lat low, and rst high. The first clk edge after the release enters slot 3, so the comparators latch before the first phase 1.

| Edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| non-overlap, phase 1 to phase 2 | 2.97 ns | 4.07 ns | 2.23 ns |
| non-overlap, phase 2 to phase 1 | 2.86 ns | 3.90 ns | 2.16 ns |
| p1e before p1 | 1.91 ns | 2.97 ns | 1.49 ns |
| s2e before s2 | 1.55 ns | 1.71 ns | 1.18 ns |
| s3e falling before s3_b rising | 1.56 ns | 1.40 ns | 1.17 ns |
| s2 falling to s3 rising | 2.51 ns | 2.77 ns | 1.86 ns |
| sh falling to s2e rising | 0.44 ns | 0.34 ns | 0.33 ns |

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

An ngspice .control block in a batch run executes before the analysis of the netlist, so its `let` lines cannot see the measures. The benches compute their figures with `.meas ... param=` and have no .control block.
