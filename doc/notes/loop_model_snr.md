# Loop-mode SNR below its target

## Symptom

loop_model_snr asks the model's SD for 70 dB in the 1 kHz band with the full-span 100 Hz sine. `signoff sim signoff/kevco_loop.toml loop_figures --corner CORNER` at commit 909ae38, which scales the spectrum's noise to the whole band (the design note Spectrum noise short of the whole band), gave these figures with the model's block runs on the merged extraction of the seven drawn blocks:

| Corner | SNR | SNDR | Current noise at SUM, the estimate at 0.25 V |
|---|---|---|---|
| tt | 62.40 dB | 62.18 dB | 0.717 pA/rtHz white, K = 8.61e-22 A^2 |
| ss_cold | 61.81 dB | 61.74 dB | 0.695 pA/rtHz white, K = 8.25e-22 A^2 |
| ff_hot | 62.94 dB | 62.75 dB | 0.751 pA/rtHz white, K = 9.19e-22 A^2 |

Commit e8f2a7b, which summed the noise of the kept bins alone, gave 63.22, 62.63 and 63.76 dB, each 0.82 dB higher on the same SD. The same tt sine with the noise at SUM set to zero gave 89.33 dB of SNR and 70.52 dB of SNDR (a hand run of `kevco.loop_model.block_runs` at tt on the drawn blocks and `kevco.loop_figures.sine` at commit 909ae38, 90.4 CPU-s). The row is missed at all three corners.

## Cause

The second-order shaping leaves 89 dB of quantization noise in the band, so the noise of the two current paths into SUM sets the SNR. The loop-mode noise estimate (the loop noise section of the datasheet and the design note on the copies' noise) gives 56.2 uV rms at the input at tt and 0.25 V from 4 Hz to 1 kHz. The two op-amps alone give 30.8 uV of it, 30% of the power. The flicker of the current copies in weak inversion gives most of the rest: XL3 of kevco_loop 25.8%, XM1 and XM3 of kevco_steer 15.7% each and XL1 of kevco_loop 6.4%, 63.6% together, and the nMOS mirror XN1 and XN2 5.4%. Against the full-span sine's 106.1 mV rms, 56.2 uV gives 65.5 dB. The model reads 3.1 dB less at tt. This is taken to be the flicker below 4 Hz, which the sine's record also holds and the window carries into the lowest bins of the band, but no run has separated it.

The noise-free SNDR of 70.5 dB shows a distortion near -70.6 dBc in the model's own loop, which sits below the noise here.

## What larger copies would give

Four times the gate area of XL3, XL1 and the DAC's XM1 and XM3 at the same gm/ID halves each one's input-referred flicker, so it quarters their 63.6% of the power. That leaves 100% - 0.75 x 63.6% = 52.3% of today's noise power, 40.6 uV at tt and 0.25 V, which is 2.8 dB more SNR, not the 5 dB that would bring the sum near the op-amps' 30.8 uV. With the same 3.1 dB for the flicker below the band, the model would give about 65.2 dB at tt. Applied to the other corners with the shares of tt, it would give about 64.6 dB at ss_cold and 65.8 dB at ff_hot.

Even noiseless copies leave the op-amps. At tt their 30.8 uV gives 70.7 dB against the sine, and about 67.6 dB after the 3.1 dB below the band. At ss_cold the op-amps hold 32.2 of 60.2 uV, and at ff_hot 30.4 of 52.8 uV, so the same step gives about 67.2 and 67.7 dB. Every corner stays under 70 dB. These figures scale the measured SNR by the estimate's power ratios and assume that the flicker below the band scales with the noise in it, so they are estimates and not runs.

## Third attempt: larger copies and input pairs, on a trial copy

This attempt resized the circuit on a copy of the schematics and was not kept. W and L of ten devices were scaled by one factor, which keeps each W/L, and so each gm/ID and headroom to first order, and scales the gate area by the factor's square: XL1, XL3, XN1 and XN2 of kevco_loop, XM1 and XM3 of kevco_steer, and the input pair XM1 and XM2 and the load XM3 and XM4 of kevco_opamp, which serves both the input path and the DAC. Together these devices carry about 99% of the noise power at SUM at tt and 0.25 V. Each trial ran `kevco.loop_model.block_runs`, `kevco.loop_noise.block_runs` and `kevco.loop_figures.sine` on the schematics at commit e6f4def, with the same 2^18-clock sine as loop_figures.

| Gate area | tt SNR / SNDR | ss_cold SNR / SNDR | ff_hot SNR / SNDR | Noise at the input, tt, 0.25 V | Op-amps alone |
|---|---|---|---|---|---|
| today's (scale 1) | 62.40 / 62.19 dB | not run | not run | 56.18 uV | 30.80 uV |
| 4 times (scale 2) | 67.81 / 66.56 dB | not run | not run | 31.06 uV | 15.93 uV |
| 9 times (scale 3) | 70.51 / 67.92 dB | 69.95 / 67.98 dB | 70.96 / 62.32 dB | 23.63 uV | 11.10 uV |
| 16 times (scale 4) | 72.10 / 67.43 dB | no figure | 72.52 / 60.70 dB | 20.40 uV | 8.80 uV |

The schematic at scale 1 gives the drawn chain's 62.40 dB at tt, so the trials compare with the product on one footing. The gap between the estimate's SNR against the sine and the model's shrinks from 3.1 dB to 2.2 dB as the flicker falls, which supports the flicker below the band as its cause.

What the attempt shows:

- Four times the gate area gives 67.81 dB at tt, 2.2 dB short.
- Nine times meets 70 dB at tt and ff_hot, but misses at ss_cold by 0.05 dB.
- At ff_hot the larger copies bend the balance. I_in / 4 over I_d departs from its best-fit line by 0.049% of its span at nine times, and by 0.058% at sixteen times, against 0.0035% for the drawn blocks at ff_hot. The ff_hot SNDR falls to 62.32 and 60.70 dB. That bend was not analysed further.
- At sixteen times the noise deck at ss_cold found I_in / 4 of 0.09 nA at 0.4 V, a dead state of the copy, so that corner gave no figure.
- Nine times the gate area adds about 12,200 um2 of gate to these devices (1,528 um2 today, with the op-amp counted twice). The three blocks' instances cover about 53,400 um2 today. kevco_loop, kevco_steer and kevco_opamp would all be redrawn, and kevco_opamp is also the open mode's op-amp.

## Fix

Not applied. The row stays in signoff/pending as not met, with the drawn chain's figures. At nine times the gate area, resizing meets 70 dB at tt and ff_hot, but it still misses at ss_cold, it bends the balance at ff_hot, and it costs about a quarter more area in three blocks. The architecture's chopped loop mode (section Chopped loop mode) removes the op-amps' and the copies' flicker instead. It targets at least 74 dB at every corner, and it is the architecture's next step for the loop mode.
