# Wake set by the input's pole

## Symptom

With a wake hold of 48 clocks, the wake bench (`signoff sim signoff/kevco_power.toml wake --corner tt,ss_cold,ff_hot,ss_cold_bcs,ff_hot_wcs` on the merged extraction of the redrawn blocks) gave 55.5 to 59.6 us at 0.1 V and 40.7 to 42.5 us at 0.4 V, against the end of that hold 49 us after PD's fall. The bias reference was within 0.05% of its running current 2.4 to 3.0 us after PD's fall at every corner, from a deck of the bias alone.

## Cause

While PD is high the op-amp's tail is off and TAIL falls to about 40 mV. When the tail current returns, TAIL rises by about 0.5 V, and the input pair's gate capacitance couples that step into INP. A hand run of the wake deck at ss_cold_bcs and 0.1 V that saved INP showed it 1.15 mV high 0.5 us after PD's fall, 0.57 mV high at 10 us and back within 50 uV only after about 60 us. INP hangs on the sensor's 1 Mohm and 20 pF, so the kick decays with that 20 us pole, and the follower's current follows INP. At 0.1 V a millivolt is 1% of the current, so the 0.05% band needs about 20 us times ln(20), plus the kick's own few microseconds.

## Fix

The wake hold is 64 clocks, the most that the open mode allows, so RUN rises on the 82nd clock edge after PD's fall in the open mode and on the 130th in the loop mode. The wake row is judged against the end of the wake hold, 64 us after PD's fall at the earliest (where PD falls while CLK is high, the clock gate passes a late edge that the counter takes as its first), and the worst figure over the five corners and both input ends was 57.7 us, at tt and 0.1 V, in the same sim run after the fix. Holding TAIL near its running level while PD is high would need a current, which the standby budget does not allow, so the kick stays and the hold covers it.
