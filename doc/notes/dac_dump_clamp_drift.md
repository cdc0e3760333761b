# Drift of the DAC's steering charge with the diode clamp

## Symptom

The balance bench now runs the DAC's steering transient at 0 C and at 70 C on its own netlist and folds the charge of each run of ones into the gain. On the drawn blocks this took loop_gain_drift at ss_cold_bcs and 1.08 V from 0.39 ppm/K to 66.09 ppm/K, past its 50 ppm/K. The steering term alone drifted by -65.82 ppm/K there, and by -15.19 ppm/K at ss_cold and 1.08 V. Its rise charge went from -2.54 fC at 0 C to +2.82 fC at 70 C, while the fall charge stayed between 2.7 and 2.9 fC.

## Cause

While SD is low the steered node sits at the dump, and at each rise it moves to SUM. The charge of that step follows SUM - dump. SUM is held at the integrator's REF, 0.6 VDD within 0.5 mV at every corner, from a divider whose ratio does not move with temperature. The dump was held by the diode XMD, whose VGS falls with temperature, so SUM - dump changed sign over 0 C to 70 C at the slow corners and low supply. The fall charge comes mostly from the switches and moves little.

## Fix

The diode is replaced by an rppd string from the dump to VSS of 3.2 times kevco_vi's R, first written as sixteen segments of 1 um by 153.6 um and drawn as seven segments of 1 um by 351.8 um (see Drawn string). While SD is low, I_d = 0.1875 VDD / R flows through 3.2 R, so the dump sits at 0.6 VDD, the level of SUM, with R's corner and temperature terms cancelled. While SD is high the string carries no current and the dump falls to VSS, which leaves XS2 off with its gate at VDD. The string's own capacitance sets a time constant of about 0.1 us: in the schematic run at ss_cold_bcs and 1.08 V below, rerun with the dump's voltage measured at the fall of 3 us, the dump reaches 0.49 V 0.1 us after a fall and 0.6467 V, within 0.2 mV of its level, after 0.5 us. So it settles within a clock, and the bits after a pair, after a run of zeros and after an isolated zero give the same charge within the fit's tolerance of 1e-4 of I_d T.

The string left no DC path through it while SD was high, and the balance sweep's first points then missed I_d by up to 0.15% at ff_hot and 1.32 V (the linearity read 0.081% of span), and the transient's operating point failed at ss_cold_bcs and 1.32 V. The bench now puts a 1 Tohm shunt on every node (`option rshunt=1e12` ahead of the sweeps). On the drawn blocks the shunt moved the DC gain drift by at most 0.18 ppm/K and the linearity by at most 0.0002% of span. It also lets the sweeps converge without the long gmin stepping. Run side by side twice on one machine, the bench costs 4.7 to 5.1 CPU-s at tt and 1.32 V (2.1 CPU-s of it the sweeps) and 3.8 CPU-s at ss_cold_bcs and 1.08 V, where the bench of commit c720dcc took 16.5 to 16.8 and 8.3 to 8.4 CPU-s.

The figures below are on the schematics of every block, with the sixteen segments. The section Drawn string gives them on the drawn blocks.

## Figures

The runs are `signoff sim signoff/kevco_loop.toml loop_balance --corner tt,ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2 --schematic`, with the diode on the tree of commit 9638648 and with the string on the tree of commit 78dad33. Each run holds 0 C and 70 C. The steering term is the gain with the steering charge over the gain without it, and its drift is that ratio's change from 0 C to 70 C.

| Corner | Supply | Steering drift, diode | Steering drift, string | Gain drift, diode | Gain drift, string |
|---|---|---|---|---|---|
| tt | 1.08 V | -5.92 ppm/K | +0.48 ppm/K | -8.07 ppm/K | -1.67 ppm/K |
| tt | 1.32 V | -4.73 ppm/K | +0.06 ppm/K | -6.72 ppm/K | -1.93 ppm/K |
| ss_cold | 1.08 V | -10.46 ppm/K | +0.54 ppm/K | -10.53 ppm/K | +0.46 ppm/K |
| ss_cold | 1.32 V | -5.00 ppm/K | -0.02 ppm/K | -5.13 ppm/K | -0.14 ppm/K |
| ff_hot | 1.08 V | -4.82 ppm/K | +0.18 ppm/K | -14.97 ppm/K | -9.96 ppm/K |
| ff_hot | 1.32 V | -4.73 ppm/K | +0.17 ppm/K | -14.35 ppm/K | -9.45 ppm/K |
| ss_cold_bcs | 1.08 V | -59.87 ppm/K | +0.39 ppm/K | -60.36 ppm/K | -0.10 ppm/K |
| ss_cold_bcs | 1.32 V | -6.08 ppm/K | +0.00 ppm/K | -6.93 ppm/K | -0.85 ppm/K |
| ff_hot_wcs | 1.08 V | -3.80 ppm/K | +0.23 ppm/K | -14.13 ppm/K | -10.10 ppm/K |
| ff_hot_wcs | 1.32 V | -4.10 ppm/K | +0.43 ppm/K | -13.75 ppm/K | -9.22 ppm/K |

With the string the rise and fall charges nearly cancel (-1.74 to -2.43 fC at a rise, +1.58 to +2.29 fC at a fall), the steering term stays within 0.03% of gain, and the worst gain error is 0.108% (ff_hot, 1.08 V), against 0.545% with the diode (ss_cold_bcs, 1.08 V). The DC part of the drift moves by at most 0.03 ppm/K between the two, and the linearity stays within 0.0066% of span.

