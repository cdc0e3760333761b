# Loop mode's settling span

## Symptom

In the loop mode the counter held RUN low for 64 clocks and then presented the whole first window without VALID, because that window held the loop's settling. LFS settles within about 35 us of RUN at every corner, so every loop-mode run spent a whole window on a settling of a few tens of clocks: the loop window deck ran to 578.5 us for one counted window, and at WINDOW = 3 a first count came 32.8 ms after RUN.

## Measure

By the loop's charge balance, a window of N clocks counts N d - (V_end - V_start) / step, where V is C1's voltage LF - SUM at the window's edges, d is the balance density and step = I_d T / C1 is C1's move for one of SD. The settling's share of a first count is therefore the deviation of C1's mean trajectory at the window's start from its settled level, over step. kevco/loop_settling.py takes it from a transistor record of the loop mode (benches/loop_settle.sp, RST_N through RUN and 193 clocks after it, saving CLK, SD, FM, RUN, LF, SUM and LFS).

V itself carries SD's quantization. At each clock edge it holds step times the residue of the ring's phase over the ones charged so far, a value between 0 and 1, so the post first takes that residue off. The phase is exact at each FM edge. Between two edges it follows the integral of LFS less an offset, because one SD one moves LFS by about a tenth of a volt, which at 0.1 V nearly halts the ring for a clock, and the offset is the slope of LFS's integral over each ring period against the period's length. The ring follows V with its residue, though, so below the loop's bandwidth the loop tracks the residue's slow part, and SD's pattern near a density of one half or one ninth beats by a fraction of a count. The mean trajectory therefore adds the residue back through a first-order low-pass of the loop's time constant. A fit of the loop's law clock by clock (the part without the residue moving by c0 + c1 V[n - 1] + c2 V[n]) was tried first. It found the test loop's time constant within 2% where the loop starts far from its balance, but 55 clocks against 14.4 where it starts at its balance, and it gave a growing pole for the ss_cold record at 0.1 V posted with the tt step by mistake, so it is not robust. The post therefore takes the worst of three time constants, 4, 8 and 16 clocks, which span the loop's unity-gain frequency of 40 to 10 kHz. The low-pass starts at the residue's mean of one half, and the post prints the bound that this leaves, half a count times exp(-(span - 8 - n0) / 16) for a ring whose first edge comes at clock n0, 0.013 to 0.015 counts at 64 clocks. The settled level is the mean trajectory's mean over the last 40 clocks of the record, and each span's value is its mean over the 17 clocks about the span's end, which cancels most of SD's fast pattern.

The same balance gives the share of kevco_sinc3's first word, whose windows start on the edge on which RUN rises. The word weighs clock n of its first window by n + 1 of N^2, so the settling's share is the sum of (n + 1) times the deviation over N^2, in counts of a window.

tests/test_loop_settling.py runs the post on a closed first-order loop with one clock of latency whose mean trajectory is known in closed form (tests/cases/make_loop_settling.py): it starts 8 counts high and its mean trajectory reads 0.112 counts at 64 clocks, which the post gives within 0.02 counts at each time constant. A flat record, a record that ends early, a cut file and an SD that drops an FM edge are refused or read near zero.

## Figures

`make loop-settling JOBS=2` ran the ten records at commit e76fb16 with the step-limited PSP build on the merged extraction of all seven drawn blocks, one thread each, two at a time, and the balance and passives block runs of the loop model at each corner for I_d and C1. The post of commit 05f90c5 read them (`python -m kevco.loop_settling run --posted`). Each share is the worst of the three time constants, in counts of a 256-clock window, positive where the first count reads high. "After settling" is the largest share that the same measure reads for windows that start 80, 96, 112 or 128 clocks after RUN, which is SD's pattern and not settling. The word's share is that of kevco_sinc3's first word, whose windows start on RUN's edge.

