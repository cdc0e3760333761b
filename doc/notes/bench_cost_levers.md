# Bench cost levers

## What was priced

Each lever ran as two variants of one deck at one corner, side by side on the AMD EPYC machine of the cost table, with the step-limited PSP build and the merged extraction of the seven drawn blocks, on the circuits of commit c23ce69. Both variants of a pair started together, so they saw the same load.

| Deck, corner | Variant | CPU-s | Figure |
|---|---|---|---|
| channel, tt, 0.25 V window | trtol=1 (the fixture's) | 502.7 | 79 counts, 76,697 time points |
| channel, tt, 0.25 V window | trtol=7 (ngspice's default) | 498.1 | 79 counts, 76,697 time points |
| osc_sweep, tt | six periods timed | 95.7 | lin_pct 0.0575, f_hi_khz 249.2670, span_khz 186.6347 |
| osc_sweep, tt | three periods timed | 58.5 | lin_pct 0.0573, f_hi_khz 249.2640, span_khz 186.6322 |
| osc_sweep, ff_hot_wcs | six periods timed | 96.9 | lin_pct 0.0626, f_hi_khz 168.8110, span_khz 125.8283 |
| osc_sweep, ff_hot_wcs | three periods timed | 56.6 | lin_pct 0.0626, f_hi_khz 168.8100, span_khz 125.8273 |
| agreement, tt, 0.1 V | six periods timed | 170.8 | 62,641.24 Hz |
| agreement, tt, 0.1 V | three periods timed | 107.9 | 62,641.99 Hz |
| channel, tt, 0.25 V, first 60 us | as built | 98.4 | |
| channel, tt, 0.25 V, first 60 us | kevco_dac and kevco_gm taken out and kevco_loop replaced by a wire from DRN to IIN | 62.9 | |

## trtol

trtol=1 and the default of 7 gave the same time points and the same count, and their CPU times differ by under 1%. The step is set by the clock edges' breakpoints and the flip-flops' charge, not by the truncation error that trtol scales, as trtol=2 already showed (the design note on the channel window's cost). The fixture keeps trtol=1, which costs nothing and guards the flip-flops' toggles.

## Periods timed

The ring in a simulation has no jitter, so the periods after the first rising edge repeat to within the step control. Three periods gave every osc_sweep figure of six within 0.0003% of span and 3 Hz, against tenths of the rows' margins of 0.075% of span (osc_linearity), 2.6 kHz (osc_fmax) and 0.58 kHz (osc_span at ff_hot_wcs, the smallest). The duty and the first-edge delay that the model takes from the same log agree to the fifth digit. The agreement deck's 0.1 V input moved by 0.75 Hz, 0.0004% of the span, against a tenth of model_agreement's margin of 0.096%. Both decks now time three periods, which cuts each osc_sweep run by 39% and each agreement input by 37%. The agreement bench still compares the model's ones of SD with the channel's over every clock of each run, now about 70 clocks at 0.1 V instead of 125.

## The loop mode's blocks in the open mode

The loop mode's three blocks add 49 PSP devices that ngspice evaluates at every time point of every open-mode deck, on or off, and they cost 56% more CPU time on the first 60 us of the tt window. The merged extraction cannot collapse more of them: no two of the 49 devices share all four terminals, so each is a device of its own in the schematic and in LVS, and every finger of one device is already merged. Their coupling capacitances (1722 in kevco_loop's extraction) are cheap beside the devices and carry the steering charge that the loop mode's rows measure, so they stay. The cost is kept, and the rows that would pay it twice are cut instead.

## Two periods timed

The same pricing was repeated for two periods against three, on the circuits of commit c720dcc, with the kit's PSP build that signoff loads. The osc_sweep figures with two periods were recomputed from the logs of every osc_sweep run of the CI rehearsal at commit 764289f (30 runs of signoff/kevco.toml and 5 of signoff/kevco_core.toml), whose edges give both timings, and run through the same post. The decks then ran side by side at tt.

| Deck, corner | Variant | CPU-s | Figure |
|---|---|---|---|
| osc_sweep, tt, 0 C, 1.08 V | three periods, stop 3.3 periods after the first edge | 59.7 | |
| osc_sweep, tt, 0 C, 1.08 V | two periods, stop 2.7 periods after it | 46.6 | |
| agreement, tt, five inputs | three periods, stop at 3.3 | 334.3 | 62,640.64 to 249,295.24 Hz |
| agreement, tt, five inputs | two periods, stop at 2.3 | 286.7 | within 3.8 Hz (24 ppm) of three |

Over the 35 runs, two periods moved each frequency by at most 40 ppm (ss_cold_bcs, 70 C, 1.08 V) and each row's figure by at most 0.0022% of span in osc_linearity, 0.015 kHz in osc_fmax and 0.015 kHz in osc_span. Tenths of those rows' margins are 0.024% of span (osc_linearity_stretch at ff_hot, 70 C, 1.08 V), 2.6 kHz and 0.58 kHz. The agreement's largest move, 3.8 Hz at 0.25 V, is 0.002% of the 186.7 kHz span against a tenth of model_agreement's margin of 0.096%. Both decks now time two periods. osc_sweep stops 2.7 periods after the first edge, past the third falling edge that the duty needs, which cuts each run by 22%, and each agreement input costs 14% less.

## Operating point of the agreement deck at ss_cold

In the CI rehearsal at commit 764289f, signoff's agreement run at ss_cold voided its whole run at 0.325 V: gmin stepping, source stepping and ngspice's transient operating point all failed with the kit's PSP build. The same input alone reproduced it in 5.8 CPU-s. A `.nodeset` of SUM and LFS at 0 V, where the loop mode's blocks sit while they are off in the open mode, let the operating point converge by gmin stepping, and with it all five inputs went through at tt, ss_cold and ff_hot, each run alone with the kit's PSP build. A nodeset only guides the Newton iterations and leaves the solution the same (1.39 mV at SUM and 63 nV at LFS with the step-limited build). The nodeset sits in the agreement deck alone, because the other channel decks already go through their operating points.
