# Resolution of the window modes

`make resolution` gives the resolution of each window mode from the real-number model. At each corner it fits the model to block runs on the extracted chain, as `make sndr` does, and runs the model at 16 constant inputs near 0.25 V in each mode. The inputs are solved from the fitted cubic so that the expected count 2 f(v) N T steps by 1/16 count, with fractional parts from 1/32 to 31/32, because at a constant input the counts take the two values next to 2 f(v) N T and their rms of sqrt(p (1 - p)) depends on the fractional count p. Each run covers 65 windows, and the first is left out, because it starts from the ring's rest phase rather than from the phase that the window before it left. The resolution is the rms of the other 64 counts about their own input's mean, pooled over the 16 inputs, in counts and divided by the window's gain 2 N T f'(v) at the input. The same runs with the noise off give the quantization part alone, about 0.41 count.

The table is from `make resolution` at commit 75cc31e (build/resolution/resolution.csv), which took 38.1 minutes of wall time and 112 CPU-minutes on 3 cores. The noise is the model's fitted control-current noise, an estimate from .noise with the ring held, and below 4 Hz an extrapolation of that fit (see the design note on the control-current noise estimate).

| Corner | WINDOW | Clocks | Gain (counts/V) | rms (counts) | rms at the input (uV) | Quantization alone (counts) | Quantization alone (uV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 256 | 322.4 | 0.404 | 1252 | 0.409 | 1267 |
| tt | 1 | 1024 | 1290 | 0.408 | 316.2 | 0.409 | 316.9 |
| tt | 2 | 4096 | 5158 | 0.490 | 95.0 | 0.409 | 79.2 |
| tt | 3 | 16384 | 20634 | 1.068 | 51.8 | 0.409 | 19.8 |
| ss_cold | 0 | 256 | 314.9 | 0.403 | 1281 | 0.409 | 1298 |
| ss_cold | 1 | 1024 | 1260 | 0.409 | 324.8 | 0.409 | 324.4 |
| ss_cold | 2 | 4096 | 5039 | 0.503 | 99.8 | 0.409 | 81.1 |
| ss_cold | 3 | 16384 | 20157 | 1.099 | 54.5 | 0.409 | 20.3 |
| ff_hot | 0 | 256 | 328.3 | 0.410 | 1248 | 0.409 | 1245 |
| ff_hot | 1 | 1024 | 1313 | 0.407 | 310.0 | 0.409 | 311.2 |
| ff_hot | 2 | 4096 | 5252 | 0.502 | 95.5 | 0.409 | 77.8 |
| ff_hot | 3 | 16384 | 21009 | 1.029 | 49.0 | 0.409 | 19.5 |
| ss_cold_bcs | 0 | 256 | 479.2 | 0.410 | 855.9 | 0.409 | 852.8 |
| ss_cold_bcs | 1 | 1024 | 1916 | 0.414 | 216.1 | 0.411 | 214.5 |
| ss_cold_bcs | 2 | 4096 | 7666 | 0.570 | 74.3 | 0.411 | 53.6 |
| ss_cold_bcs | 3 | 16384 | 30663 | 1.551 | 50.6 | 0.411 | 13.4 |
| ff_hot_wcs | 0 | 256 | 213.9 | 0.403 | 1885 | 0.409 | 1910 |
| ff_hot_wcs | 1 | 1024 | 855.6 | 0.397 | 464.1 | 0.409 | 477.6 |
| ff_hot_wcs | 2 | 4096 | 3422 | 0.447 | 130.5 | 0.409 | 119.4 |
| ff_hot_wcs | 3 | 16384 | 13690 | 0.763 | 55.7 | 0.409 | 29.9 |

Quantization sets the resolution of the 256- and 1024-clock windows, where the noise leaves the rms within 0.012 count of the quantization part. The 4096-clock window is limited by both, and the 16384-clock window by the flicker noise, which holds every corner between 49 and 56 uV rms at the input, so the longest window gains 1.5 to 2.3 times over the 4096-clock one where quantization alone would gain 4. `python -m kevco.resolution plot` draws doc/resolution.png from the table.

![Resolution against window length](../resolution.png)

The block runs took 11.7 of the 112 CPU-minutes. The rest is the model in Icarus, about 26 us a clock on average over the runs with and without noise, and the 16384-clock mode holds three quarters of the clocks. The model bench's `+no_sd` skips the SD file for these runs.