| Corner | VIN | I_d | C1 | One (record) | At 32 clocks | At 64 clocks | At 128 clocks | After settling | Word | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 V | 1.1357 uA | 9.145 pF | 124.2 mV (122.4) | -0.003 | +0.010 | +0.009 | 0.016 | +0.003 | 343.4 |
| tt | 0.4 V | 1.1357 uA | 9.145 pF | 124.2 mV (122.1) | +0.017 | +0.020 | -0.002 | 0.018 | +0.001 | 486.1 |
| ss_cold | 0.1 V | 0.9337 uA | 10.056 pF | 92.9 mV (91.6) | +0.038 | -0.009 | -0.016 | 0.020 | +0.003 | 342.0 |
| ss_cold | 0.4 V | 0.9337 uA | 10.056 pF | 92.9 mV (91.3) | +0.037 | +0.071 | +0.077 | 0.077 | +0.008 | 508.6 |
| ff_hot | 0.1 V | 1.3774 uA | 8.233 pF | 167.3 mV (164.8) | -0.023 | +0.020 | -0.029 | 0.029 | +0.001 | 359.0 |
| ff_hot | 0.4 V | 1.3774 uA | 8.233 pF | 167.3 mV (164.5) | +0.022 | +0.010 | +0.023 | 0.037 | +0.003 | 496.9 |
| ss_cold_bcs | 0.1 V | 1.1404 uA | 8.231 pF | 138.6 mV (136.8) | +0.023 | -0.014 | +0.010 | 0.014 | +0.001 | 339.5 |
| ss_cold_bcs | 0.4 V | 1.1404 uA | 8.231 pF | 138.6 mV (136.4) | -0.026 | +0.039 | +0.100 | 0.100 | +0.006 | 516.2 |
| ff_hot_wcs | 0.1 V | 1.1275 uA | 10.059 pF | 112.1 mV (110.2) | +0.273 | +0.036 | +0.031 | 0.031 | +0.012 | 348.2 |
| ff_hot_wcs | 0.4 V | 1.1275 uA | 10.059 pF | 112.1 mV (110.0) | +0.044 | -0.004 | -0.015 | 0.041 | +0.003 | 455.9 |

The ten records took 4195.8 CPU-s and the five balance runs 127.7 CPU-s. The per-clock fit of the loop's law, which the run of `make loop-settling` itself posted with (build/loop_settling/run.log), gave at most 0.026 counts at 64 clocks and 0.089 at 128 on the same records. The one's step read from each record lies 1.3 to 1.9% under I_d T / C1 from the block runs.

The slowest settling is at ff_hot_wcs and 0.1 V, where the loop's unity-gain frequency is lowest: the first count would read 1.24 counts high at 16 clocks, 0.27 at 32 and 0.055 at 48. Every other run is within 0.13 counts by 24 clocks, and ss_cold at 0.1 V starts highest among them, 0.51 counts at 16. At 64 clocks every share lies within 0.071 counts, and within what the same measure reads after settling at that corner and input but for two: tt at 0.4 V with 0.020 against 0.018, and ff_hot_wcs at 0.1 V with 0.036 against 0.031, so at most about 0.01 count of settling is left there. The two largest figures come from ss_cold and ss_cold_bcs at 0.4 V and 1.08 V, where the density is 0.494 and SD's pattern of alternate ones beats against one half at about 6 kHz, below the loop's bandwidth. There the three time constants give 0.071, 0.027 and -0.025 counts at 64 clocks (ss_cold), the measure reads up to 0.100 counts for windows that start after settling, and 128 clocks read no less than 64. The word's share stays under 0.012 counts, because its kernel weighs the first clocks least.

## Choice

The loop mode's settling span is 64 clocks, the shorter of the two, and a multiple of 64 as the chopped loop mode needs. 128 clocks would give no smaller first-count error, since beyond about 48 clocks the measure reads SD's own pattern. The counter counts no SD bit over the 64 clocks after RUN rises in the loop mode and gives no VALID for them, and every window after them has VALID. The loop window deck runs to 386.5 us for one counted window, where it ran to 578.5 us, and at WINDOW = 3 the first count comes 16.4 ms after RUN instead of 32.8 ms.

