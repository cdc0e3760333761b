# Two ngspice traps in the DAC bench

## Symptom

The first runs of benches/dac_block.sp printed startup_us of 8.6e-12 at tt, as if the DAC's current had been inside its 5% band from the first time step of a 10 us supply ramp, and left empty files named 0.05 and supply in the run folder. The open-mode run gave off_current_na of 63.8 at ff_hot and 4.7 at tt.

## Cause

Inside a let, ngspice reads > as output redirection. `let outside = abs(current - $reference) > 0.05 * $reference` wrote the vector to a file named 0.05 and set outside to the absolute difference, so the last time outside the band was that of the first sample. `let bits[k] = sdbit > supply / 2` did the same with a file named supply. The conditions of if and while are not affected.

An operating point uses a source's DC value, not its transient value at time zero. The bench switched LOOP low with `alter @vloop[pulse]` alone, so the .op before the open-mode transient still had LOOP high, and the transient averaged the block's current while it switched off.

## Fix

The bench compares with gt and lt everywhere, and it alters both the DC value and the pulse of Vloop (`alter vloop dc = 0`). With both fixes, and the circuit change of dac_open_mode_leakage.md, the bench gives startup_us of 10.32 at tt, counted from the start of the ramp, and off_current_na of 0.664 at tt and 4.82 at ff_hot.
