# Port order without a LEF view

## Symptom

Once the block configurations named their LEF views, the first `signoff run signoff/kevco_bias.toml --only drc,lvs` (and the same for kevco_opamp and kevco_vi) failed the LVS item port_order with "there is no file build/lef/kevco_bias.lef". After the view was written, kevco_vi's first view listed its pins as VSS, SRC, DRN, GATE, against the subcircuit's GATE SRC DRN VSS.

## Cause

The LVS item port_order reads the LEF view that the configuration names, so LVS needs the view before it can match. Magic's `port makeall` numbers the ports in the order in which the labels lie in the GDS, and the first draw of kevco_vi placed its labels in another order.

## Fix

`make layout` writes each view (build/lef/CELL.lef, by layout/lef.tcl) next to the GDS and the extraction, ahead of any signoff run. Each block script places its port labels in the order of its subcircuit, so each LEF view lists the pins in that order.
