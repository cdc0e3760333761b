# Loop step response that did not decay

## Symptom

The first loop_dynamics bench at tt and 0.1 V printed no figure: "the closed loop's response does not decay within 4096 clocks, so the loop is unstable or too slow for the record". Its margin was 76.4 degrees at 14.9 kHz, so the loop was not unstable. The impulse response of the closed loop held an alternating tail at the end of the record of 3.7% of its peak (3371 V/A against 91450 V/A).

## Cause

The bench took the loop's clocked transfer from the measured Z(f) alone, with C1's integrator put in clocked form, and transformed it over one clock band. A transfer that is sampled at the clock repeats every 1 MHz, but Z(f) does not. The spectrum then stepped at the Nyquist frequency, where Z still had a phase of about 170 degrees, and the step turned into a slowly decaying ring at 500 kHz running both ways in time.

## Fix

The bench sums the clock's images: LFS at the clock edges is (1 / T) times the sum over k of Z(f + k / T) (1 - exp(-j omega_k T)) / (j omega_k), and SD takes the same sum with that factor squared. The .ac sweep of benches/loop_response.sp runs to 100 MHz so that 99 images on each side are covered. For C1 alone this is exactly 2 T K_ring G_m I_d T / (C1 (1 - z^-1)) times z^-1 (1 + z^-1) / 2, and tests/test_dynamics.py checks it against the loop's difference equations. The step at tt and 0.1 V then decays, and the margin and unity-gain frequency did not change.
