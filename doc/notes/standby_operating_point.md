# Standby operating point at ss_cold

## Symptom

The first standby deck started the whole channel from its operating point with PD high. At tt and ff_hot it gave 19.4 nA and 152.9 nA, but at ss_cold and ss_cold_bcs dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point failed too ("Transient op failed, timestep too small"), and every node of the last iterate was NaN. Nodesets of the chain at rest and of every logic node, gminsteps and srcsteps of 100, itl1 and itl6 of 1000 and a gmin of 1e-14 each still fell back to a transient operating point, and so did the project's step-limited PSP build, where that transient point finished.

## Cause

With PD high at 0 C almost every node of the analog chain is held only by leakage of a few femtoamperes and by the 1 Tohm shunt, so the Jacobian is nearly singular and the kit's PSP model without step limiting runs away in the first Newton steps. The running chain converges, because its nodes carry microamperes.

## Fix

The standby deck starts from the running chain's operating point with PD low, which converges at every corner, raises PD at 1 us through a kit buffer and takes the mean supply current from 21 us to 41 us. At tt this gave 22.8 nA against the 19.4 nA of the operating point with PD high, so the figure still holds a little of the chain's settling and reads high, not low. The post refuses a log whose operating point fell back to a transient one.
