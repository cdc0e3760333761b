# pSD gaps between mirror units

## Symptom

The first draw of kevco_osc_core failed DRC with 16 violations of pSD.b (minimum pSD space or notch 0.31 um), one in each gap between two units of the pMOS mirror array, at y = 4.2 um in the source row and in the cascode row (`signoff run signoff/kevco_core.toml --only drc,lvs,pex`).

## Cause

Each MOS is drawn with its own pSD, 0.18 um beyond its Activ. The array units are 0.54 um apart, so the implants of two neighbours were only 0.18 um apart. The hold switch XH1 and the stage-1 source switch XU1 had the same gap.

## Fix

The layout script draws one pSD rectangle over each row of the array and one over XH1 and XU1, so neighbouring implants merge. DRC then found no violation.
