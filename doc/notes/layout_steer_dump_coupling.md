# Coupling of the dump's track to the steered node

## Symptom

With the dump string first drawn (commit f0b3cc6), `signoff sim signoff/kevco_loop.toml loop_balance --corner tt --samples 0` and the same at ss_cold_bcs gave rise charges of -6.58 to -8.24 fC on the drawn blocks, where the schematics give -1.74 to -2.43 fC. The steering term took 0.35 to 0.44% of gain, and the gain error read 0.33 to 0.45%, against at most 0.11% on the schematics. The fall charges, +2.26 to +2.99 fC, were close to the schematics'.

## Cause

The dump's track lay next to the steered node's track in the lower channel, 0.6 um apart over about 50 um from the dump's riser to XS2, and the extraction gave 5.9 fF between the two nets. At each rise XS2 opens and the dump falls from 0.6 VDD towards VSS while XS1 holds the steered node at SUM. The fall pulls about 5.9 fF times 0.65 to 0.79 V, 3.8 to 4.7 fC, through XS1 out of SUM. At a fall the copy charges the dump back, so nothing returns to SUM. The rise charge also grew with the supply, as this coupling does.

## Fix

The dump now takes loop_n's track, four tracks from the steered node with static nets between them, and loop_n takes the dump's old place beside the steered node. loop_n is static in either mode, so its coupling moves no charge. The coupling between the dump and the steered node fell to 0.4 fF. DRC and LVS still passed (`signoff run -j 2 signoff/kevco_steer.toml`, SIGNOFF PASS at commit 9af8aba), and the block kept its outline.

The same two runs at commit 9af8aba give the figures below, on the merged extraction of every block. Each charge is given at 0 C, then at 70 C.

| Corner | Supply | Rise charge | Fall charge | Steering term | Gain error |
|---|---|---|---|---|---|
| tt | 1.08 V | -3.21, -3.15 fC | +2.50, +2.33 fC | 0.070, 0.081% | 0.048% |
| tt | 1.32 V | -3.73, -3.68 fC | +2.62, +2.51 fC | 0.088, 0.094% | 0.107% |
| ss_cold_bcs | 1.08 V | -3.47, -3.39 fC | +3.03, +2.81 fC | 0.039, 0.051% | 0.016% |
| ss_cold_bcs | 1.32 V | -3.99, -3.92 fC | +3.00, +2.88 fC | 0.071, 0.075% | 0.083% |

The rise charge is still about 1.5 fC larger than on the schematics, and its cause was not looked into.
