# Resolution of the loop mode and of the sinc-cubed word

`make resolution` runs both modes of the model and reads two outputs from every run: the window's COUNT and kevco_sinc3's WORD. The word is computed in Python from the model's SD exactly as the RTL computes it (three accumulators at the clock and three differences at the window rate, all wrapping at 43 bits) and divided by N^2, so that a constant density d reads d N, the count of a window. The first three words from RUN are left out, so that no kernel holds the first window, which starts from the ring's rest phase in the open mode and holds the loop's 64-clock settling span in the loop mode. The loop mode's model comes from `loop_model.block_runs` at each corner on the extracted chain, with the current noise at SUM of the loop-mode noise estimate at 0.25 V, as `loop_figures` uses it. The quantization part comes from the same inputs with that noise at zero.

## Result at every corner

The open mode's rows come from `python -m kevco.resolution -j 2 --channel-mode open --corner tt` at commit dca4436 and `python -m kevco.resolution -j 2 --channel-mode open --corner ss_cold --corner ff_hot --corner ss_cold_bcs --corner ff_hot_wcs` at commit c72f1db. The loop mode's rows come from `python -m kevco.resolution -j 6 --channel-mode loop` at commit e6f4def, which ran every window mode at all five corners in 54.5 minutes and 321 CPU-minutes (19,261.3 CPU-s of block runs, compiles and model runs). Every loop-mode run with noise gives 64 counts and 64 words at each of 8 inputs, as at tt. build/resolution/resolution.txt gives every row.

At tt:

| Mode | Output | 256 clocks | 1024 clocks | 4096 clocks | 16384 clocks |
|---|---|---|---|---|---|
| Open | count | 1275 uV (0.406 count) | 317.4 uV (0.404) | 97.1 uV (0.495) | 52.5 uV (1.070) |
| Open | word | 49.6 uV (0.016 count) | 47.0 uV (0.060) | 46.7 uV (0.238) | 44.7 uV (0.911) |
| Loop | count | 1439 uV (0.409 count) | 372.4 uV (0.424) | 101.0 uV (0.460) | 53.6 uV (0.975) |
| Loop | word | 47.8 uV (0.014 count) | 44.0 uV (0.050) | 46.4 uV (0.211) | 44.4 uV (0.809) |

The loop mode's word at every corner:

| Corner | 256 clocks | 1024 clocks | 4096 clocks | 16384 clocks | Op-amps' share |
|---|---|---|---|---|---|
| tt | 47.8 uV | 44.0 uV | 46.4 uV | 44.4 uV | 30.1% |
| ss_cold | 51.1 uV | 47.1 uV | 49.7 uV | 47.6 uV | 28.7% |
| ff_hot | 44.9 uV | 41.3 uV | 43.6 uV | 41.7 uV | 33.2% |
| ss_cold_bcs | 48.7 uV | 45.3 uV | 47.8 uV | 45.8 uV | 31.2% |
| ff_hot_wcs | 47.3 uV | 42.8 uV | 45.1 uV | 43.1 uV | 30.6% |

The loop mode's count at 256 clocks reads 1291 to 1630 uV over the corners, and at 16384 clocks 52.7 to 55.8 uV. The op-amps' share is that of the .noise estimate at 0.25 V, in which kevco_opamp's devices in the input path and in the DAC sum to that share of the noise power at SUM.

The loop mode's gain is N / (0.75 VDD) at every corner to within 1%, so the count's quantization at 256 clocks, about 0.41 count, reads 1.29 to 1.63 mV at the input, with the low supply best. The word's quantization part is at most 17.8 uV in the open mode (ss_cold) and 5.5 uV in the loop mode (ff_hot_wcs), both at 256 clocks. In the loop mode it is under 0.1 uV at 1024 clocks and longer, and in the open mode under 0.6 uV at 4096 clocks and longer.

The earlier loop-mode table took two of the eight inputs at 16384 clocks at the corners other than tt and ran only 256 and 16384 clocks there. With all eight inputs, the word at 16384 clocks moved by -1.5 to -1.7 uV at those four corners. The tt rows ran again on the drawn DAC with its dump string: the word moved by 0.13 uV or less, and the count by up to 7.5% at 1024 clocks (0.394 to 0.424 count), where quantization sets it.

## Finding: the word is set by flicker in every window mode

The loop mode's word at 16384 clocks gives 44.4 uV rms at tt and 0.25 V, where the architecture (section Decimated word) expected about 25 uV. That figure was the two op-amps alone, and they hold 30% of the noise power at SUM in the .noise estimate at tt and 0.25 V, so about 24 uV of the 44.4 uV if each device's share holds at the word's bandwidth. The copies hold nearly all of the rest: XL3 of kevco_loop 25.8%, XM1 and XM3 of kevco_steer 15.7% each, XL1 6.4% and the nMOS mirror 5.3% (the design note on the loop-mode noise set by the copies).

The noise at SUM has a 1/f corner near 1.7 kHz, so its flicker holds nearly all of every word. For 1/f noise the scatter of window means about their record's mean depends on the number of windows in the record and hardly on their length, so the word reads 44 to 48 uV in every window mode and in both modes. For the same reason the figure grows with the record. The first 8, 16, 32 and 64 words of the tt runs at 16384 clocks at commit 7f7a823 gave 26.9, 37.6, 40.9 and 44.5 uV. Every run with noise therefore gives 64 counts or words (62 words in the open mode), the span that the open mode's table has always used, at every corner and in every window mode. The loop mode's word is no better than the open mode's at 16384 clocks (44.4 against 44.7 uV), because the loop suppresses the ring's control-current noise but adds the noise of its own two current paths into SUM, which is about as large.

## Fix

None applied here, because the circuits are outside this block. The loop mode's word can only improve with the noise at SUM: larger or lower-gm/ID copies take their 70% of the power down, and a chopped or larger input pair is needed for the op-amps' 30% (the design note on the loop mode's SNR). That note's trial of nine times the gate area on the copies and on both op-amps' pair and load took the band's noise estimate at tt and 0.25 V from 56.2 to 23.6 uV, but was not kept. The architecture's chopped loop mode moves the flicker of both op-amps and of the swapped copies to 62.5 kHz instead. The bench prints every device's share at each corner, so that a resized copy can be checked with one run a corner.
