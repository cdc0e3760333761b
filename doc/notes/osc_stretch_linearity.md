# Stretch linearity over temperature and supply

## Symptom

The drawn chain met osc_linearity (1% of span) but missed its stretch row of 0.5% at one end. osc_sweep of signoff/kevco.toml gave 0.6834% at ff_hot, 1.08 V, 70 C in the CI rehearsal at commit af407b1, and the residue ran from 0.0289% (ss_cold, 1.32 V, 0 C) to that figure. The ends did not share one shape. Most were convex, with both ends of the sweep above the best-fit line, while ss_cold and ss_cold_bcs at 1.08 V and 0 C were concave, with the 0.4 V point pulled down most (-0.470% at ss_cold_bcs).

## Cause

The bow was taken apart at the two ends that the issue names, on the schematic chain with the kit's model. Each run below is a scratch deck made from osc_sweep's deck as signoff writes it, timing three periods instead of six, with parts of the ring replaced by behavioural current sources. An ideal source or sink is a B source that carries the follower's current and turns off within 20 mV of its rail. These decks are not part of the project. Each figure is the seven-point deviation from the best-fit line, with a plus sign for a convex bow.

| Run | ff_hot, 1.08 V, 70 C | ss_cold, 1.32 V, 0 C |
|---|---|---|
| Ideal sources and sinks, so only the switches, caps and restorer of the ring | +1.20% | +0.86% |
| Real sinks, ideal sources | +0.58% | +0.16% |
| Real sources, ideal sinks | +1.26% | +0.70% |
| Every device real (osc_sweep, schematic at ff_hot, and the extracted chain at af407b1 at ss_cold) | +0.66% | +0.03% |

The terms add within 0.05% of span.

- **Switch thresholds.** The ring alone bows by 1.20% and 0.86%. A stage answers once the switch on the far side starves below the stage current, and that gate voltage moves with the log of the current, so the swing that each node needs shrinks as the current grows. The shift scales with n UT and the swing with VDD, which is why the bow is largest hot and at 1.08 V.
- **Sinks' output conductance.** The sinks take -0.63% and -0.70% off. A DC run of the mirror with one copy held at VDD / 2 shows the sink current against the follower's falling from 1.167 to 1.010 over the input range at ff_hot, 1.08 V, 70 C, and from 1.179 to 1.013 at ss_cold, 1.32 V, 0 C. A sink at a node well above its diode's VDS carries more current at low current, where DIBL acts on a device in deeper weak inversion, and at 1.32 V the node swings over a wider VDS.
- **Mirror's copy against current.** The 2.6 kohm degeneration made the ring source's copy fall from 0.968 to 0.916 of the follower current at ff_hot, 1.08 V, 70 C, and from 0.961 to 0.901 at ss_cold, 1.32 V, 0 C. Its effect scales as R I / (n UT), so it weakens hot, as the threshold term grows.
- **Sources' sag near the end of each swing.** With the degeneration included, the real sources changed the bow by only +0.05% at ff_hot, 1.08 V, 70 C and -0.17% at ss_cold, 1.32 V, 0 C, so near the end of each rising swing the sources' sag cancelled most of the degeneration hot at 1.08 V.
- **Restorer's threshold.** The ring node's own crossings gave the same frequency as FM within 0.07% at 0.1 and 0.4 V at both ends of the probe runs below, because the restorer adds a fixed delay to every edge. It adds no term.

At ss_cold_bcs, 1.08 V, 0 C the top of the sweep was compressed by the switch itself. A probe run of that end at 0.4 V found the stage's cascode with 34 mV across it while its node rose through 0.2 V, because the previous node was still at 0.32 V and the 1 um pMOS switch could not pass the stage current with its gate there. At 0.1 V the cascode still had 193 mV at the same point. The switch therefore cut the charging current only at high currents, on slow MOS at low supply.

The compensation must therefore grow hot and fall at high supply, as the threshold term does. A fixed rppd's effect falls hot as 1/T and does not follow the supply.

## Fix

Two changes were made together, in one attempt.

1. The ring's switches are 2 um wide in two fingers, up from 1 um. They no longer limit the stage current at ss_cold_bcs, 1.08 V, and the threshold term shrinks, because each switch sits deeper in weak inversion at high current.
2. The degeneration of each ring source and of the NB leg is a pMOS in triode (4.3 um by 1 um, gate at VSS), in place of the 2.6 kohm rppd. Its resistance is 3.3 kohm at tt, 1.2 V, 27 C in a DC run of one device at 5 mV. It rises 18% from 0 to 70 C, as mobility falls, and falls 18% from 1.08 to 1.32 V, as its overdrive grows. Its effect on the copy, R I / (n UT), therefore falls by only 6% from 0 to 70 C where an rppd's fell by 19%, and it weakens at high supply, where the threshold term is smaller.

The wider switches and the triode lowered the frequency by 3 to 6%, so each stage's cap_cmim is 26.4 um square instead of 27.4 um, which keeps osc_span's margin at ff_hot_wcs.

### Choosing the sizes

Scratch runs of the same deck at five inputs and four ends chose the sizes. Each figure is the five-point deviation from the best-fit line, signed as above.

