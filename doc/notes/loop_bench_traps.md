# Two ngspice traps in the loop mode's decks

## Symptom

The first runs of benches/loop_window.sp and benches/loop_startup.sp with `signoff sim signoff/kevco_loop.toml` gave no value for any of their four rows at tt, ss_cold and ff_hot. The window's log held 75,088 lines of "Error: v(xdut.runb): no such node", and the start-up's log ended with "Error: &id_ref: no such variable."

## Cause

A `stop when` condition reads its vector from the saved ones, and the window's `.save` line did not name v(xdut.runb), which the condition tests to end a run whose loop has lost its balance. The condition was then evaluated at every time point and failed each time.

The start-up deck took its references from a `.op` and kept them as vectors. The `reset` and the transient after it make a new plot, and the `.op`'s vectors are not in it, so the last `echo` found no id_ref.

## Fix

The window's `.save` names v(xdut.runb). The start-up deck keeps the two references as text in `set` variables right after the `.op`, and the transient's line reads them from there.
