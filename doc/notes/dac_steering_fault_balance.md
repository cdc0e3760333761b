# DAC steering fault on the balance

The planted fault tests/faults/dac_steering_swapped.patch swaps the drains of kevco_steer's steering switches XS1 and XS2, in the schematic and in the layout, so that the DAC sources I_d into SUM while SD is low. Its [[fault]] in signoff/kevco_loop.toml now fails loop_gain_error, which the balance deck gives in a DC run at every corner and both supply ends.

## Symptom

The fault was aimed at loop_count_tt. signoff's clean loop window at tt stops in the kit's model, so that row is never passed, and signoff counted no item going from pass to fail. `make channel-check` stood in with a whole faulted loop window at tt on the step-limited build, about 20 CPU-minutes.

The balance deck moves at once under the fault, but its post printed no figure. The post refused any point whose I_d or I_in / 4 was not positive ("the DAC or the input copy carried no current"), and a row whose faulted run gives no value counts no catch.

## Cause

The deck prints I_d as the change of SUM's current when SD goes from low to high, and I_in / 4 as the current drawn out of SUM while SD is low. With the steering swapped the first is -I_d and the second I_in / 4 - I_d. Both are well defined, and the density at which SUM's current averages zero is still their ratio, 1 - (I_in / 4) / I_d, whose gain against VIN / (0.75 VDD) is near -1. The refusal tested an assumption about the DAC's direction, not the measurement.

The assumption does guard something real. A negative step makes the loop's feedback positive, and a loop with both the copy and the DAC reversed, as an earlier netlist of the loop had them, gives the right ratio with a gain near +1. Printing that ratio plainly would let such a netlist meet loop_gain_error.

## Fix

The post refuses a point only where SUM's current has the same sign with SD high and low, because no density balances it there, or where the step changes sign over the sweep. Where the step is negative the feedback is positive, and the post gives the gain as minus its magnitude and prints no linearity or drift. So every netlist with positive feedback fails loop_gain_error with a value, and loop_dc_linearity and loop_gain_drift still get no value, as before. A working netlist gives exactly the figures it gave before. A missing, truncated or garbled log is still refused. tests/cases/loop_balance_steering_swapped.log holds a swapped balance of known currents, which gives -1.003 and -1.005 and a gain error of 200.5 %.

## Runs

The faulted runs are `signoff sim signoff/kevco_loop.toml loop_balance --corner tt,ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2` at commit e7f9dce, on a copy of the tree with the patch applied by `patch -p1` and `make build/extracted/kevco_steer_merged.spice` run there, 10 runs in 131.5 CPU-s. The clean tt figures are `signoff sim signoff/kevco_loop.toml loop_balance --corner tt -j 2` on the same commit, 12 runs with the ten mismatch samples in 130.5 CPU-s. The clean figures of the other corners are signoff's own run of kevco_loop.toml in the CI rehearsal at commit c23ce69, whose tt figures are the same to every printed digit. Every run is on the merged extraction of the seven drawn blocks, and the gain error is the worse of 0 C and 70 C.

| Corner | Clean, 1.08 V | Clean, 1.32 V | Faulted, 1.08 V | Faulted, 1.32 V |
|---|---|---|---|---|
| tt | 0.0355 % | 0.0205 % | 199.98 % | 200.02 % |
| ss_cold | 0.0255 % | 0.0226 % | 199.97 % | 200.02 % |
| ff_hot | 0.1252 % | 0.0856 % | 199.94 % | 199.98 % |
| ss_cold_bcs | 0.0349 % | 0.0121 % | 199.97 % | 200.01 % |
| ff_hot_wcs | 0.1179 % | 0.0763 % | 199.95 % | 199.99 % |

The faulted I_d at 0.25 V and 0 C was -1.027 uA at tt and 1.08 V, where the clean one was +1.027 uA.

`signoff run signoff/kevco_loop.toml --only faults -j 2` at commit 9987532 built and ran its own faulted copy, where loop_gain_error failed at all 10 corner ends, 199.94 to 200.02 %, in 74 s. Its clean half then started the whole spec check of kevco_loop.toml, loop windows first, and was stopped after 8 minutes, so this run gave no verdict on the fault.
