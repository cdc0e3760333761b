# Gate bar short of the mirror diode

## Symptom

The first draw of kevco_opamp failed DRC with M1.b at (12.6, 11.49) um, and LVS found D1 in two pieces (`signoff run signoff/kevco_opamp.toml --only drc,lvs`).

## Cause

`mos` in layout/drawing.py draws the Metal1 of a gate bar over the gates alone. In the load mirror, the drain column of the diode XM3 stands 0.08 um past the end of its bar, so the Metal1 that was to tie the column to the bar left a notch under the 0.18 um of M1.b and touched neither.

## Fix

The op-amp script fills the gap between the diode column and the bar with Metal1. That clears the notch and joins D1 into one net. Any diode drawn with `mos` needs the same fill where its column lies beyond the bar's ends.
