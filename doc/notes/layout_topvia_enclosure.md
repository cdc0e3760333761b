# TopVia1 enclosure at the nulling resistor

## Symptom

The first draw of kevco_opamp failed DRC with TV1.d at (1.05, 81.585) um, at the top head of the nulling resistor XRZ (`signoff run signoff/kevco_opamp.toml --only drc,lvs`).

## Cause

The TopMetal1 strap that joins the resistor's top head to the top plate of the Miller capacitor (CZ) ended 0.40 um past the centre of the TopVia1 cut. The cut is 0.42 um wide, so the strap covered only 0.19 um beyond its edge, where TV1.d asks for 0.42 um.

## Fix

The strap now reaches 0.65 um past the via's centre, 0.44 um beyond its edge.
