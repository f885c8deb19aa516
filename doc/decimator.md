# Sinc3 decimator

rtl/sinc3_decimator.sv turns the modulator's thermometer code into one signed 21-bit word per frame. Each code is counted to a value v of -2 to +2 (ones in therm minus two), sampled on the rising edge of fs_clk and run through three integrators. At the end of every frame of 32 codes (fast mode) or 64 codes (low-power mode) three combs give the word. The block is sky130_fd_sc_hd logic on fs_clk alone.

The sinc3 gain is R^3, so a frame of +2 codes gives 2 x 64^3 = 2^19 at ratio 64. Fast-mode words are shifted up by three bits, so full scale is the same word in both modes. The width is 3 log2(64) bits of gain plus 3 bits for the input range, 21 bits, and every integrator and comb wraps modulo 2^21. The comb output is exact because the true word fits in 21 bits.

therm settles in slot 3, a quarter of an fs period before the edge that samples it. To keep the long carry chain of the integrators and combs off that short path, the code is registered alone and integrated one clock later. A word therefore holds the codes up to the one before the edge that strobes it.

## Ports

| Port | Direction | Description |
|---|---|---|
| fs_clk | input | fs clock, a copy of phase 1, held low while rst_n is low |
| rst_n | input | active-low asynchronous reset |
| lp | input | 1 selects ratio 64, 0 ratio 32, asynchronous |
| therm[3:0] | input | thermometer code of the quantizer |
| word[20:0] | output | signed sinc3 word, full scale +-2^19 in both modes |
| word_valid | output | high when the word holds only codes of one ratio, taken after the loop has settled |
| word_strobe | output | high for one fs clock after each new word |

## Ratio change and invalid words

lp goes through two flops on fs_clk (lp_meta, lp_sync). At the last code of a frame the ratio takes lp_sync, so the ratio changes only at a frame boundary, and the first frame of the new ratio is the one after it. A word depends on three frames, so the two words after a change mix frames of both ratios. We mark three words invalid, one more than the two that are mixed.

The sequencer holds fs_clk low while rst_n is low, so a synchronous reset would never be applied. Every flop has an asynchronous reset instead. After release the ratio is 32, and a held lp moves it to 64 at the first frame boundary. The reset-release measurement of the whole modulator (doc/modulator.md) found the first code that follows the loop to be the fifth after release in either mode. Those five codes all fall in frame 1, which the sinc3 carries into words 1 to 3, and with one word of margin the first four words after reset are invalid.

| Event | Words flagged invalid |
|---|---|
| reset release | words 1 to 4 |
| ratio change at the end of word k | words k + 1 to k + 3 |

## Testbench

tb/sinc3_decimator_tb.sv runs the decimator around the modulator model (model/sd_modulator.sv, ideal without a parameter file) and computes every word itself, by convolution of the codes with the sinc3 kernel of the frame's ratio. It checks each frame's length against the ratio that lp set two clocks before the previous boundary, each valid flag against the rules above, and each valid word against its own sinc3. Every reset is done with fs_clk held low. The run contains:

- the model with a sine of -6 dBFS (0.4 V peak), 400 words at ratio 32 and 300 at ratio 64,
- all-high, all-low and alternating (+2, -2) codes, and a step from -1 to +2 at code 213, each for 12 words at both ratios,
- lp changes at every position in the frame, 32 from ratio 32 to 64 and 64 from ratio 64 to 32, with the model running.

tb/sinc3_decimator_reset_tb.sv starts from unknown flops, asserts and releases rst_n with fs_clk held low, and checks the outputs for x or z in reset, after release and at every falling edge of fs_clk for 8 words at ratio 32 and 8 more after lp is raised, and again for 8 words after a second reset in low-power mode. It also fails if any of the first four words after reset is flagged valid, or if fewer words arrive than expected. sdm/decimator_bench.py compiles and runs both with Icarus and prints the sum of their failures and the unknown outputs. It stops with an error when a compile or a simulation fails or when a count is missing.

| Figure | Value | Words checked |
|---|---|---|
| decimator.failures | 0 | 654 at ratio 32, 584 at ratio 64, 428 flagged invalid |
| decimator.unknown_outputs | 0 | 1220 output samples |

These come from `signoff sim signoff/modulator.toml decimator` on the first cut of the model, ideal without a parameter file,, in 3.2 s of CPU time (3.1 s wall).

The planted fault tests/faults/narrow_integrators.patch takes the width as 20 bits. The all-high pattern at ratio 64 then wraps from +2^19 to -2^19, and the bench prints failures = 14.

## Flow

flow/run_flow.py runs the kit's stock OpenROAD flow (flow/config.mk) from build/flow, with slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty for repair, a hold margin of 0.1 ns and the SDC read again once the clock tree is built. It then times the routed netlist with OpenSTA, one corner a session, on the flow's extracted SPEF, and adds the router's DRC count to the antenna nets that OpenROAD's check finds on the final database.

fs_clk is constrained at 40 ns (25 MHz), 2.5 times the fastest fs, because the carry chain from the code register through three integrators and three combs takes about 30 ns at the slow corner. therm arrives 30 ns after the edge (slot 3), lp and rst_n 10 ns, and the outputs are due 10 ns before it. The SDC derates cells and nets by 5 % early and late.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack | 5.294 ns | 8.366 ns | 5.294 ns |
| hold slack | 0.476 ns | 0.140 ns | 0.140 ns |
| routing DRC and antenna violations | | | 0 |

These come from `signoff sim signoff/modulator.toml flow`, which took 3.0 minutes of wall time and 3.7 minutes of CPU time with NUM_CORES = 2. Note that both corners are timed on the same SPEF, which the flow extracts at its nominal RC, so the slow corner has no high-RC parasitics.

## Design failures

The first bench held rst_n at 0 from time zero. Icarus sees no falling edge there, so the asynchronous reset never ran and every output stayed unknown. The benches now start rst_n unknown and drive it low later, as a supply ramp would.

The first RTL fed the code straight into the integrators. With the input delay at 5 ns and a 20 ns clock the slow corner missed setup by 9 ns, and at the real fs the path from therm (settled in slot 3, 25 ns before the edge) through the whole chain would have been too long as well. Registering the code alone fixed both, at one clock of latency.

The flow first read its slow and fast Liberty from the platform folder, which holds only a few of them, and synthesis stopped. They are now taken from the PDK's sky130_fd_sc_hd library.
