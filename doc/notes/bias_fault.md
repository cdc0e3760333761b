# Bias start-up fault

## Symptom

The planted fault tests/faults/bias_no_startup.patch deletes the start-up injector XMS1 from kevco_bias. Aimed at bias_startup, it was never caught: on a patched copy of the tree, `signoff sim signoff/kevco.toml startup --corner CORNER --at tramp=1e-5,1e-3` met the row at every corner, with 7.5 us at ss_cold and the 10 us ramp and 0 elsewhere. With the power-down devices drawn, the same bench on the faulted copy gave at most 9.5 us at ss_cold and 8.4 us at ss_cold_bcs, both with the 10 us ramp, and 0 to 0.002 us with the injector in place.

## Cause

The core has no zero-current state to stay in. Long sg13_lv_nmos devices (L of 2 to 8 um) conduct 0.3 to 0.5 nA/um at VGS = 0 and VDS = 0.6 V at tt, about 30 pA/um at ss_cold and 3 to 7.5 nA/um at ff_hot, as the gm/ID tables show. At such small currents XM2 is free of degeneration, so the loop gain around the mirror is K = 4, and any leakage grows until the drop across R limits it. A supply ramp also couples the mirror out of its zero state. A hand .op of the cell without XMS1, with a .nodeset into the zero state, converged to the running point at tt, ss_cold and ff_hot.

## Fix

The fault is aimed at the wake row of signoff/kevco_power.toml. There PD leaves the bias in its zero state with the supply steady for 190 us, and no ramp helps it out when PD falls, so without the injector it starts on leakage alone. `signoff sim signoff/kevco_power.toml wake wake_loop` at all five corners on a patched copy of the working tree, with the bias's extraction rebuilt there, gave these wake figures against the row's 64 us:

| Corner | 0.1 V, faulted | 0.4 V, faulted | 0.1 V, clean |
|---|---|---|---|
| tt | 64.87 us | 49.01 us | 57.70 us |
| ss_cold | 112.02 us | 96.18 us | 56.96 us |
| ff_hot | 57.64 us | 42.46 us | 56.14 us |
| ss_cold_bcs | 111.93 us | 95.34 us | 57.28 us |
| ff_hot_wcs | 57.06 us | 42.52 us | 55.37 us |

Every faulted run went through, so signoff counts the catch at tt and the slow corners. No leakage path was added and no limit was moved to make the fault visible. The loop mode's wake row, judged at RUN's rise 128 us after PD's fall, still met with the fault (119.7 us at ss_cold). A fault that the startup bench does catch is a gate tied to the wrong rail in the start-up leg (tests/faults/bias_startup_stuck.patch, the gate of XMS3 on VDD), which holds SU low so that XMS1 never turns off.