kevco_sinc3 keeps its windows from RUN's edge. Its first word's settling share is under 0.012 counts of a window at every corner and input, so holding its filter over the span would gain nothing, while its RTL and flow would change. In the loop mode its windows are therefore offset by 64 clocks from the counter's, and each block's LENGTH names the setting of its own result.

## Loop window with the span

At commit 05f90c5, `signoff sim signoff/kevco_loop.toml loop_window --corner ff_hot` with the kit's PSP model went through and counted 103 against 103.43 (0.434 counts), with 28 ones of SD over the span and both equal to the FM edges, and 36.961 uW (32.737 uW analog and 4.225 uW from the flow's report of the new counter). Its run took 709 s of wall time on one core. The deck before the span counted 104 (0.566 counts) and 36.981 uW in the CI rehearsal of commit c23ce69, where its run took 1891 s of wall time beside the rest of CI. The same loop window at tt with the step-limited build (`loop_record.window_run("tt", 0.4)`) counted 114 against 113.78 (0.222 counts) and 28.346 uW in 811.4 CPU-s, against 114, 28.334 uW and 1432.2 CPU-s for the deck before the span in that rehearsal's `make channel-check`. Run on this machine right after it, with the same build, netlists and co-simulated counter, the deck before the span (benches/loop_window.sp of commit c23ce69) took 1205.1 CPU-s at tt with the step-limited build, so the span cuts the loop window to 67.3% of its CPU time.

`signoff sim signoff/kevco_loop.toml loop_window --corner ss_cold` with the kit's model, whose run of the deck before the span stopped at 543.0 us in that rehearsal, now goes through, since the deck ends at 386.5 us: 126 against 126.42 (0.42 counts), 22.673 uW, in 717 s of wall time. That is one run on this machine, not a CI rehearsal.

## Rerun on the drawn chain with the dump's string and the power-down

The records above were made before kevco_steer's dump was held by its resistor string. `make loop-settling JOBS=4` ran the ten records again on the circuits and decks of commit b544bcf, with the dump's string and the power-down's devices, the step-limited PSP build and the merged extraction of all seven drawn blocks, from 14:52 on the cost table's machine, with the make target's own per-clock fit of the loop's law (build/loop_settling/run.log). Each share is the worst over time constants of 4, 8 and 16 clocks, in counts of a 256-clock window.

| Corner | VIN | At 64 clocks | At 128 clocks | CPU-s |
|---|---|---|---|---|
| tt | 0.1 V | +0.0117 | -0.0058 | 355.8 |
| tt | 0.4 V | +0.0219 | +0.0201 | 500.4 |
| ss_cold | 0.1 V | -0.0045 | +0.0096 | 358.2 |
| ss_cold | 0.4 V | +0.0475 | +0.0478 | 509.2 |
| ff_hot | 0.1 V | +0.0257 | -0.0107 | 351.5 |
| ff_hot | 0.4 V | +0.0167 | -0.0150 | 486.9 |
| ss_cold_bcs | 0.1 V | -0.0169 | +0.0177 | 354.3 |
| ss_cold_bcs | 0.4 V | -0.0330 | +0.0726 | 507.3 |
| ff_hot_wcs | 0.1 V | +0.0272 | -0.0302 | 347.8 |
| ff_hot_wcs | 0.4 V | +0.0097 | +0.0353 | 473.7 |

The largest share at 64 clocks is 0.0475 counts, at ss_cold and 0.4 V, against at most 0.026 counts from the same fit on the records of commit e76fb16, so no first count moved by more than 0.074 counts, under the 0.1 count that would call for a longer span. The span stays at 64 clocks. The word's share is at most 0.0088 counts. The last runs, from 15:00, ran beside a clean-clone CI run of commit b19beda, and `make power-down-window` beside all of them, so their CPU times read high.
