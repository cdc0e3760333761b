# MIM area per device in the integrating capacitor

## Symptom

C1 of kevco_loop is one cap_cmim of 78 um by 78 um in the loop mode's schematic. Drawn as one square with `cmim` of layout/drawing.py and checked alone with the kit's sg13g2_maximal.drc, the deck that signoff's drc runs beside ihp-sg13g2.drc, it gave one violation of MIM.g, "Max. MIM area per MIM device (µm²) = 5625.00" (KLayout on a GDS of that square alone, with the switches of signoff's extra run, after commit b1abf0a).

## Cause

MIM.g caps every MIM device at 5625 um2, a 75 um square. The 78 um square holds 6084 um2. ihp-sg13g2.drc does not hold the rule, so a block checked with the main deck alone passes.

## Fix

C1 is drawn and written as two halves in parallel, XC1A and XC1B of w=78u l=39u each, with one Metal5 bottom plate on LF and both top plates joined to SUM on a TopMetal1 spine. The area is unchanged, and the 156 um of extra perimeter adds about 6 fF at the model's 40 aF/um, 0.07% of C1. `layout/drawing.py` gained `cmim_rect` for the halves. Any cap_cmim over 5625 um2 must be split in the same way, in the schematic as well, so that LVS compares like with like. Magic reports the 78 um side of each half as w, as the schematic has it (`signoff extract signoff/kevco_filter.toml kevco_loop`).
