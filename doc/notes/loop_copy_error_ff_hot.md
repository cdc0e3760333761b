# Input copy error at ff_hot

## Symptom

With the nMOS sink mirror of kevco_loop built from 4/4 um devices, the loop_block bench printed a copy error of 2.16%, 0.93% and 0.78% at ff_hot for inputs of 0.5, 1.25 and 2 uA, against 0.63%, 0.51% and 0.51% at tt, so the ratio moved with the input. A hand run at ff_hot with the device currents printed showed the pMOS copy within 0.02% (0.1249 uA for 0.4994 uA in the diode), while the nMOS copy XN2 carried 2.1% more than its diode XN1 at 0.5 uA input.

## Cause

At ff_hot and 0.125 uA the 4/4 um diode sat at VGS = 0.101 V, which is also its VDS, at the edge of saturation for 70 C. The copy's source-side node NX sat 12 mV above NG, because the cascodes see different VDS, and that small difference changed the current of a device so close to triode.

## Fix

The mirror's lower devices are 1/4 um and the cascodes 2/4 um, so NG sits at 0.167 V at ff_hot and 0.5 uA input. The loop_block bench now gives:

| Corner | 0.5 uA | 1.25 uA | 2 uA |
|---|---|---|---|
| tt | 0.371% | 0.188% | 0.105% |
| ss_cold | 0.082% | -0.041% | -0.096% |
| ff_hot | 0.590% | 0.374% | 0.269% |

The remaining spread over the input is 0.27% at tt and 0.32% at ff_hot.
