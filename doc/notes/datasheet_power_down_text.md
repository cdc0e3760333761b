# Stale power-down text in the datasheet

## Symptom

The datasheet's section Power-down said that RUN rises on the 82nd clock edge after PD falls in the open mode and on the 130th in the loop mode, and told you to pulse RST_N once while PD is low after power-up. The shipped logic raises RUN on the 84th edge in the open mode, on the 83rd where PD falls while CLK is high, and on the 132nd in the loop mode (the logic bench in Icarus, as `tests/test_logic.py` reads it). It tells a power-down from a reset by a wake flag that PD sets and the rise of RUN clears, so it needs no RST_N pulse after power-up. The README already gave 84, 132 and "Hold PD high while the supply ramps".

## Cause

The two-flop release of PD and the wake flag came with the counter's supply header. The generator's paragraph was changed with them, but doc/datasheet.md is written only by `make datasheet`, which needs the recorded runs of a CI rehearsal. It was last written from the rehearsal at commit 2ed0ec7, before that change, and was not written again.

## Fix

The first paragraph of the section Power-down in doc/datasheet.md is now the generator's paragraph, word for word, so the next `make datasheet` writes the same text. That paragraph holds no figure from a run. The rest of the datasheet, with its tables from the rehearsal at commit 2ed0ec7, is unchanged.
