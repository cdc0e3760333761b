# Loop dynamics at the corners

The loop mode's signal loop is of first order. C1 integrates the difference between I_in / 4 and the DAC's current, the smoothing pole of Rs and Cs follows, kevco_gm turns LFS into the ring's control current, and the phase quantizer turns the ring's frequency into SD's density. Each volt of LFS moves the density by 2 K_ring G_m T, so the unity-gain frequency is f_u = K_ring G_m I_d T / (pi C1). An FM edge in one clock sets SD for the next, and the DAC holds that bit's current over the whole clock, so the integrator sees the quantizer's delay z^-1 (1 + z^-1) / 2, whose excess phase on the clocked integrator is omega T.

## The bench

You run the bench with `signoff sim signoff/kevco_loop.toml loop_dynamics --corner CORNER --at vin=0.1,0.4 -j 2`, with build/venv/bin first on PATH, as the Makefile sets it. It is the command `python3 -m kevco.dynamics bench` and makes four block runs through signoff's header and netlist at its corner and input end.

| Run | Deck | What it gives |
|---|---|---|
| locate | benches/core_current.sp | the core's frequency for one period at a first guess of 1.25e11 Hz/A, from which the balance current is scaled |
| slope | benches/core_current.sp | the core's frequency at 4% either side of that current, two periods each, and from their line K_ring and the current at the balance frequency d / (2T), with d = VIN / (0.75 VDD) |
| response | benches/loop_response.sp | G_m of kevco_gm from a .dc of LF at the balance current, I_d and I_in / 4 from the operating point, and Z(f) = v(LFS) per ampere drawn out of SUM from an .ac run from 10 Hz to 100 MHz |
| mirror | benches/core_input.sp | v(PB) and v(NB) of the held core per ampere drawn from IIN at the balance current, from an .ac run from 10 Hz to 100 MHz, whose mean transfer multiplies Z(f) (the design note on the core mirror's input pole) |

The core deck feeds IIN with a bench current and loads FM with the sample flip-flop, its clock held high, as osc_sweep does, and each current starts from its own operating point with EN low. The response deck holds the whole loop-mode path as the channel has it. The sensor model, op-amp and V-I converter feed DRN, kevco_dac loads SUM with SD high from a kit buffer, and kevco_gm loads LFS and sinks from the held core's mirror. An inductor of 1e12 H holds LF at the balance level at DC only, and a bench current takes the share of I_d that SD's density leaves out, so that the op-amp's output carries no current at rest.

The loop gain is L = 2 K_ring G_m I_d times the sum over the clock's images of Z(f + k / T) H(f + k / T) ((1 - exp(-j omega_k T)) / (j omega_k))^2 / T, where H is the core mirror's transfer from the mirror run. For C1 alone this is exactly 2 T K_ring G_m I_d T / (C1 (1 - z^-1)) times z^-1 (1 + z^-1) / 2, which tests/test_dynamics.py checks. The margin is counted from the integrator's -90 degrees at 10 Hz and taken at the worst crossing of 0 dB below 500 kHz, and the unity-gain frequency at the first. The overshoot is that of LFS at the clock edges for a step of I_in / 4, from the closed loop's transfer taken to the time domain over 4096 clocks. `kevco.dynamics.step_response` takes an input pole as well, and the bench prints the overshoot through the sensor's 20 us pole in its log.

The bench prints no figure when a block run fails, when the ring stalls within the periods that it times, when kevco_gm never reaches the balance current, when LFS rests more than 5 mV from the balance for the .ac run, when the loop gain never crosses 0 dB or its low-frequency phase is not that of an integrator in negative feedback, or when the step does not decay within the record.

## Results

Every figure below is from `signoff sim signoff/kevco_loop.toml loop_dynamics --corner CORNER --at vin=0.1,0.4 -j 2` at commit 2ff57fa. The bias, op-amp, V-I converter and core ran from their merged extractions, and kevco_loop, kevco_dac and kevco_gm from their schematics.

| Corner | VIN | Margin | f_u | Overshoot | K_ring | G_m | I_d | Balance current |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1 V | 76.44 deg | 14.90 kHz | 0.0007 % | 123.26 kHz/uA | 3.400 uS | 1.136 uA | 0.448 uA |
| tt | 0.4 V | 72.90 deg | 18.87 kHz | 0.0010 % | 123.50 kHz/uA | 4.315 uS | 1.136 uA | 1.802 uA |
| ss_cold | 0.1 V | 77.06 deg | 11.85 kHz | 0.0008 % | 136.77 kHz/uA | 3.265 uS | 0.934 uA | 0.450 uA |
| ss_cold | 0.4 V | 74.62 deg | 14.16 kHz | 0.0009 % | 133.52 kHz/uA | 4.014 uS | 0.934 uA | 1.815 uA |
| ff_hot | 0.1 V | 75.65 deg | 18.64 kHz | 0.0093 % | 112.62 kHz/uA | 3.454 uS | 1.378 uA | 0.443 uA |
| ff_hot | 0.4 V | 71.14 deg | 24.61 kHz | 0.0014 % | 112.39 kHz/uA | 4.588 uS | 1.378 uA | 1.796 uA |
| ss_cold_bcs | 0.1 V | 70.19 deg | 23.22 kHz | 0.0211 % | 166.81 kHz/uA | 3.539 uS | 1.141 uA | 0.370 uA |
| ss_cold_bcs | 0.4 V | 64.55 deg | 29.99 kHz | 2.48 % | 165.95 kHz/uA | 4.642 uS | 1.141 uA | 1.481 uA |
| ff_hot_wcs | 0.1 V | 80.84 deg | 9.53 kHz | 0.0103 % | 92.65 kHz/uA | 3.196 uS | 1.128 uA | 0.537 uA |
| ff_hot_wcs | 0.4 V | 78.72 deg | 11.80 kHz | 0.0012 % | 92.28 kHz/uA | 3.979 uS | 1.128 uA | 2.183 uA |

The margin holds 45 degrees everywhere, with 64.55 degrees at ss_cold_bcs and 0.4 V the least. With C1 of 82 um square the unity-gain frequency missed its band at ff_hot_wcs and 0.1 V only, with 9.53 kHz against 10 kHz. There K_ring is lowest (the ring is slowest with fast MOS and high R and C), G_m is lowest at the low control current, and C1 is at the high end of cap_cmim. The loop's span over the corners and ends was 9.53 to 29.99 kHz, 3.15 to 1, which fits the band of 4 to 1.

## C1 of 9.1 pF

C1 is now 78 um square, 9.1 pF at the typical cap_cmim, which moves every f_u up by about 11%. The same bench at commit d05bdff, at the two corners that bound the band, gave these figures.

| Corner | VIN | Margin | f_u | Overshoot |
|---|---|---|---|---|
| ss_cold_bcs | 0.1 V | 68.22 deg | 25.57 kHz | 0.41 % |
| ss_cold_bcs | 0.4 V | 62.09 deg | 32.97 kHz | 4.58 % |
| ff_hot_wcs | 0.1 V | 79.90 deg | 10.52 kHz | 0.011 % |
| ff_hot_wcs | 0.4 V | 77.56 deg | 13.03 kHz | 0.0014 % |

The band now holds at every corner and end, and the least margin is 62.09 degrees. The smaller C1 raises the step of LF within one clock by the same 11%, so the fastest ring of the recorded runs at ss_cold_bcs must stay under 400 kHz with it.

Through the sensor's 20 us pole the predicted overshoot is 0.000% at ss_cold_bcs and 0.4 V, where the electrode's step is slower than the loop. Without the pole the step overshoots by 2.48% there with C1 of 82 um, and by 4.58% with 78 um. The recorded LF step of the channel should be compared with the first figure.

With Z(f) D(f) and C1 left continuous the margin would read 59.19 degrees at ss_cold_bcs and 0.4 V, 5.4 degrees low, because that form counts half a clock of delay that the loop does not have. The bench prints that figure in its log beside the true one.

The ten runs took 168 CPU-s in all, about 17 s each (two at a time, beside other work). K_ring from one timed period agreed with six within 0.01% (1.25399e11 against 1.25411e11 Hz/A) in hand runs of benches/core_current.sp at tt through kevco.spice, on the schematic core with the kit's model and the 10 fF load of commit 0ffd29c, so the slope run times two.

## Stops of the kit's model

With only the channel's 10 fF wire estimate at IIN, the kit's model stopped the core deck at ss_cold and ss_cold_bcs at 0.1 V with "Timestep too small" at node iin, 6.2 us after EN rose. Delaying EN by 1 us moved the stop by the same 1 us. IIN carries about 20 fF more in the loop mode (the n-well of kevco_loop's switch XS1 and kevco_gm's drain), and with 30 fF in all every run went through.
