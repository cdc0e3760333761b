# Control-current noise estimate

The ring is charged by the mirror's five sources and discharged by its five sinks, so the noise that moves its frequency is the noise in those currents, not in the follower's drain. benches/control_noise.sp holds the ring with EN low and runs three .noise analyses from the sensor source Vsensor over the signal band, from 4 Hz (the lowest bin of a 2^18-clock record) to 1 kHz:

| Output | What it gives |
|---|---|
| Follower drain current, through a 0 V source and a 1 V/A CCVS | The V-I transconductance (the gain at 4 Hz) and the follower's own figure |
| PB, the ring sources' gate line | The noise that every ring source receives from the mirror input |
| NB, the ring sinks' gate line (v(xcore.nb)) | The noise that every ring sink receives |

NB is set by the mirror's nMOS leg (XR2, XM3 and XM4 into the diode XM5), which is built as a ring source. Its input-referred noise therefore holds the sensor resistor, the op-amp, the follower and its resistor, the mirror input, the replica leg and the sink diode. It is the larger of the two gate lines, and the model takes it for the control current. Each output is referred to the input through its own gain from Vsensor, and the in-band rms of NB's input-referred noise, multiplied by the V-I transconductance, is printed as control_band_rms. The model adds that current divided by the same transconductance to its input (v = vin + current_noise / TRANSCONDUCTANCE), so it carries NB's input-referred noise with its flicker shape. kevco.model fits S(f) = S_w + K / f through NB's densities at 4 Hz and 1 kHz (control_density), and it refuses a fit whose power from 4 Hz to 1 kHz misses control_band_rms by more than 1 dB or whose S_w or K is negative. The model's noise source, kevco_control_noise in model/kevco_channel_model.sv, draws the white part once a clock and makes the flicker part from 13 seeded first-order sections with corners half a decade apart from 0.01 Hz to 10 kHz, each started from its own stationary distribution. Below 4 Hz the shape is an extrapolation of the .noise fit, because the deck's analyses start at 4 Hz, and the resolution of the longer window modes depends on it.

The deck prints these lines, and the model reads the first four and control_density:

| Line | Content |
|---|---|
| control_band | Band edges in Hz |
| control_current | Follower current in A |
| control_transconductance | V-I transconductance in A/V |
| control_band_rms | NB's input-referred in-band rms, as a control current in A |
| control_follower_rms | In-band rms of the follower's drain current in A |
| control_source_rms | PB's input-referred in-band rms, as a control current in A |
| control_nb_rms | In-band rms of NB itself in V |
| control_density | NB's input-referred density at 4 Hz and at 1 kHz, as a control current in A/rtHz |

NB is a net of the core's own cell in both the schematic and the extracted netlist, so the deck runs unchanged on the drawn core.

## Figures

These come from the block runs of `signoff sim signoff/kevco.toml snr --corner CORNER -j 1` on 776d772 with this deck and the SNR's noise sum from 4 Hz, with the core extracted by signoff from the layout, at 0.25 V:

| Corner | Control current | Transconductance | Follower | Sources (PB) | Sinks (NB), the model's figure | NB density at 4 Hz and 1 kHz |
|---|---|---|---|---|---|---|
| tt | 1.263 uA | 5.051 uA/V | 106.1 pA rms | 175.9 pA rms | 304.1 pA rms | 64.7 and 4.59 pA/rtHz |
| ss_cold | 1.153 uA | 4.613 uA/V | 95.3 pA rms | 167.4 pA rms | 296.4 pA rms | 63.1 and 4.46 pA/rtHz |
| ff_hot | 1.392 uA | 5.566 uA/V | 121.6 pA rms | 187.3 pA rms | 311.0 pA rms | 66.0 and 4.72 pA/rtHz |

At tt, 304.1 pA rms is 60.2 uV rms at the input, and NB itself carries 12.7 uV rms. The same runs gave snr_db of 62.46 (tt), 65.18 (ss_cold) and 65.46 (ff_hot), against 50 dB, with the model of that commit. With the model that times its FM edges, the CI rehearsal at commit 51be33c gave the same noise figures and snr_db of 63.60 (tt), 64.89 (ss_cold) and 64.99 (ff_hot).

With the flicker fit, `signoff sim signoff/kevco.toml snr --corner tt -j 1` on commit fda37ee gave these figures at tt. Its block runs gave the same control-current figures as above.

| Figure | Value |
|---|---|
| S_w | (2.089 pA/rtHz)^2 |
| K | 1.671e-20 A^2 |
| 1/f corner, K / S_w | 3.83 kHz |
| Fit's power from 4 Hz to 1 kHz against control_band_rms | +0.19 dB |
| snr_db | 60.34 |
| sndr_db | 45.47 |
| count_snr_db | 45.59 |

The snr_db of 60.34 is 3.05 dB below the 63.39 dB that the white spread gave in the rehearsal at commit 730b638, although the fit holds the band's power within 0.19 dB.

Flicker noise dominates the band. A scratch run of the deck at tt on the schematic core, with the per-device totals of the NB analysis printed, split the 60.2 uV as follows (the terms add as powers):

| Source | Input-referred, 4 Hz to 1 kHz |
|---|---|
| Sink diode XM5 (4 um by 4 um) | 40.9 uV rms |
| Replica leg XM3, XR2 and XM4 | 27.5 uV rms |
| Mirror input XM1 | 27.4 uV rms |
| Op-amp | 20.6 uV rms |
| Sensor resistor | 3.9 uV rms |
| V-I resistor | 1.7 uV rms |
| Everything else | under 1 uV rms |

The sink diode, with a sixth of the pMOS gate area, is the largest term, so you should enlarge XM5 and the ring sinks together if the SNR ever needs the margin. Before relying on the kit's rppd for thermal noise, the V-I's eight 25 kohm segments alone (198 kohm at tt, 0.25 V across them) were run through .noise with the kit's build. They gave 0.290 pA/rtHz from 1 kHz to 10 kHz, against sqrt(4 k T / R) = 0.288 pA/rtHz.

With the op-amp's input pair left at the kit's default size (the planted fault on model_snr), the deck gives 3.27 nA rms at tt and 2.89 nA rms at ss_cold on the schematic core. The op-amp then dominates every output, so the figure is within 1% of the follower's.

## What the estimate leaves out

The figure is an estimate, because the ring is held and ngspice has no periodic noise analysis. Three things are not in it:

- The ring's own devices. While the ring is held its sources and sinks carry no current, so their own noise does not appear. Each source and sink modulates only its own stage's edge, and the ten are independent, so their part of the period's noise is about a tenth of one device's in power.
- Cyclostationary folding. Each source and sink conducts only during its own edges, so its noise is sampled at the ring frequency, and noise near multiples of that frequency folds into the band.
- The split of the period between the two currents. The sources set the rising edges and the sinks the falling ones, while the model takes the sinks' figure for the whole period. If both halves weigh equally and the noise common to PB and NB is coherent, the figure at tt would be about 42.6 uV rms at the input, about 3 dB below the model's. That difference stands in for the ring's own devices.
