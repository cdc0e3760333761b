# Oscillator bow from the switch thresholds

## Symptom

The first core had plain 1:1 pMOS sources and no degeneration. Its frequency rose faster than the input: f/VIN grew by 7.7% from 0.1 to 0.4 V, and the seven-point sweep left 0.69 to 0.79% of span from the best-fit line at tt, 1.2 V, 27 C. The bow was convex, with the ends above the line and the middle below it.

| Run (scratch, ideal 0.5 to 2 uA into IIN) | lin_pct | f at 0.4 V |
|---|---|---|
| Plain sources, nMOS sinks L = 4 um | 0.69 to 0.79 | 250 kHz |
| Sinks cascoded from an ideal 0.65 V gate | 0.98 | 246 kHz |
| Switches 4 um wide instead of 1 um | not timed (ring too slow for the stop time) | 222 kHz |
| 2.6 kohm degeneration in each ring source and the NB leg | 0.14 | 226 kHz |

## Cause

A stage output only starts to move once the switch on the other side starves below the stage current. In weak inversion that input voltage moves by n UT ln(4), about 47 mV, for each switch over the 4:1 current range. The voltage that each node must swing before the next stage responds therefore shrinks as the current grows, so the delay falls faster than 1/I. Wider switches moved the thresholds (the ring slowed to 222 kHz) but not their log dependence. The nMOS sinks, whose current rises 25 to 46% over VDS from 0.2 to 1.2 V, had been cancelling part of the bow, which is why cascoding them made it worse.

## Fix

Each ring source and the mirror leg that sets NB have a 2.6 kohm rppd (w = 1 um, l = 10 um) in the source, and the mirror input has none. The copy then falls by about 4% from 0.5 to 2 uA, which cancels the bow to first order. The cap_cmim was reduced from 28.8 um to 27.4 um square to bring f at 0.4 V back to 250 kHz at tt.

With the real front end, `signoff sim signoff/kevco.toml osc_sweep --corner tt -j 1 --samples 0 --at vdd=1.2 --at temp=27` gives 0.19% of span at tt. The compensation tracks the switch slope only to first order, because the degeneration scales with gm/ID (about 1/T) while the threshold shift scales with T. The corner runs (`signoff sim signoff/kevco.toml osc_sweep --corner ss_cold -j 1 --samples 0`, and the same for ff_hot) confirm this. The residue ranges from 0.06% of span (ss_cold, 1.32 V, 0 C) to 0.57% (ff_hot, 1.08 V, 70 C). At 1.08 V and 0 C the transfer bends the other way (over-compensated), and at 1.08 V and 70 C it keeps part of the original bow.

The 2.6 kohm rppd was later replaced by a pMOS in triode, and the switches were widened to 2 um, so that the compensation follows temperature and supply (the design note on stretch linearity over temperature and supply).
