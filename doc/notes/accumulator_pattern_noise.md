# Ideal accumulator under 65 dB on SD

## Symptom

The design review's case says that an ideal phase accumulator at the 1 MHz clock, driven by the full-span 100 Hz sine, gives at least 65 dB on SD in the 1 kHz band. The pytest case at 625 kHz/V (62.5 kHz at 0.1 V, 250 kHz at 0.4 V) measured 64.52 dB on SD and 44.72 dB on the 256-clock count, with the noise of the bins outside the tone's and harmonics' lobes alone. Since the noise is scaled to the whole band (the design note Spectrum noise short of the whole band), every SNR of this note reads 0.82 dB lower, and the case gives 63.70 dB on SD and 43.90 dB on the count.

## Cause

At exactly 625 kHz/V the accumulator advances 3125 half cycles in every 10 ms period of the sine, so its quantization error repeats with the sine. The error then lies on harmonics of 100 Hz, some of them inside the band (600 to 1000 Hz), in place of a spread floor. Moving the start phase over half a cycle gave 63.4 to 74.0 dB. A gain of 620 kHz/V gave about 76 dB, and a clean sine reads 90.8 dB through the same spectrum code, so the spectrum code is not the cause.

## Fix

None in the design, because the channel's gain is not a round number at any corner (the model at tt has 605.8 kHz/V and gave 66.02 dB in `signoff sim signoff/kevco.toml snr --corner tt`). The 65 dB case stays in `tests/test_spectrum.py` as a strict xfail, a listed miss that `make test` prints with its reason. The count case (43 to 48 dB) passes.
