# Reset test that lost its figure or missed the loop mode's flag

## Symptom

The first reset test of the loop mode wrote MODE high while RUN was high in the open mode's release, then pulsed RST_N and judged a loop-mode release. With tests/faults/logic_loop_follows_mode.patch planted, the logic bench listed 13 failures, but the reset test also judged the release wrong with no output unknown, so it gave no figure and `python -m kevco.logic` exited 1. Signoff takes a bench that gives no figure as a crash, which is no catch of the fault.

A second trap showed up on mutants of the counter. A flag that was set from LOOP on the edge on which RUN rises, and that held VALID back in the first window, could be left out of reset with no effect that either run of the reset test could see, because nothing read it before it was written.

## Cause

The reset test checked LOOP against a MODE write while RUN was high, which is the logic bench's job, so a fault planted for logic_bench took logic_reset's figure away. The flag's reset value was never used, so a missing reset could not be caught.

## Fix

The flag (settled) now marks that a window has closed since RST_N, and VALID at a window's close is settled or not LOOP. Its reset value then decides VALID at the loop mode's first close. The reset test runs the loop mode first, from a mode register that the first RST_N sets, so that this close comes while settled has nothing but its reset to give it a level. MODE is written low only after that release has been judged, and the open mode's release after a second RST_N pulse is judged as before.

With loop, settled or looped left out of reset in a scratch copy, the test now gives unknown_outputs = 1 for each, and with the planted slip it gives unknown_outputs = 0 beside the bench's failures = 13, and exits 0.
