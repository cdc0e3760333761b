# Channel window over its CPU budget

## Symptom

One 256-clock window of the channel at tt and 0.25 V, with the step-limited PSP build, the two flip-flops on transistors, the co-simulated counter and trtol=1, took 10.1 CPU-minutes against a budget of 5. It counted 80, equal to the ones of SD and to the FM edges that they cover. The run wrote 77,964 time points over its 274.5 us.

## Cause

The time points gather at the clock edges. Of the points of the first 60 us, 57% lie within 5 ns after a rising or a falling clock edge, about 80 points within the nanosecond in which the kit buffers and the flip-flops switch. Each point costs about 8 ms, because every PSP device of the analog chain is evaluated at every point, so the fast logic edges set the cost of the whole deck.

## What was tried

Each variant ran the first 60 us of the same window by hand, with the limited build.

| Options | CPU-s for 60 us | Time points | Largest FM edge shift against the first row |
|---|---|---|---|
| gear, reltol=1e-4 (signoff's options) | 128 | 15,534 | |
| gear, reltol=1e-4, abstol=1e-10 | 132 | 15,389 | 3.7 ns |
| trap, reltol=1e-4 | 97 | 11,710 | 10 ns |
| gear, reltol=1e-3 | 82 | 7,985 | 73 ns |
| trap, reltol=1e-3 | 60 | 6,014 | 38 ns |

The shift is that of the 13th FM edge, 41 us after EN. Clock edges of 0.2 ns or 5 ns at the driver, in place of 2 ns, left the CPU time within the noise of the loaded machine (108 and 109 CPU-s against 117 for the same trap run repeated).

## False transitions

Every faster variant made the sample flip-flop change state with no clock edge, which the channel post caught each time as ones of SD that differ from the FM edges.

- The reset-pulse case (channel_reset.sp at ss_cold and 0.1 V) with trap and reltol=1e-3 gave 34 ones of SD against 32 FM edges. SD rose 97 ns after the clock edge at 245.5 us, before the FM edge at 245.62 us. Gear with reltol=1e-3 gave the same 34 ones.
- In the CI rehearsal with trap and reltol=1e-4, the ss_cold window at 0.25 V gave 80 ones against 82 FM edges. A rerun of its first 27 us that saved the flip-flop outputs showed the sample output rise from 0 to 1.054 V within one 2 ns step at 26.289 us, 289 ns after the falling clock edge, while FM was still at 0 V. The same 27 us with gear rose only at the clock edge at 26.502 us. A latch cannot change state with no input change, so this is the integration method: trap does not damp the latch's fast mode across a large step, and the Newton solution lands in the other stable state.

## Fix

The channel fixture keeps signoff's gear and reltol=1e-4 with trtol=1, so a window with the extracted core costs 16 to 28 CPU-minutes in the second CI rehearsal, over the budget of 5. The channel post checks the ones of SD against the FM edges in every window, which is what caught each false transition above.

## Levers tried for the CI budget

Each variant ran the first 30 us of the 0.25 V window at tt by hand with the step-limited build, beside the reference on the machine of the cost table. The reference took 9,401 time points (2,677 of them rejected) and 31,943 Newton iterations. Of its accepted points, 4,606 of 6,724 lie within 2 ns of a source edge of the clock, about 110 at each edge.

| Change | Time points | Iterations | CPU-s against the reference's |
|---|---|---|---|
| chgtol=1e-13 | 5,156 | 20,829 | 37.8 against 54.9 |
| chgtol=3e-13 | 4,106 | 18,714 | 34.5 against 54.9 |
| chgtol=1e-12 | 2,694 | 14,123 | 26.5 against 54.9 |
| reltol=3e-4 | 6,723 | 23,921 | 44.2 |
| trtol=2 | 9,401 | 31,943 | no time point moved |
| abstol=1e-10 | 9,354 | 31,535 | 55.4 |
| itl4=30 | 9,401 | 31,943 | no time point moved |
| clock source edges of 0.2 ns in place of 2 ns | 8,989 | 29,283 | 46.4 against 46.7 |
| a kit inverter (sg13g2_inv_1) in place of the buffer that drives CLK | 8,924 | 29,774 | 52.1 against 57.9 |

chgtol sets the smallest charge to which the step control scales its error, and the flip-flops' inner nodes hold a few fC, so raising it lets the step grow through an edge. It also lets the flip-flops fail. At chgtol=3e-13 the whole windows at tt, ss_cold and ff_hot gave ones of SD that differ from the FM edges that they cover in 7 of 8 windows (84 against 79 at tt and 0.25 V), which the channel post refuses, and signoff's run with the kit's model stopped at 97.1 us of the tt window with "Timestep too small". chgtol stays at ngspice's default.

The clock driver is a bench part, so the fixture now drives CLK from a kit inverter, with its source pulse inverted. The channel sees the same transistor source impedance and real edges, and one stage fewer switches at each clock edge. With it, signoff's runs with the kit's model went through every window at tt, ss_cold and ff_hot, the power deck at tt (14.064 uW, 1121 CPU-s) and the agreement runs at ss_cold (0.0161% of span), where with the buffer they had stopped with "Timestep too small" at ss_cold and in the power deck. This does not remove the NaN of the design note on the flip-flop NaN, which any change of the netlist can bring back at another edge.

Sharper source edges into the inverter cut the iterations further on the first 30 us at tt with the kit's build: 26,247 at 0.1 ns, 27,225 at 0.2 ns and 27,971 at 0.5 ns, against 29,990 at 2 ns. None held. With 0.1 or 0.2 ns edges signoff's ss_cold channel run stopped with "Timestep too small" at 31.5 us of its first window, and with 0.5 ns edges its ss_cold agreement run stopped at 31.5 us. The fixture keeps 2 ns edges.

KLU cut the first 10 us of the power deck, whose mapped counter makes a large matrix, from 238.1 to 188.4 CPU-s with the kit's build, at 10,696 against 10,700 iterations, and the whole deck with KLU and 0.5 ns edges took 911.7 CPU-s (14.062 uW), against 1121.4 for the committed deck. It saved nothing in the channel deck (29.5 against 30.2 CPU-s). With the committed 2 ns edges the whole power deck with KLU took 970.5 against 1121.4 CPU-s and gave 14.063 against 14.064 uW, so the power deck sets `.option klu` in its own deck. It stays out of signoff's options, because it breaks .noise.
