# Spectrum noise short of the whole band

## Symptom

The SNR of every spectrum read high by the same 0.82 dB. tone_figures in kevco/spectrum.py summed the noise over the bins of the band less the window lobes of the tone and of harmonics 2 to 5, and took that sum as the band's noise. For the full-span 100 Hz sine in a 2^18-clock record at 1 MHz, the lobes take 45 of the 262 bins from the first bin to 1 kHz, so the sum held 217/262 of the noise of a flat band, 10 log10(262/217) = 0.82 dB less. The same function gives model_snr and loop_model_snr.

## Cause

The lobes are left out so that neither the tone nor its harmonics count as noise, but the noise that lies under them was dropped with them, and the sum was not scaled back to the band.

## Fix

The band's noise is now the mean power of the kept bins times the band's full bin count, so each bin of a lobe is given the mean noise of the others. The harmonics' power is their lobes' power less that mean over their bins, so SNDR counts the noise under the harmonics once. The SNR of a record with the same bins therefore falls by exactly 0.82 dB, while SNDR falls by less where distortion sets it.

Two tests in tests/test_spectrum.py check the rule against white noise of a known SNR of 60 dB. A record of 2^20 samples, with 104857 bins in the band, must give 60 dB within 0.1 dB. The count's record of 1024 windows, whose band holds the same 262 bins and 45 lobe bins as the model's SD, must give the known SNR and SNDR within 0.15 dB on the mean noise of 128 records, because one record of 262 bins spreads by about 0.43 dB. The old rule gave 60.86 dB on that mean, and counting the noise under the harmonics twice gave an SNDR 0.24 dB low, so both fail these tests.

## Figures

Before is the CI rehearsal of commit 764289f. After is `signoff sim signoff/kevco.toml snr --corner CORNER` and `signoff sim signoff/kevco_loop.toml loop_figures --corner CORNER` at commit 909ae38, one corner at a time with `-j 1` and one other run beside it. CPU-s is the user and system time of the whole `signoff sim` by `/usr/bin/time`. Every figure of the rehearsal's SD files, read again with the new rule, equals the new run's to the printed digits, because only the post changed.

| Row | Corner | Before | After | CPU-s of the run after |
|---|---|---|---|---|
| model_snr | tt | 62.12 dB | 61.30 dB | 55.4 |
| model_snr | ss_cold | 61.25 dB | 60.43 dB | 51.2 |
| model_snr | ff_hot | 61.63 dB | 60.81 dB | 52.1 |
| loop_model_snr | tt | 63.22 dB | 62.40 dB | 184.3 |
| loop_model_snr | ss_cold | 62.63 dB | 61.81 dB | 183.0 |
| loop_model_snr | ff_hot | 63.76 dB | 62.94 dB | 167.7 |

The SNDR of the snr bench moved from 57.42, 49.41 and 55.41 dB to 57.36, 49.40 and 55.37 dB (tt, ss_cold, ff_hot), and the count's SNR from 45.14, 46.52 and 45.56 dB to 44.32, 45.70 and 44.74 dB. model_snr keeps its 50 dB with 10 dB to spare, and loop_model_snr still misses its 70 dB (the design note on the loop mode's SNR).
