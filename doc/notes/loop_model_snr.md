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

## Fix

Not applied yet. The op-amps' own flicker must come down before or together with the copies', by a chopped op-amp or a larger input pair at a lower gm/ID, because larger copies alone cannot reach 70 dB. Every loop-mode row that the copies set (balance, drift, mismatch, start-up, headroom and margin) and the two drawn blocks would move with the resizing, so each step is a change of its own.
