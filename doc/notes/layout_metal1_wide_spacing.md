# Metal1 spacing to the well tie

## Symptom

The first draw failed DRC with 8 violations of M1.e at y = 26.36 um, under each ring stage and the level restorer (`signoff run signoff/kevco_core.toml --only drc,lvs,pex`).

## Cause

The Metal1 strips that join each inverter's drains ran 0.20 um above the n-well tie strip. The tie strip is 0.36 um wide, and M1.e asks for 0.22 um next to a line wider than 0.3 um over a parallel run of more than 1 um, not the 0.18 um of M1.b.

## Fix

The drain strips were moved up by 0.06 um, to 0.26 um from the tie strip. The tie strips and the gate bars next to other taps already kept 0.25 um or more.