On the drawn blocks with the diode (the tree of commit 9638648 without `--schematic`) the steering term is larger, -0.49% to +0.67% of gain with rise charges of -9.52 to +2.82 fC, and it drifts by -5.6 to -15.2 ppm/K at every corner and end but ss_cold_bcs at 1.08 V, where it drifts by -65.8 ppm/K.

## Mismatch and the planted fault

The ten fixed-seed samples at tt and 1.2 V come from `signoff sim signoff/kevco_loop.toml loop_balance --corner tt -j 2 --schematic` on the same two trees. With the diode the steering term drifts by -5.15 to -4.61 ppm/K in every sample and loop_drift_mismatch reads 0.18 to 26.87 ppm/K. With the string the steering term drifts by -0.02 to +0.38 ppm/K and loop_drift_mismatch reads 1.75 to 26.48 ppm/K, worst at sample 9 in both. The DC parts of the two differ by more than the steering term, because the string's sixteen segments change the netlist's draws, as any change of a block's device list does. On the drawn blocks with the diode (without `--schematic`) the samples read 0.80 to 34.04 ppm/K, against 1.46 to 24.77 ppm/K on the bench of commit c720dcc, worst at sample 6 in both.

tests/faults/dac_steering_swapped.patch still applies, with its context following the new clamp. With it applied, and kevco_steer's extraction rebuilt on a copy of the tree of commit 9638648, the balance gives gains near -1 and a gain error of 199.96 to 200.60% at all five corners and both supply ends, and no linearity or drift. On the schematics of commit 78dad33 with the patch applied it gives 199.94 to 200.02%.

## Drawn string

The string is drawn in a second array above the divider's tie ring, which it shares, as seven segments of 1 um by 351.8 um with a dummy on each side, so kevco_steer keeps its outline of 462.0 um by 34.3 um. The width stays that of kevco_vi's segments, so that both see the same width bias. Seven segments have 14 ends where 3.2 R counts 51.2, so each segment is 0.71 um longer than a seventh of 3.2 times 768 um. A deck of both strings, each fed from 1 uA, run with kevco.spice at tt, ss_cold and ff_hot (res typ, wcs and bcs) at 0, 27 and 70 C, put the drawn string within 0.033% of 3.2 R, where the sixteen segments read 0.09 to 0.12% low. The dump leaves the array at its device end and reaches XS2 on its own track of the lower channel, 5.4 um from SUM's track. DRC and LVS passed at the first draw (`signoff run -j 2 signoff/kevco_steer.toml`, SIGNOFF PASS at commit f0b3cc6), and again at commit 7e23f58, where the string's ring was closed 0.03 um lower to keep the outline. The balance runs below gave the same figures at both commits 9af8aba and 7e23f58.

The runs are `signoff sim signoff/kevco_loop.toml loop_balance --corner tt --samples 0` and the same at ss_cold_bcs, on the merged extraction of every block at commit 9af8aba, where the dump's track was moved away from the steered node (the design note on the coupling of the dump's track).

| Corner | Supply | Steering drift | Gain drift | Gain error |
|---|---|---|---|---|
| tt | 1.08 V | +1.58 ppm/K | -0.41 ppm/K | 0.048% |
| tt | 1.32 V | +0.90 ppm/K | -0.82 ppm/K | 0.107% |
| ss_cold_bcs | 1.08 V | +1.76 ppm/K | +1.50 ppm/K | 0.016% |
| ss_cold_bcs | 1.32 V | +0.59 ppm/K | +0.03 ppm/K | 0.083% |

The steering term is 0.04 to 0.09% of gain, with rise charges of -3.1 to -4.0 fC and fall charges of +2.3 to +3.0 fC, against at most 0.03% on the schematics.

The balance deck was rerun on a copy that prints the dump's voltage (kevco.spice, step-limited build, ss_cold_bcs at 1.08 V and tt at 1.2 V, on the same extractions). At the end of every zero the dump sat 0.4 to 1.3 mV below SUM, which the integrator holds at 0.6 VDD. After the fall at 3 us it was 6.1 to 13.5 mV below SUM at 0.5 us and within 2.3 mV of SUM, 1.4 mV of its own level, at 0.7 us. The sixteen segments of the schematic were within 0.2 mV at 0.5 us. The merged extraction joins the string into one device, and whether that or the drawn wiring slows the dump was not looked into. The balance post still fits the charge of every bit to its level and edge within 1e-4 of I_d T at both corners.

With tests/faults/dac_steering_swapped.patch applied to a copy of the tree of commit 3d09e40 and kevco_steer's extraction rebuilt there, the extraction still matched its patched schematic, and the balance at tt gave gains of -1.0005 to -1.0007 and a gain error of 200.05 to 200.07% at both supply ends.

## Limit of the steering transient

The steering transient holds SUM at 0.6 VDD with a bench source, as an ideal integrator would. In the running loop SUM moves by tens of mV at each change of SD, so the transient's charge is that of the steered node's own step alone. The running loop's density of SD, corrected by C1's charge at the stretch's ends, includes whatever SUM's motion adds, and the loop agreement's density rows compare it with the model's balance, which takes its charge from this transient. They agreed within 0.0635% of span at tt and 0.0836% at ff_hot in the CI rehearsal at commit 74b6874, so SUM's motion moves the steering term by no more than that.
