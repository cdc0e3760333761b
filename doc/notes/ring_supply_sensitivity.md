# Ring supply sensitivity

## Symptom

The transfer was first stated as f proportional to VIN / (R C VDD). The ring's frequency falls faster with supply than that. osc_sweep's supply steps of ±10 mV at 0.25 V gave -98 to -118 %/V at the five corners' own supplies, and -98 to -132 %/V over every supply and temperature end, in the CI rehearsal at commit 51be33c, against -76 to -93 %/V for 1/VDD at 1.32 and 1.08 V. The ring also runs faster on slow MOS, so the MOS corner sets the gain as well as R, C and VDD.

## Cause

benches/ring_supply.sp runs the schematic chain at 0.25 V and steps VDD over 1.08, 1.2 and 1.32 V. It reads stage 2 as its node n2 rises and stage 3 answers. You can run it with `build/venv/bin/python -m kevco.spice benches/ring_supply.sp --corner tt --model kit`. These figures come from that run at tt, with the kit's PSP build.

| VDD | f | n2 when n3 crosses mid-rail, rising and falling | Cascode VSD at that point | Source current at that point, against its flat part |
|---|---|---|---|---|
| 1.08 V | 182.3 kHz | 0.998 V and 8.5 mV | 9.6 mV | 0.916 |
| 1.2 V | 157.2 kHz | 1.126 V and 3.9 mV | 8.0 mV | 0.886 |
| 1.32 V | 137.9 kHz | 1.254 V and 1.7 mV | 6.5 mV | 0.831 |

Two effects add up.

- The next stage answers only when a node is within about 80 mV of the far rail, not at mid-rail. Both switches of the next stage carry the same starved current, so its output moves only once the switch on the far side turns off. Each node therefore swings nearly the whole supply, and the mean swing grows from 1.035 V to 1.286 V over the step. This alone gives -90 %/V at 1.2 V.
- The source current sags near the end of each rising swing, where the cascode's drain follows the node up to within 6.5 to 9.6 mV of its source. The sag grows with supply, from 8% at 1.08 V to 17% at 1.32 V, so the ring slows further at the high end.

Together they give -118 %/V at tt, where osc_sweep on the extracted core gives -117 %/V. The same deck at ss_cold and ff_hot gives -115 %/V at both, with the sag growing from 9% to 14% and from 12% to 22% over the step.

The MOS corner's own effect was not taken apart in this run. With bcs resistors and capacitors at 1.08 V and 0 C, osc_sweep of kevco.toml gave 371.7 kHz at 0.4 V on ss MOS and 348.6 kHz on ff MOS, in the CI rehearsal at commit 51be33c.

## Fix

Nothing in the circuit was changed, because the system's two-point buffer calibration removes the gain at its own supply. The README and the datasheet give the measured dependence, and the datasheet's supply-noise budget uses osc_sweep's measured sensitivity, not 1/VDD.
