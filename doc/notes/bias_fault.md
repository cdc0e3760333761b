# Bias start-up fault not caught

## Symptom

The planted fault tests/faults/bias_no_startup.patch deletes the start-up injector XMS1 from kevco_bias. On a patched copy of the tree, `signoff sim signoff/kevco.toml startup --corner CORNER --at tramp=1e-5,1e-3 --out /tmp/bias/fault_run` still met bias_startup at every corner:

| Corner | settle_us, tramp = 10 us | settle_us, tramp = 1 ms |
|---|---|---|
| tt | 0 | 0 |
| ss_cold | 7.5 | 0 |
| ff_hot | 0 | 0 |

With the injector in place the same runs print 0 at every point, so the leg only shortens the start at ss_cold with the 10 us ramp.

## Cause

The core has no zero-current state to stay in. Long sg13_lv_nmos devices (L of 2 to 8 um) conduct 0.3 to 0.5 nA/um at VGS = 0 and VDS = 0.6 V at tt, about 30 pA/um at ss_cold and 3 to 7.5 nA/um at ff_hot, as the gm/ID tables show. At such small currents XM2 is free of degeneration, so the loop gain around the mirror is K = 4. Any leakage therefore grows until the drop across R limits it. A hand .op of the cell without XMS1, with a .nodeset into the zero state (NBIAS = 0, PBIAS = VDD, SU = 0), converges to the running point at all three corners. A transient with the 1 ms ramp starts the bias once VDD passes 0.3 V (ff_hot) to 0.47 V (ss_cold), with or without XMS1.

## Fix

None in the design. A leakage path that made the zero state stable would only weaken the bias so that the fault could be seen. The start-up leg stays, because it turns a start that depends on leakage into one that does not.

A fault that the bench does catch is a gate tied to the wrong rail in the start-up leg: with the gate of XMS3 on VDD instead of VSS, SU is held low and XMS1 never turns off. The startup bench then finds the reference 19 to 23 times n UT ln(K) / R and prints no figure at tt, ss_cold and ff_hot, for both ramps. Both patches are [[fault]] entries in signoff/kevco.toml. The first stays listed in signoff/pending as a fault that is not caught, with this cause, and the second is tests/faults/bias_startup_stuck.patch.
