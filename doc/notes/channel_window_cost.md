# Channel window over its CPU budget

## Symptom

One 256-clock window of the channel at tt and 0.25 V, with the step-limited PSP build, the two flip-flops on transistors, the co-simulated counter and trtol=1, took 10.1 CPU-minutes against a budget of 5. It counted 80, equal to the ones of SD and to the FM edges that they cover. The run wrote 77,964 time points over its 274.5 us.

## Cause

The time points gather at the clock edges. Of the points of the first 60 us, 57% lie within 5 ns after a rising or a falling clock edge, about 80 points within the nanosecond in which the kit buffers and the flip-flops switch. Each point costs about 8 ms, because every PSP device of the analog chain is evaluated at every point, so the fast logic edges set the cost of the whole deck.

## Fix

The channel fixture sets `method=trap` beside trtol=1 and keeps reltol at 1e-4. Each variant ran the first 60 us of the same window by hand, with the limited build.

| Options | CPU-s for 60 us | Time points | Largest FM edge shift against the first row |
|---|---|---|---|
| gear, reltol=1e-4 (signoff's options) | 128 | 15,534 | |
| gear, reltol=1e-4, abstol=1e-10 | 132 | 15,389 | 3.7 ns |
| trap, reltol=1e-4 | 97 | 11,710 | 10 ns |
| gear, reltol=1e-3 | 82 | 7,985 | 73 ns |
| trap, reltol=1e-3 | 60 | 6,014 | 38 ns |

The shift is that of the 13th FM edge, 41 us after EN. Clock edges of 0.2 ns or 5 ns at the driver, in place of 2 ns, left the CPU time within the noise of the loaded machine (108 and 109 CPU-s against 117 for the same trap run repeated).

## Failure with reltol=1e-3

The reset-pulse case (channel_reset.sp at ss_cold and 0.1 V) first ran with trap and reltol=1e-3. Its post refused the window: SD held 34 ones where FM had 32 edges. SD rose 97 ns after the clock edge at 245.5 us, before the FM edge at 245.62 us, so a flip-flop had changed state with no clock edge, and it did so again near 294.5 us. Gear with reltol=1e-3 gave the same 34 ones. Gear and trap with reltol=1e-4 both counted 32, equal to the FM edges. A looser reltol lets the latch nodes of the kit's flip-flops drift across their trip point, so the fixture keeps 1e-4, and a window at tt costs about 7.5 CPU-minutes, over the budget of 5.
