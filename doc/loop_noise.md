# Loop-mode noise estimate

In the loop mode the density of SD follows the balance of the two currents that meet at SUM, the copy I_in / 4 that the nMOS mirror sinks and the DAC's current I_d that SD steers in. The loop suppresses the ring's own noise, and the noise of everything after the integrator, below its bandwidth, so the loop mode's noise is the noise of those two currents. The input path holds the sensor's 1 Mohm, the op-amp, the V-I converter, the 4:1 copy and the nMOS mirror. The DAC path holds the 3/16 VDD divider, the DAC's op-amp and V-I converter and its pMOS copy. Each figure below is an estimate from small-signal .noise runs with SUM held at its balance, not a measurement of the running loop.

## How the estimate is made

benches/loop_noise.sp builds the channel's front end and the loop mode's blocks as in the channel, with LOOP and RUN high from kit buffers and SD from the quantizer's XOR with its inputs held. A source holds SUM at 0.6 VDD, as in the balance deck, and a CCVS of 1 V/A turns its current into the .noise output. A second source holds the integrator's output LF at 0.6 VDD, because the held SUM leaves the integrator's op-amp without feedback, and its output noise would otherwise reach SUM through C1. At each input (0.1, 0.25 and 0.4 V) the deck takes d(I_in / 4)/dVIN from a .dc over 10 mV either side with SD low, and then runs .noise from the sensor source over 4 Hz to 1 kHz at 20 points a decade, once with SD high and once with SD low.

kevco/loop_noise.py reads the runs as follows:

- With SD low the DAC's copy flows to the dump, so that run holds the input path alone. The DAC path is the SD-high run less the SD-low run, in power.
- The running loop passes the DAC's mean current d I_d, with d = VIN / (0.75 VDD), so the DAC path's noise reaches SUM scaled by d and its power by d squared. The sum is the input path plus d squared times the DAC path, for the band's power, for the densities at 4 Hz and 1 kHz and for each device.
- Each path and the sum are fitted as S(f) = S_w + K / f through the densities at 4 Hz and 1 kHz, and the fit's power over the band must hold the run's total within 1 dB, as the open mode's model fits its control current.
- A figure at the input is the figure at SUM divided by d(I_in / 4)/dVIN.
- Each device's share is summed from its own noise sources in ngspice's integrated plot (the design note on the device totals of .noise explains why the device totals themselves are not read).

The reader refuses a run whose SD did not reach its levels, whose I_in / 4 or I_d is out of range, whose density misses VIN / (0.75 VDD) by more than 5%, whose .noise gain misses the balance's slope by more than 1%, or whose SUM is no noisier with SD high than with SD low.

To run it on the extracted blocks at one corner, or at all five in order when you leave out `--corner`:

```
python -m kevco.loop_noise --corner tt
```

`--schematic` runs the schematics instead. A corner took 34 to 54 CPU-s on this machine. For every corner and input it prints these lines, each labelled as an estimate:

| Line | Content |
|---|---|
| input path, DAC path | In-band rms at SUM and at the input, the DAC path with SD high and at the mean duty |
| sum | In-band rms at SUM and at the input, d(I_in / 4)/dVIN, and S_w and K of the model's current-noise source at SUM |
| the two op-amps alone | The input op-amp and the DAC's op-amp together, at the input |
| input path, DAC path with SD high | S_w and K of each path |
| device | The five largest devices, with their share of the sum and their rms at the input |
| block | Each block's share, down to 0.01% |

The model's loop mode takes its noise from `kevco.loop_noise.block_runs(corner, folder)`, which returns one estimate an input with its S_w (`white`, in A^2/Hz) and K (`flicker_k`, in A^2) at SUM and its slope d(I_in / 4)/dVIN in A/V. `kevco.loop_noise.source(estimates, vin)` interpolates S_w and K linearly between the inputs that were run.

## Figures

Every figure comes from `python -m kevco.loop_noise --corner CORNER` at commit d3cfeef on the merged extraction of the drawn blocks, one corner at a time, from 4 Hz to 1 kHz. The schematic run at tt (`python -m kevco.loop_noise --corner tt --schematic` at the same commit) gave the same figures within 0.01 uV, because wiring capacitance does not matter below 1 kHz.

