# Loop op-amp stability deck printed a negative margin

## Symptom

The first loop_opamp_ac deck printed pm_integrating_deg = -280.945 at tt, while the shorted case gave 78.9 degrees at nearly the same crossing (585 kHz against 589 kHz).

## Cause

The integrating case has no DC feedback, so the deck closes the op-amp loop at DC with an inductor Lhold from LF to SUM. At 1e6 H it resonated with the 10 pF of C1 near 50 Hz, inside the sweep, and the continuous phase stepped by a whole turn there. The margin was then counted from the wrong turn.

## Fix

Lhold is 1e12 H, which resonates with C1 near 0.05 Hz, below the sweep's first point at 1 Hz. The deck also counts the phase from its value at 1 Hz, rounded to a whole number of turns, before it takes the margin. The integrating case now gives 79.1 degrees at tt with the first design, within 0.2 degrees of the shorted case.
