# Loop block drew current in the open mode

## Symptom

The first cut of kevco_loop switched its bias off in the open mode by a single nMOS switch under a common source node (LOW). The tail of the loop's op-amp, the cascode bias sink and the class-A output sink XA6 (three NBIAS units, 60/8 um) had their sources on LOW, and so did the 0.6 VDD divider. In the open mode the loop_block bench at tt found 0.68 uA in the block's supply, averaged over 10 us of a transient, against a target of 20 nA.

## Cause

NBIAS stays up in the open mode, because the bias block also serves the open chain. The divider fed about 0.4 uA into LOW, and XA6, with its gate at NBIAS, conducted from LOW into LF, which XPD holds at VSS in the open mode. With LOW held low by that path, the other NBIAS copies on LOW conducted as well. Switching the sources is therefore not enough while any device on LOW has a path to a node that is held at VSS.

## Fix

Only the divider and the op-amp's tail XA7 now sit on LOW, and neither has a path from LOW to VSS while the switch is open. XA6 takes its gate from the op-amp's own diode side (D3), and the cascode gate PC is biased from a sixteenth of the input current, which is zero in the open mode because XD2 holds PB at VDD. The bench now prints off_current_na = 0.737 at tt, 0.049 at ss_cold and 17.25 at ff_hot, with LF and LFS under 0.02 mV at every corner.

Most of the ff_hot figure is subthreshold leakage of the wide pMOS devices at VSG = 0 and 70 C. The specification's budget of 20 nA is set at tt.
