# Loop step hidden in SD's pattern at ss_cold_bcs

## Symptom

`make loop-step` on commit 381e806 stepped the electrode from 0.3 to 0.4 V at ss_cold_bcs and took LFS from 0.5312 V to 0.6096 V. Its overshoot, the peak of LFS averaged over four clocks above the final level, read 58.0% of the step, where the loop's transfer from the loop_dynamics block runs at 0.4 V predicts 0.00% through the sensor's 20 us pole (4.58% for a bare step of I_in / 4). Averaged over 10 us, LFS never stayed within 5% of the step in the 250 us after it.

## Cause

The four-clock mean of LFS wanders by 33.5% of the step in the 100 us before it and by 45.3% in the last 100 us, so the overshoot reading is that wander, not the loop's response. At 0.4 V and 1.08 V the density is 0.494, and SD's pattern of alternate ones beats against one half at (0.5 - d) times the clock, about 6 kHz, below the loop's 33 kHz, so the integrator carries it onto LF as a slow swing of about 20 to 40 mV. At 0.3 V (d = 0.37) the swing is smaller. Averaged over 20 us, the step rises with the sensor's pole and shows no overshoot.

## Fix

None in the circuit, because the wander is SD's own quantization pattern, which the count over a window removes. `make loop-step` now prints the wander of the same four-clock mean before the step and at its end beside the overshoot, so that a reading below the wander is not taken for a loop's overshoot. A step whose overshoot could be read would need a larger step or an input away from d = 0.5.
