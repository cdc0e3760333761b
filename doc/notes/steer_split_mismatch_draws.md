# Mismatch draws after the DAC split

## Symptom

After the DAC's own devices moved from kevco_dac into the leaf kevco_steer (commit 412db67), `signoff sim signoff/kevco_loop.toml loop_balance --corner tt` printed the same figures as before to the last printed digit at both supply ends (for example gain_error_pct = 0.049724 at 1.08 V and 0.0066415 at 1.32 V), but other figures in its ten mismatch samples. The worst loop_drift_mismatch went from 17.815 ppm/K (sample 3) to 23.446 ppm/K (sample 1), and the gain's sigma from 0.008 to 0.00836 at 0 C. The offsets and the linearity of every sample stayed the same. Both runs used the schematics of the loop mode's blocks.

## Cause

The kit draws each device's mismatch offsets in the order in which the devices stand in the flattened netlist. kevco_dac used to list XIL1 to XHA, then Xamp and Xvi, then XM1 to XMD. With Xsteer first, all of the DAC's own devices now come ahead of the DAC's op-amp and V-I converter, so those devices take other draws for the same seed. The input path comes first in the deck and keeps its draws, which is why the offsets stayed. To confirm it, the old kevco_dac was run with its own devices merely moved ahead of Xamp and Xvi, with nothing else changed. It printed exactly the mismatch figures of the split.

## Fix

Nothing was changed, because the flattened circuit is the same and only the samples are new. The nominal figures are the check that the split changed nothing. Note that the divider's sixteen segments (commit 150ac7d) add devices and move the draws once more. You must read a change of the mismatch figures after any reordering of instances as new samples, not as a change of the design.
