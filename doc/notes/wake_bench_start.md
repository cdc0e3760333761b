# Start of the wake benches

## Symptom

The first wake decks took their running references from an operating point with PD low and started the transient from the sources' DC values, which ngspice uses for the transient's own operating point. The loop mode's deck fell back to a transient operating point at ss_cold and ss_cold_bcs, and so it did with the sources' time-zero values, PD high. With uic and the supply steady from t = 0, the loop mode's deck at tt stopped at the initial time point ("trouble with node vdd").

## Cause

The first failure was the loop mode's blocks at 0 C, whose operating point fails where the nodes are held by leakage (as the standby deck's does). The second is the step from a zero state to a full supply in the first time step.

## Fix

Both wake decks take their references from an operating point with PD low, LOOP high in the loop mode and their nodesets, and then run the transient with uic and no nodeset. The supply ramps up over 10 us from zero while PD is high and is steady for 190 us before PD falls, which also sets the bias reference in its zero state with the supply steady, as the wake is meant to test. No operating point enters the figure, and every wake run at the five corners and both input ends went through.
