# Sinc-cubed decimator

kevco_sinc3 filters the channel's SD bit stream with a sinc-cubed kernel over the same windows as the counter, so that you keep the noise shaping of the second-order loop mode, which a plain count of ones wastes. It holds three accumulators that run at the clock and three differences that run once a window. The differences, WORD and LENGTH are clocked through the kit's clock gate (sg13g2_lgcp_1), which passes the clock only while RUN is low and on the last clock of each window. It is a logic block of its own, placed beside the channel, and it never enters a transistor deck.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock, the channel's CLK |
| run | input | RUN from kevco_decimator, low clears the filter and holds it, and the filter restarts on the first clock with RUN high |
| sd | input | the channel's SD bit, sampled at clk |
| window[1:0] | input | window of 256, 1024, 4096 or 16384 clocks (0 to 3), taken as kevco_decimator takes it |
| word[42:0] | output | the sinc-cubed word of the last three windows, 3 log2(N) + 1 bits at N clocks a window |
| length[1:0] | output | the window setting that WORD was taken over |
| valid | output | high for one clock when WORD is new and covers three whole windows of one length |

## Function

The windows are the counter's. They start on the edge on which RUN rises, and WINDOW is taken on that edge and again at each window boundary, so a change takes effect from the next window. WORD, LENGTH and VALID change on the same clock edge as the counter's COUNT, LENGTH and VALID.

At the end of window m of N clocks, WORD is

    WORD = sum over k = 0 to 3N - 3 of h(k) SD(mN - k)

where SD(i) is the bit of the i-th clock since the restart, counted as 0 before it, and h is the kernel of three boxes of N clocks, convolved. The taps sum to N^3, so a stream of all ones reads N^3 (2^42 at 16384 clocks), and every word fits in 3 log2(N) + 1 bits. A word spans three windows, so consecutive words overlap by two windows, and the kernel's nulls fall on multiples of the window rate.

## Restart

The filter restarts when RUN rises and when the window length changes, because a third difference across windows of unequal length keeps a term in the square of the time since the restart. Going from 16384 clocks back to 256 without a restart, the first word would read millions of times the right value. After a restart, VALID stays low until three whole windows of one length have passed. The first two windows still present their partial words on WORD, without VALID, as the counter presents the loop mode's first count.

A change of WINDOW that is written back before the boundary takes no effect, so it does not restart the filter. While RUN is low, WORD and LENGTH read 0 and VALID is low.

## Verification

The testbench (model/kevco_sinc3_bench.sv) compares WORD, LENGTH and VALID on every clock with a reference filter, a direct convolution of SD with the kernel written plainly in the bench. Its five runs cover WINDOW going from 0 to 3 and back, RUN falling and rising within windows, all zeros, all ones, and fixed-seed random SD at densities from 0.1 to 0.5. The workload run feeds SD from a second-order modulator at a density of 0.444, the loop mode's at 0.4 V and 1.2 V, whose ones stand alone, so SD toggles on about 89% of the clocks, the most that the loop mode gives. A run prints BENCH PASS only when every output matched and the expected number of words came.

The Icarus reset test (model/kevco_sinc3_reset_test.sv) places the filter behind the counter, as in the system, and runs on the RTL and on its netlist in the kit's cells. It checks that no output is unknown from the first clock edge after RST_N falls, because the filter has no reset of its own and is cleared by RUN on that edge. It also checks that, after each of two releases, the filter's words come at the ends of the windows that start on the edge on which RUN rises, from the third window on. These are timed from RUN and not from the counter's VALID, so that a planted slip in the counter's windows fails the counter's bench and leaves the reset test its figure.

## Results

`make sinc3` (reached from `make build`) runs the stock ORFS flow on flow/kevco_sinc3.mk and writes under build/sinc3, and `signoff run -j 2 signoff/kevco_sinc3.toml` judges the block. The figures below come from that run at commit ce85eb9, which gave the figures that its run with `--record` at ef02e23 wrote to runs/signoff.csv, on the routed layout with parasitics extracted by signoff. Power is at the typical corner (1.2 V, 25 C) on the workload run, from `signoff run signoff/kevco_sinc3.toml --record` on the sources of commit 286972a, whose workload's SD has a density of 0.444 and toggles on about 89% of the clocks. The workload at a density of 0.270, with SD toggling on 51.8% of the clocks, gave 15.7 uW, so SD's activity moves the filter's power by under 2%.

| Figure | Value |
|---|---|
| Cells after synthesis | 2905, of which 322 flip-flops and one clock gate |
| Cell area | 41742 um2, 44.2% of a 308.2 um by 306.2 um core |
| Router violations, DRC markers, LVS faults | 0, 0, 0 |
| Setup slack, slow (1.08 V, 125 C, maximum RC) | 789.85 ns |
| Hold slack, slow | 0.328 ns |
| Setup slack, typical (1.2 V, 25 C) | 793.65 ns |
| Hold slack, typical | 0.185 ns |
| Setup slack, fast (1.32 V, -40 C, minimum RC) | 795.73 ns |
| Hold slack, fast | 0.107 ns |
| Clock slew at the flip-flops, typical | 49.8 ps |
| Power at 1 MHz | 15.9 uW |
| of which the flip-flops, the clock tree, other cells | 9.8 uW, 3.1 uW, 3.0 uW |
| Coverage of lines and branches | 100%, 100% |
| Mutants caught | 28 of 30, and 20 of 20 in control logic |

Every timing run applies 5% derates, early and late, on cells and nets. The clock gate's enable is timed at every corner like a register's input. The platform lists sg13g2_lgcp_1 among the cells that the flow must not insert, but it keeps an instance that the RTL holds, and the clock tree is built on both sides of it.

The flow took 326 CPU-s (5.4 minutes) and the signoff run 455 CPU-s (3.5 minutes on two cores), measured with `/usr/bin/time -v` on this machine at commit ce85eb9. The two mutants that survive change no word that any input can reach. One inverts bit 4 of the phase counter, which reorders the phases within each block of 32 clocks and still ends every window on its last clock. The other sets bit 42 of the first accumulator after a change of length, which moves every word by an even multiple of 2^42 and so by nothing at 43 bits.
