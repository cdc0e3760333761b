# Loop block drew current in the open mode

## Symptom

The first cut of kevco_loop switched its bias off in the open mode by a single nMOS switch under a common source node (LOW). The tail of the loop's op-amp, the cascode bias sink and the class-A output sink XA6 (three NBIAS units, 60/8 um) had their sources on LOW, and so did the 0.6 VDD divider. In the open mode the loop_block bench at tt found 0.68 uA in the block's supply, averaged over 10 us of a transient, against a target of 20 nA.

## Cause

NBIAS stays up in the open mode, because the bias block also serves the open chain. The divider fed about 0.4 uA into LOW, and XA6, with its gate at NBIAS, conducted from LOW into LF, which XPD holds at VSS in the open mode. With LOW held low by that path, the other NBIAS copies on LOW conducted as well. Switching the sources is therefore not enough while any device on LOW has a path to a node that is held at VSS.

## Fix

Only the divider and the op-amp's tail XA7 now sit on LOW, and neither has a path from LOW to VSS while the switch is open. XA6 takes its gate from the op-amp's own diode side (D3), and the cascode gate PC is biased from a sixteenth of the input current, which is zero in the open mode because XD2 holds PB at VDD. At that point the bench printed off_current_na = 0.737 at tt, 0.049 at ss_cold and 17.25 at ff_hot. A hand .op in the open mode at ff_hot, with each device's current printed, put most of the ff_hot figure in off nMOS devices: 6.0 nA in the 4 um divider switch XLS, 4.3 nA in the inverter's nMOS XI2 and 3.1 nA in the cascode bias copy XB3. The sg13_lv_nmos leaks 1.3 to 10 nA/um at VGS = 0 at ff_hot (tables/sg13_lv_nmos_ff_hot.csv), at every length. These devices were made as narrow as their jobs allow, and the bench now prints off_current_na = 0.394 at tt, 0.039 at ss_cold and 6.54 at ff_hot, with LF and LFS under 0.02 mV at every corner.
