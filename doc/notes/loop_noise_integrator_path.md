# Loop noise bench counted the integrator's op-amp

## Symptom

The first version of benches/loop_noise.sp, run by hand through kevco.spice on the schematics at tt and 0.25 V before commit 9b28817, gave 152.1 pA rms at SUM from 4 Hz to 1 kHz with SD low, where the input path alone (the sensor, the op-amp, the V-I converter, the 4:1 copy and the nMOS mirror) gives 50.9 pA. The integrator's own op-amp made most of it: its mirror load XA3 and XA4 gave 94 pA each and its pair XA1 and XA2 gave 34 pA each, 77% of the band's power.

## Cause

The deck holds SUM at 0.6 VDD with a source, as the balance deck does. The integrator's op-amp then has no feedback, and its output LF carries the op-amp's input noise times its open-loop gain. That noise reaches SUM as the current of C1, which the bench source then senses. In the running loop, the op-amp holds SUM, its input noise only moves SUM's voltage against the high output resistance of the copies and SUM's own capacitance, and its output noise enters after the integrator, where the loop suppresses it below its bandwidth as it does the ring's.

## Fix

The deck holds the op-amp's output node xloop.lf at 0.6 VDD with a second bench source. `python -m kevco.loop_noise --corner tt` at commit d3cfeef, on the extracted blocks, then gives 50.9 pA at 0.25 V with SD low, and the integrator's devices hold under 0.001% of the band's power at every input.
