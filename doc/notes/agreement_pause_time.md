# The agreement deck refused a run that had reached its end

## Symptom

With the loop mode's blocks in the channel, `signoff sim signoff/kevco.toml agreement --corner ff_hot` with the kit's model wrote no waveform for any of its five inputs. The log of the 0.1 V input shows the pause "condition met: stop when time > 0.000122508" and then the deck's own line "agreement_run 0.1 stopped at 0.000122508 s, so the run ends", with no error from ngspice. The tt run of the same commit wrote all five inputs.

## Cause

The deck pauses once the run passes 6.3 FM periods (enough) and then refuses the input if the last time point lies before enough, which is meant to catch a run that ngspice aborted. After the pause the last saved time point can lie a rounding step before enough, so a run that had reached its end was refused. Whether this happens depends on where the time points fall, so it came with the new netlist at ff_hot only.

## Fix

The deck allows 1 ns before enough, against the 6.3 periods of 15 us or more that each input runs. A run that ngspice aborts stops far earlier than that.
