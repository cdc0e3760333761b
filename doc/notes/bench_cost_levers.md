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
