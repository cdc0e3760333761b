# Noise source test short at the model's step

## Symptom

The test that runs the model's noise source alone against its fit, S_w + K / f, missed by 1.01 dB in its band from 300 Hz to 1 kHz at the model's own step of 1 us, where the limit is 1 dB. The bands at the 10 ms and 100 us steps passed.

## Cause

At 2^18 steps of 1 us the record lasts 0.26 s, so the Welch estimate of that band averages only 46 bins from few segments, and its scatter is comparable to the limit. Over 30 seeds the band's mean miss was +0.04 dB with a scatter of 0.42 dB rms, so the source carries no bias there, and the seed of the test gave a draw in the tail.

## Fix

The run at the 1 us step holds 2^20 steps, four times as many, which halves the scatter, and the seed is kept. The worst band of the three runs then lies 0.29 dB from the fit, and the test file takes about 33 CPU-s.
