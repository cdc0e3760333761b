# Estimated wire loads in the drawn core's schematic

## Symptom

In the first `signoff run signoff/kevco_core.toml --only drc,lvs,pex`, LVS of kevco_osc_core failed at once with "the schematic holds ideal elements, which can't be drawn: Xmirror/Cw1, Xmirror/Cw2, Xmirror/Cw3, Xring/Cw1s, Xring/Cw1c and 16 more".

## Cause

The mirror, ring and restorer schematics carried plain capacitors marked "estimated wire load", which stood in for the wiring before the core was drawn. LVS compares only devices that can be drawn, so any ideal element in a drawn block's schematic fails the match.

## Fix

The estimated wire loads were removed from kevco_mirror, kevco_ring and kevco_restorer, and kevco_osc_core gets its layout in both sign-off configurations, so every oscillator row simulates the extracted wiring instead. `signoff run signoff/kevco_core.toml` then matched 52 devices and 5 ports.
