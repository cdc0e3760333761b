# Planted faults on drawn blocks

## Symptom

Once the bias reference and the op-amp were drawn, the planted faults bias_no_startup, bias_startup_stuck and opamp_pair_default_size of kevco.toml were no longer judged. In the CI rehearsal at commit 580fb1a signoff refused every run of their rows with "not an extraction of this cell", for example "in the layout, port VDD lacks 1 sg13_lv_nmos gate" for bias_startup_stuck.

## Cause

Each patch changed only the block's schematic. kevco.toml simulates the drawn blocks from their merged extraction, and signoff first checks that the extraction matches the schematic, so a patched schematic beside an unpatched layout can never be judged.

## Fix

Each patch now draws the same change in the block's layout script, and each fault's build is `make build/extracted/CELL_merged.spice`, which redraws the GDS, extracts it against the patched schematic and merges it in signoff's copy of the project. bias_startup_stuck straps the gate of XMS3 up to the n-well tie on Metal3, and bias_no_startup leaves XMS1 and its wiring out. opamp_pair_default_size draws XM1 and XM2 as one 0.15 um by 0.13 um unit each, with dummies of that size.

The script's MOS drawing puts its contacts on an Activ of the channel's width, which cannot enclose a contact at 0.15 um, so the patched op-amp fails DRC in its pair row (Act.d, Cnt.g, Cnt.h, M1.c and M1.c1). It still matches in LVS, and kevco.toml runs no DRC, so the fault is judged on its row. In trial copies the patched row fared as follows at tt: bias_startup_stuck printed no start-up figure, because the running reference came out 22.6 times the expected current. opamp_pair_default_size gave 45.16 dB of model_snr against 63.39 dB on the clean tree. bias_no_startup still met bias_startup at tt, ss_cold and ff_hot, as the design note on the bias fault explains.
