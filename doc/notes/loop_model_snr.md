# Loop-mode SNR below its target

## Symptom

loop_model_snr asks the model's SD for 70 dB in the 1 kHz band with the full-span 100 Hz sine. `signoff sim signoff/kevco_loop.toml loop_figures --corner CORNER` at commit e8f2a7b gave these figures, with the model's block runs on the merged extraction of the seven drawn blocks:

| Corner | SNR | SNDR | Current noise at SUM, the estimate at 0.25 V |
|---|---|---|---|
| tt | 63.22 dB | 62.32 dB | 0.717 pA/rtHz white, K = 8.61e-22 A^2 |
| ss_cold | 62.63 dB | not kept | not kept |
| ff_hot | 63.76 dB | 62.90 dB | 0.751 pA/rtHz white, K = 9.19e-22 A^2 |

The same tt sine with the noise at SUM set to zero gave 90.15 dB of SNR and 70.52 dB of SNDR (a hand run of `kevco.loop_figures.sine` on the block runs of `python -m kevco.loop_figures --corner tt` at the same commit). The row is missed at all three corners, and this is its first recorded attempt.

## Cause

The second-order shaping leaves 90 dB of quantization noise in the band, so the noise of the two current paths into SUM sets the SNR. The loop-mode noise estimate (the loop noise section of the datasheet and the design note on the copies' noise) gives 56 uV rms at the input at tt and 0.25 V, nearly twice the 31 uV of the two op-amps alone, because the flicker of the current copies in weak inversion comes first: XL3 of kevco_loop, and XM1 and XM3 of kevco_steer. Against the full-span sine's 106 mV rms, 56 uV leaves 65.5 dB, and the flicker below the band's low end, which the sine's record still holds, takes about 2 dB more.

The noise-free SNDR of 70.5 dB shows a distortion near -70.6 dBc in the model's own loop, which sits below the noise here.

## Fix

Not applied yet. Four times the gate area of XL3, XL1 and the DAC's XM1 and XM3 at the same gm/ID halves each one's input-referred flicker, which would bring the sum near the op-amps' 31 uV and the SNR near 68 dB. The op-amps' own flicker then remains, and a chopped op-amp or a lower-noise input pair is the step that would remove it. Every loop-mode row that the copies set (balance, drift, mismatch, start-up, headroom and margin) and the two drawn blocks would move with the resizing, so it is a change of its own.
