# Contact spacing at the steering block's tie joint

## Symptom

The first draw of kevco_steer failed DRC with one violation of Cnt.b (minimum contact space 0.18 um) at (394.78, 0.265) um, where the substrate strip under the nMOS devices meets the tie ring of the divider (`signoff run -j 2 signoff/kevco_steer.toml --only drc`).

## Cause

The strip was drawn from 0.36 um inside the ring's right side, so that the two would overlap. `tap` places its own row of contacts in each strip, and the strip's first contact then fell 0.1 um from a contact of the ring's column.

## Fix

The strip now starts at the ring's outer edge and abuts it. Activ and Metal1 join at the edge, and the first contact of the strip lies 0.2 um from the ring's column. DRC then found no violation, and LVS matched.