| Variant | ff_hot, 1.08 V, 70 C | ss_cold_bcs, 1.08 V, 0 C | ff_hot_wcs, 1.32 V, 0 C | ss_cold, 1.32 V, 0 C |
|---|---|---|---|---|
| As drawn at af407b1 | +0.594 | -0.395 | -0.040 | +0.014 |
| Switches 2 um wide | +0.453 | +0.089 | -0.158 | -0.092 |
| Switches 3 um wide | +0.374 | +0.307 | -0.215 | -0.141 |
| Switches 1 um by 0.25 um, triode 4.9 um | +0.308 | -0.564 | +0.021 | +0.064 |
| rppd of 4 kohm, switches 1 um | +0.344 | -0.579 | -0.332 | -0.284 |
| Switches 2 um, triode 4.9 um | +0.262 | -0.122 | -0.062 | +0.020 |
| Switches 2 um, triode 4.2 um | +0.168 | -0.206 | -0.142 | -0.095 |

Shorter switches did not lift the compression at ss_cold_bcs, and wider ones than 2 um pushed the cold ends at 1.32 V concave. A larger rppd moved every end down by a similar amount, so it could not close the spread between the hot and the cold ends.

## Attempt 1

The switches at 2 um, the triode at 4.3 um and the caps at 26.7 um. `signoff sim signoff/kevco.toml osc_sweep --schematic --samples 0` at all five corners and four ends gave the figures below. The span at ff_hot_wcs, 1.32 V, 70 C came to 125.18 kHz on the schematic, against 125.46 kHz on the extracted chain before, so the caps were then trimmed to 26.4 um to keep that margin on the extracted chain. The trim scales every frequency alike and does not move the bow.

| Corner | 1.08 V, 0 C | 1.08 V, 70 C | 1.32 V, 0 C | 1.32 V, 70 C |
|---|---|---|---|---|
| tt | 0.0387% | 0.1366% | 0.0746% | 0.0379% |
| ss_cold | 0.1904% | 0.0157% | 0.0865% | 0.0186% |
| ff_hot | 0.1172% | 0.2233% | 0.0532% | 0.0652% |
| ss_cold_bcs | 0.2245% | 0.0742% | 0.0244% | 0.1116% |
| ff_hot_wcs | 0.0119% | 0.0920% | 0.1438% | 0.0852% |

The worst end was 0.2245% at ss_cold_bcs, 1.08 V, 0 C, and the next 0.2233% at ff_hot, 1.08 V, 70 C.

With the caps at 26.4 um, the core was redrawn (layout/kevco_osc_core.py, with zero DRC errors and an LVS match), and `signoff sim signoff/kevco.toml osc_sweep startup_core -j 5` ran on the merged extraction of all four blocks. It gave:

| Corner | 1.08 V, 0 C | 1.08 V, 70 C | 1.32 V, 0 C | 1.32 V, 70 C |
|---|---|---|---|---|
| tt | 0.0519% | 0.1636% | 0.0582% | 0.0557% |
| ss_cold | 0.1848% | 0.0290% | 0.0715% | 0.0276% |
| ff_hot | 0.1394% | 0.2541% | 0.0324% | 0.0903% |
| ss_cold_bcs | 0.2187% | 0.0969% | 0.0391% | 0.1342% |
| ff_hot_wcs | 0.0290% | 0.1163% | 0.1266% | 0.0627% |

| Row | Before (af407b1, CI rehearsal) | After (attempt 1, extracted chain) | Limit |
|---|---|---|---|
| osc_linearity and osc_linearity_stretch | 0.6834% at ff_hot, 1.08 V, 70 C | 0.2541% at ff_hot, 1.08 V, 70 C | 1% and 0.5% |
| osc_linearity_mismatch | 0.3271% | 0.0884% | 1% |
| osc_fmax | 371.73 kHz | 374.02 kHz | at most 400 kHz |
| osc_span | 125.46 kHz | 125.83 kHz | at least 120 kHz |

The stretch row is met at every corner and end with the first attempt, within the aim of 0.35%, so its pending row is removed. ff_hot at 1.08 V and 70 C is still the worst end, since the triode's effect still falls a little hot, and ss_cold_bcs at 1.08 V and 0 C comes next. The supply sensitivity at 0.25 V moved toward that of 1/VDD, from -98 to -132 %/V over every end at af407b1 to -90 to -121 %/V in this run.

signoff's own start-up runs at ss_cold_bcs with the 10 us ramp then stopped with the kit's model, which the schematic chain and the step-limited build had gone through. That row is pending with a 'tool:' reason, and `make channel-check` stands in for it (the design note on the kit-model stops on the drawn chain).

## What the compensation costs

The triode's resistance rises with temperature, so the copy falls further hot over the whole range, and the gain now falls with temperature faster than before. In the CI rehearsal at commit e5f04a2 the 256-clock gain's temperature coefficient was -610 ppm/K at tt and 1.08 V and -599 ppm/K at 1.32 V, against -165 and -216 ppm/K in the rehearsal at af407b1, and -437 to -666 ppm/K over every corner and supply end. After a two-point calibration at 27 C, a move to 70 C therefore leaves up to 2.46 counts across the span (0.146 pH at ff_hot_wcs, 1.08 V), against 1.04 counts before, while the bow's residue fell from 0.91 to 0.32 counts. No row of the specification bounds the gain's drift, and the datasheet's calibration table gives it, so that the system can calibrate near its working temperature or correct the drift from a temperature reading.