| Corner | VIN | d(I_in / 4)/dVIN | Input path | DAC path at the mean duty | Sum | Op-amps alone | S_w of the sum | K of the sum | Largest device |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 V | 1.2631 uA/V | 27.8 uV | 15.6 uV | 31.9 uV | 22.7 uV | (0.473 pA/rtHz)^2 | 2.67e-22 A^2 | XL3, 21% |
| tt | 0.25 V | 1.2624 uA/V | 40.3 uV | 39.1 uV | 56.2 uV | 30.8 uV | (0.717 pA/rtHz)^2 | 8.61e-22 A^2 | XL3, 26% |
| tt | 0.4 V | 1.2621 uA/V | 51.9 uV | 62.6 uV | 81.3 uV | 42.0 uV | (0.946 pA/rtHz)^2 | 1.83e-21 A^2 | XL3, 24% |
| ss_cold | 0.1 V | 1.1529 uA/V | 28.3 uV | 17.1 uV | 33.1 uV | 22.7 uV | (0.449 pA/rtHz)^2 | 2.40e-22 A^2 | XL3, 22% |
| ss_cold | 0.25 V | 1.1524 uA/V | 42.2 uV | 42.9 uV | 60.2 uV | 32.2 uV | (0.695 pA/rtHz)^2 | 8.25e-22 A^2 | XL3, 26% |
| ss_cold | 0.4 V | 1.1522 uA/V | 54.8 uV | 68.6 uV | 87.8 uV | 44.9 uV | (0.927 pA/rtHz)^2 | 1.78e-21 A^2 | XL3, 23% |
| ff_hot | 0.1 V | 1.3894 uA/V | 27.6 uV | 14.4 uV | 31.1 uV | 23.2 uV | (0.505 pA/rtHz)^2 | 3.09e-22 A^2 | input op-amp XM2, 21% |
| ff_hot | 0.25 V | 1.3901 uA/V | 38.6 uV | 36.0 uV | 52.8 uV | 30.4 uV | (0.751 pA/rtHz)^2 | 9.19e-22 A^2 | XL3, 25% |
| ff_hot | 0.4 V | 1.3897 uA/V | 49.2 uV | 57.6 uV | 75.7 uV | 40.6 uV | (0.980 pA/rtHz)^2 | 1.92e-21 A^2 | XL3, 24% |
| ss_cold_bcs | 0.1 V | 1.4080 uA/V | 27.6 uV | 16.5 uV | 32.1 uV | 22.7 uV | (0.502 pA/rtHz)^2 | 3.43e-22 A^2 | XL3, 21% |
| ss_cold_bcs | 0.25 V | 1.4075 uA/V | 40.3 uV | 41.2 uV | 57.6 uV | 32.2 uV | (0.770 pA/rtHz)^2 | 1.14e-21 A^2 | XL3, 25% |
| ss_cold_bcs | 0.4 V | 1.4072 uA/V | 51.8 uV | 66.0 uV | 83.9 uV | 44.8 uV | (1.027 pA/rtHz)^2 | 2.45e-21 A^2 | XL3, 23% |
| ff_hot_wcs | 0.1 V | 1.1366 uA/V | 28.1 uV | 15.0 uV | 31.9 uV | 23.2 uV | (0.450 pA/rtHz)^2 | 2.13e-22 A^2 | input op-amp XM2, 20% |
| ff_hot_wcs | 0.25 V | 1.1381 uA/V | 40.2 uV | 37.4 uV | 54.9 uV | 30.4 uV | (0.678 pA/rtHz)^2 | 6.59e-22 A^2 | XL3, 26% |
| ff_hot_wcs | 0.4 V | 1.1378 uA/V | 51.7 uV | 59.9 uV | 79.1 uV | 40.6 uV | (0.886 pA/rtHz)^2 | 1.39e-21 A^2 | XL3, 24% |

Every rms is at the input, from 4 Hz to 1 kHz. The two op-amps alone hold what the resolution budget of the architecture (section Decimated word) assumed for them, 30.8 uV at tt and 0.25 V and 44.9 uV at ss_cold and 0.4 V. Flicker noise of the copies, led by XL3 of kevco_loop and XM1 and XM3 of kevco_steer, nearly doubles the sum (the design note on the copies gives each device's share and the way to lower it). The sum's 1/f corner, K / S_w, lies between 1.05 kHz (ff_hot_wcs, 0.1 V) and 2.32 kHz (ss_cold_bcs, 0.4 V), so flicker noise sets the band.

## What the estimate leaves out

- The DAC path's white part is weighted by d squared, as its slow part is. If it folded in full from above the clock, as broadband white noise under a switch does, it would be weighted by d instead, and the sum would rise by at most 6.5% (ff_hot_wcs, 0.1 V), because the white part holds only 6 to 7% of the DAC path's power.
- The steering's charge injection and the copies' settling after each transition of SD, which act on the gain, not on the noise.
- The ring, the transconductor and the integrator, whose noise the loop suppresses below its bandwidth.
- Mismatch. Every run is nominal.
- Below 4 Hz the S_w + K / f fit is an extrapolation, because the runs start at 4 Hz.
