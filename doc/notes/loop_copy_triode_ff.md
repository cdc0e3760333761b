# Long sink mirror raised the loop's drift at the fast corners

## Symptom

With the sink mirror XN1 and XN2 of kevco_loop enlarged from 1/4 um to 9/36 um for matching (XL1 and XL3 at 48/8 and 12/8 um, the DAC's XM1 and XM3 at 18/6 um, a working copy before commit 15983ba), `signoff sim signoff/kevco_loop.toml loop_balance --corner ff_hot_wcs` gave a nominal gain drift of 33.9 ppm/K at 1.32 V and a DC linearity of 0.055% of span, against 4.4 ppm/K and 0.018% with the 1/4 um devices. At tt and ss_cold the drift fell as expected.

## Cause

A long nMOS has a lower threshold than a 4 um one, so at the same W/L the diode XN1 sat lower. A hand .op of the same run at ff_hot_wcs, 1.32 V and 0.1 V input put NG at 0.115 V at 70 C, under four thermal voltages, where the drain current still depends on VDS. The copy's source-side node NX sat 11 mV above NG, because the cascode XN4 sees about 0.5 V more VDS than the diode XN3 and the nMOS gm/gds is only about 50 at 4 um. XN2 then carried 1.29% more than XN1 at 70 C and 0.31% more at 0 C, a ratio error that moves with temperature.

## Fix

XN1 and XN2 are 6/48 um, so W/L is 1/8 and the area stays at 288 um2. The same hand .op put NG at 0.158 V at 70 C and 0.1 V, and XN2 carried 0.41% more than XN1 at 70 C and 0.23% more at 0 C. The balance bench then gave a nominal drift of -9.3 to -10.1 ppm/K at ff_hot and ff_hot_wcs, and a linearity of 0.0066% of span at most. A longer device at the same W/L (7.5/60 um, with XL1 and XL3 at 60/10 and 15/10 um) lowered NG again and gave 15.7 ppm/K at ff_hot_wcs. Every figure comes from the bench of commit 3e20b2d with the loop mode's blocks from their schematics, and those of the fix from the circuits of commit f548e6a.
