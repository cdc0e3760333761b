# Resolution of the loop mode and of the sinc-cubed word

`make resolution` runs both modes of the model and reads two outputs from every run: the window's COUNT and kevco_sinc3's WORD. The word is computed in Python from the model's SD exactly as the RTL computes it (three accumulators at the clock and three differences at the window rate, all wrapping at 43 bits) and divided by N^2, so that a constant density d reads d N, the count of a window. The first three words from RUN are left out, so that no kernel holds the first window, which starts from the ring's rest phase in the open mode and holds the loop's 64-clock settling span in the loop mode. The loop mode's model comes from `loop_model.block_runs` at each corner on the extracted chain, with the current noise at SUM of the loop-mode noise estimate at 0.25 V, as `loop_figures` uses it. The quantization part comes from the same inputs with that noise at zero.

## Result at tt

The tt rows come from `python -m kevco.resolution -j 2 --channel-mode open --corner tt` at commit dca4436 and `python -m kevco.resolution -j 2 --channel-mode loop --corner tt` at commit 7f7a823 (build/resolution/resolution.txt), on the extracted chain with the block runs of each.

| Mode | Output | 256 clocks | 1024 clocks | 4096 clocks | 16384 clocks |
|---|---|---|---|---|---|
| Open | count | 1275 uV (0.406 count) | 317.4 uV (0.404) | 97.1 uV (0.495) | 52.5 uV (1.070) |
| Open | word | 49.6 uV (0.016 count) | 47.0 uV (0.060) | 46.7 uV (0.238) | 44.7 uV (0.911) |
| Loop | count | 1426 uV (0.406 count) | 346.3 uV (0.394) | 101.2 uV (0.461) | 53.0 uV (0.965) |
| Loop | word | 47.8 uV (0.014 count) | 44.1 uV (0.050) | 46.5 uV (0.212) | 44.5 uV (0.811) |

The open mode's counts are those of the earlier table within 0.4%, since the method is unchanged and only the block runs are newer. Its other corners come from `python -m kevco.resolution -j 2 --channel-mode open --corner ss_cold --corner ff_hot --corner ss_cold_bcs --corner ff_hot_wcs` at commit c72f1db, and its word reads 41.5 to 47.8 uV at 16384 clocks over them. The word's quantization part is at most 8.9 uV in the open mode and 2.4 uV in the loop mode, both at 256 clocks, and well under 0.1 uV at 4096 and 16384 clocks.

## Result at the other corners

The other corners come from `python -m kevco.resolution -j 2 --channel-mode loop --corner ss_cold --corner ff_hot --corner ss_cold_bcs --corner ff_hot_wcs` at commit dca4436, in the 256- and 16384-clock modes alone, because every window mode at every corner would take more than 40 CPU-minutes of model runs. Their noisy runs at 16384 clocks take two of the eight inputs. The op-amps' share is that of the .noise estimate at 0.25 V.

| Corner | Count, 256 clocks | Word, 256 clocks | Count, 16384 clocks | Word, 16384 clocks | Op-amps' share |
|---|---|---|---|---|---|
| tt | 1426 uV | 47.8 uV | 53.0 uV | 44.5 uV | 30.1% |
| ss_cold | 1309 uV | 51.2 uV | 55.9 uV | 49.2 uV | 28.7% |
| ff_hot | 1615 uV | 45.0 uV | 52.4 uV | 43.2 uV | 33.2% |
| ss_cold_bcs | 1322 uV | 48.7 uV | 55.3 uV | 47.3 uV | 31.2% |
| ff_hot_wcs | 1601 uV | 47.1 uV | 56.1 uV | 44.8 uV | 30.6% |

The loop mode's gain is N / (0.75 VDD) at every corner to within 1%, so the count's quantization at 256 clocks, about 0.41 count, reads 1.29 to 1.63 mV at the input, with the low supply best.

## Finding: the word is set by flicker in every window mode

The loop mode's word at 16384 clocks gives 44.5 uV rms at tt and 0.25 V, where the architecture (section Decimated word) expected about 25 uV. That figure was the two op-amps alone, and they hold 30% of the noise power at SUM in the .noise estimate at tt and 0.25 V, so about 24 uV of the 44.5 uV if each device's share holds at the word's bandwidth. The copies hold nearly all of the rest: XL3 of kevco_loop 25.8%, XM1 and XM3 of kevco_steer 15.7% each, XL1 6.4% and the nMOS mirror 5.3% (the design note on the loop-mode noise set by the copies).

The noise at SUM has a 1/f corner near 1.7 kHz, so its flicker holds nearly all of every word. For 1/f noise the scatter of window means about their record's mean depends on the number of windows in the record and hardly on their length, so the word reads 44 to 48 uV in every window mode and in both modes. For the same reason the figure grows with the record. The first 8, 16, 32 and 64 words of the same tt runs at 16384 clocks give 26.9, 37.6, 40.9 and 44.5 uV. Every run with noise therefore gives 64 counts or words (62 words in the open mode), the span that the open mode's table has always used, and at corners other than tt the loop mode's noisy runs at 16384 clocks take two of the eight inputs, because 64 windows at all eight would take about 31 CPU-minutes a corner in the noisy runs alone. The loop mode's word is no better than the open mode's at 16384 clocks (44.5 against 44.7 uV), because the loop suppresses the ring's control-current noise but adds the noise of its own two current paths into SUM, which is about as large.

## Fix

None applied here, because the circuits are outside this block. The loop mode's word can only improve with the noise at SUM: larger or lower-gm/ID copies take their 70% of the power down, and a chopped or larger input pair is needed for the op-amps' 30% (the design note on the loop mode's SNR). The bench prints every device's share at each corner, so that a resized copy can be checked with one run a corner.
