# Mode switch in the wake bench

## Symptom

The wake bench joined the follower's drain straight to the core's input, without kevco_loop's mode switch XS1 and its NAND. In the channel, PD opens XS1, so the core's mirror sees only the switch's own leakage in power-down. In the bench the mirror carried the whole leakage of the follower instead, 5.2 nA at tt and 65 nA at ff_hot just before PD fell, so the wake started from a mirror state that the channel never has.

## Cause

The bench took its chain from startup_core, which joins the follower's drain to the core's input and has no mode switch.

## Fix

The bench now instantiates kevco_loop as the channel does, with the follower's drain on DRN, the core on IIN and PDN on its pin. RUN and LOOP are held low, as the logic holds them through the wake hold, and the core's EN is RUN. The sense source sits between the follower and DRN, so the figure is still the follower's current. With the switch in, the follower carries 0.16 nA at tt and 6.1 nA at ff_hot in power-down, which is XS1's off current.

kevco_gm, whose output also sits on IIN, is left out. With it, the reference's operating point failed at ss_cold_bcs and 0.4 V (gmin and source stepping both failed, and the transient operating point found the chain dead), and neither nodesets on its source node and on the loop's op-amp nor dropping the nodeset of DRN helped. Where that operating point converged, kevco_gm moved no figure by more than 0.001 us, because its switch holds it off through the whole run.

Without kevco_gm the same operating point still failed at ss_cold_bcs and 0.4 V on a copy of the tree with the planted bias fault, even with the converged node voltages of the clean tree as nodesets, while a gmin of 1e-10 let it converge at once. That operating point alone now takes a gmin of 1e-10. A hand .op at ss_cold_bcs and 0.4 V moves the reference by 3e-9 of itself with it, and the transient keeps the default gmin, so its waveform file is the same to the last digit. With kevco_gm back in, the larger gmin was not enough.

You can compare the figures in the table. Each is `signoff sim signoff/kevco_power.toml wake --corner CORNER -j 2` on the merged extraction of the drawn blocks, with the kit's buffer and inverter from their schematics, on the tree of commit 024e1fa. The row's limit is 64 us.

| Corner | 0.1 V without the switch | 0.1 V with it | 0.4 V without the switch | 0.4 V with it |
|---|---|---|---|---|
| tt | 57.698 us | 57.733 us | 41.169 us | 41.195 us |
| ss_cold | 56.956 us | 56.955 us | 39.850 us | 39.849 us |
| ff_hot | 56.140 us | 56.372 us | 40.677 us | 40.854 us |
| ss_cold_bcs | 57.278 us | 57.278 us | 39.797 us | 39.795 us |
| ff_hot_wcs | 55.374 us | 55.660 us | 40.441 us | 40.648 us |

The switch moves the figure by at most 0.29 us, at ff_hot_wcs and 0.1 V, because the wake's tail is the input's kick decaying with the sensor's 20 us pole (the design note on the wake set by the input's pole). The mirror's start from its deeper off state is over within the first few microseconds, and 5 us after PD's fall the follower's current of the two decks differs by at most 0.011% of its reference. A run costs 2.6 to 4.0 CPU-s with the switch against 1.7 to 3.1 CPU-s without it, each rerun by hand two at a time, still under the 7.8 to 22.3 CPU-s of a start-up run at ff_hot.

The loop mode's bench already holds kevco_loop with its switch, so its figures did not change (59.378, 58.492 and 58.132 us at 0.1 V and 41.855, 40.565 and 41.662 us at 0.4 V at tt, ss_cold and ff_hot, against 128 us).

The planted fault, the start-up leg removed from kevco_bias, is still caught with the switch in. On a copy of the tree with the fault's patch, its bias drawn and extracted again, the same command gave these figures.

| Corner | Without the switch, 0.1 and 0.4 V | With it, 0.1 and 0.4 V |
|---|---|---|
| tt | 64.873 and 49.014 us | 65.027 and 49.180 us |
| ss_cold | 112.02 and 96.18 us | 113.18 and 97.373 us |
| ff_hot | 57.638 and 42.459 us | 57.867 and 42.639 us |
| ss_cold_bcs | 111.93 and 95.34 us | 113.08 and 96.522 us |
| ff_hot_wcs | 57.061 and 42.515 us | 57.336 and 42.723 us |

Every faulted run gives a figure, so signoff can count the catch, and the row fails at tt, ss_cold and ss_cold_bcs as before.
