# G_m at the low end of the control range

## Symptom

The row gm_low of signoff/kevco_gm.toml asks for at least 3.0 uS at 0.4 uA. It is missed at ff_hot_wcs alone, on the schematic and on the drawn block alike. The figures below are from benches/gm_block.sp, which sweeps LF from VSS to VDD through the loop's own Rs (rppd, 0.5 um by 1420 um) onto LFS, with LOOP high from a kit buffer and IIN held at VDD - 0.5 V by a bench source that senses the sunk current.

| Corner | 0.4 uA, one 654 um segment | 0.4 uA, six segments | 0.4 uA, extracted | 2.2 uA, one 654 um segment | 2.2 uA, six segments | 2.2 uA, extracted |
|---|---|---|---|---|---|---|
| tt | 3.3039 uS | 3.2995 uS | 3.2995 uS | 4.4072 uS | 4.3994 uS | 4.3994 uS |
| ss_cold | 3.1878 uS | 3.1836 uS | 3.1836 uS | 4.0757 uS | 4.0681 uS | 4.0681 uS |
| ff_hot | 3.3470 uS | 3.3426 uS | 3.3427 uS | 4.7057 uS | 4.6972 uS | 4.6972 uS |
| ss_cold_bcs | 3.6341 uS | 3.6286 uS | 3.6286 uS | 4.8592 uS | 4.8494 uS | 4.8494 uS |
| ff_hot_wcs | 2.9611 uS | 2.9577 uS | 2.9577 uS | 3.9798 uS | 3.9737 uS | 3.9737 uS |

The columns of one 654 um segment are from `signoff sim signoff/kevco_gm.toml gm_block --corner CORNER --schematic` at commit 5fc4b81, the schematic before the block was drawn. The columns of six segments are from the same command at commit b5ecd30, with XR1 written as the six 109 um segments that the layout draws. The extracted columns are from `signoff run -j 2 signoff/kevco_gm.toml` at commit 8c988de, on the merged extraction. The six segments lower G_m by 0.1 to 0.2%, because the kit's rppd model adds 35 ohm at each end of a 1 um wide segment, and the ten extra ends add 350 ohm to the 170 kohm. The extraction adds only capacitance, which a .dc does not see.

## Cause

XG1 runs in weak to moderate inversion over the control range, so with its body at VSS the block gives G_m = gm / (1 + n gm R), about 1 / (n R + n U_T / I). At 0.4 uA and 70 C, U_T / I is 74 kohm beside the 190 kohm of R at wcs, and G_m falls to about 2.9 uS. ff_hot_wcs has both the highest R and the highest U_T, so it gives the least G_m of the five corners.

The row holds every corner to the least control current of all of them, but the loop does not balance that low at ff_hot_wcs. The design note on the loop dynamics (section Results, commit 2ff57fa) gives these balance currents at 0.1 V, the low end of the input:

| Corner | Balance current at 0.1 V | G_m there, loop_response |
|---|---|---|
| tt | 0.448 uA | 3.400 uS |
| ss_cold | 0.450 uA | 3.265 uS |
| ff_hot | 0.443 uA | 3.454 uS |
| ss_cold_bcs | 0.370 uA | 3.539 uS |
| ff_hot_wcs | 0.537 uA | 3.196 uS |

The least current, 0.370 uA, falls at ss_cold_bcs, where G_m is highest. At ff_hot_wcs the loop sits at 0.537 uA or more, and a hand run of the gm_block deck from the signoff run folder of ff_hot_wcs at commit 5fc4b81, with its measures moved to the balance currents, gave 3.1944 uS at 0.537 uA (3.1943 uS from a secant over 2% either side), against the 3.196 uS of loop_response. Moving IIN by 0.1 V either side of VDD - 0.5 V moved G_m by 0.27%.

## Fix

XR1 is shortened from six segments of 109 um to six of 102 um, 612 um in all, which lowers R by 6% and raises G_m by 3 to 6% over the control range. The limit stays at 3.0 uS at 0.4 uA.

| Run, commit b99d72a | Corner | gm_low at 0.4 uA | gm_high at 2.2 uA |
|---|---|---|---|
| `signoff sim signoff/kevco_gm.toml gm_block --corner ff_hot_wcs --schematic` | ff_hot_wcs | 3.0831 uS | 4.2025 uS |
| `signoff sim signoff/kevco_gm.toml gm_block --corner ss_cold_bcs --schematic` | ss_cold_bcs | 3.7814 uS | 5.1275 uS |
| `signoff sim signoff/kevco_gm.toml gm_block --corner ff_hot_wcs`, on the redrawn block's merged extraction | ff_hot_wcs | 3.0826 uS | 4.2016 uS |

The higher G_m speeds the loop up. `signoff sim signoff/kevco_loop.toml loop_dynamics --corner CORNER --schematic` at the same commit gave these figures at the two corners that bound the loop's unity-gain frequency:

| Corner | Input | Phase margin | f_u | Before, on the extracted chain at commit 763fd32 |
|---|---|---|---|---|
| ss_cold_bcs | 0.4 V | 60.34 deg | 35.05 kHz | 61.71 deg, 32.82 kHz |
| ff_hot_wcs | 0.1 V | 79.31 deg | 11.14 kHz | 10.49 kHz |

Both stay within 45 degrees and 10 to 40 kHz, and the floor of f_u gains margin. The other corners, and the rows on the extracted chain, are run by CI.
