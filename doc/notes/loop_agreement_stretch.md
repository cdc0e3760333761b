# Loop agreement over one stretch

## Failure

The loop agreement compared two different stretches. The transistor side timed FM's rising edges from 40 to 100 us after RUN in a short run of its own, two or three ring periods at 0.1 V, while the model averaged its FM and LF over 16 windows after a 256-clock settling window. Each one of SD moves LF by about I_d T / C1 = 0.12 V, so the mean of a short stretch depends on where SD's pattern starts within it. The recorded 0.768% of span and 1.73% of LF's range at ff_hot, against limits of 1% and 2%, therefore showed nothing either way.

## Cause

A settled loop still carries a sawtooth on LF at the pattern's rate, and the ring's frequency follows it through Rs and Cs. The mean of either over a stretch of N clocks keeps the part of the sawtooth cut off at the stretch's ends, which falls only as 1 / N. The model's loop mode at tt, from the block runs of the CI rehearsal at commit 764289f, shows it. The table gives the range of each mean over 128 starts of the stretch, 64 to 191 clocks after RUN, in % of the change of the same mean from 0.1 to 0.4 V.

| Stretch | Mean from FM's edges, 0.1 and 0.4 V | Mean LF, 0.1 and 0.4 V | Corrected density, 0.1 and 0.4 V |
|---|---|---|---|
| 256 clocks | 0.159%, 0.294% | 0.431%, 0.341% | 0.0080%, 0.0080% |
| 512 clocks | 0.061%, 0.120% | 0.218%, 0.157% | 0.0040%, 0.0040% |
| 1024 clocks | 0.032%, 0.069% | 0.114%, 0.073% | 0.0020%, 0.0020% |

A mean from FM's edges needs about 1024 clocks to move by under a tenth of the frequency row's 1% limit, four times the counted window, and a transistor run of that length costs about three loop windows at each input and corner.

## Fix

Both sides are now read over the same clocks after RUN by the same code (kevco/loop_agreement.py, stretch_figures): the counted window's 256 clocks after the 64-clock settling span. The transistor side is the loop window bench's own run, whose counted window at 0.4 V gives loop_count and loop_power, and a window of the same deck at 0.1 V. The model writes a trace of its clocks, SD, LF and FM's edges from RUN (model/kevco_model_bench.sv, +trace), and its RUN rises on its own clock edge, so the clocks are counted from RUN on both sides.

The frequency row takes the loop's density from the ones of SD over the stretch, corrected by the charge that C1 holds at its ends. Over N clocks C1 (LF_end - LF_start) = (N I_in - ones I_d) T, so

d = (ones + C1 (LF_end - LF_start) / (I_d T)) / N

is the ratio I_in / I_d with the steering charge that each change of SD adds, whatever phase the pattern starts in. V is C1's own voltage, LF less SUM. The integrator's op-amp lets SUM move by tens of millivolts at each change of SD (61 mV at ss_cold and 76 mV at ff_hot over the clock edges of the 0.1 V window), and LF follows it, so LF alone misreads C1's charge at the stretch's ends. With LF alone the corrected density of the 0.1 V window moved from 0.1205 to 0.1272 at ss_cold over 66 starts of a 190-clock stretch, and with LF less SUM from 0.12383 to 0.12394. Each one of SD is one FM edge, so d / (2 T) is the ring's mean frequency, which the row compares in % of its change from 0.1 to 0.4 V. Both sides take C1 and I_d from the loop model's block runs at the corner. Over the 128 starts the corrected density moves by 0.008% of the span, a hundredth of the limit, and the bench refuses a spread over a tenth of it. The mean LF keeps the plain mean over the stretch. Its spread, about 0.43% of LF's range against the row's 2%, is printed beside it (lf_spread_pct), with the spread of the mean from FM's edges (edge_freq_spread_pct) and that mean's own error (edge_freq_error_pct), which no row takes.

The short agreement runs and their deck are gone, and the loop window bench now gives the agreement rows, so no transistor run is made twice for them.

## Figures

`signoff sim signoff/kevco_loop.toml loop_window --corner ss_cold`, with the kit's PSP build, went through both windows and gave the figures below. Its two windows ran on the tree of commit 854da6f, and its block runs on that of ee36f58, which changes only the balance deck that the block runs take.

| Input | Density, model and channel | Its ring frequency | From FM's edges | Mean LF |
|---|---|---|---|---|
| 0.4 V | 0.49431, 0.49440 | 247.153, 247.201 kHz | 247.216, 247.019 kHz | 0.7319, 0.7303 V |
| 0.1 V | 0.12374, 0.12392 | 61.872, 61.960 kHz | 61.788, 62.014 kHz | 0.3871, 0.3852 V |

loop_agreement_frequency read 0.047% of span (freq_error_pct), with the model's density moving by 0.0074% over the stretch's starts. The mean from FM's edges gave 0.122% with a spread of 0.343%, and loop_agreement_lf read 0.568% of LF's range with a spread of 0.315%. The counted window at 0.4 V gave the same count, 126 against 126.42, and the same power, 22.678 uW, as the loop window of the CI rehearsal at commit 764289f.
