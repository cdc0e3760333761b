# Merged extraction of the drawn core

## Symptom

Magic extracts each ng=4 device of the core as four separate fingers, and it keeps the twelve dummies whose every terminal sits on one rail. Its netlist of kevco_osc_core holds 82 MOS fingers and 12 rail dummies where the schematic has 40 MOS devices. ngspice evaluates every device at every time point, so every deck that holds the extracted core paid for twice the devices. The channel windows, whose time points gather at the clock edges, and the 30 osc_sweep runs of kevco.toml set most of CI's time.

## Cause

The fingers are separate devices in Magic's netlist. LVS merges parallel devices and drops shorted dummies before it compares, so the match holds, but the simulation does not merge them.

## Fix

kevco/merge.py rewrites Magic's netlist. Fingers that share gate, bulk, model, length and finger width, and join the same two nets, become one device with w equal to the summed width, ng equal to the finger count, and the summed junction areas and perimeters of each net. A finger drawn with drain and source swapped adds its source area to the drain net and the other way round. Devices whose terminals all sit on one net are dropped, and every wiring capacitor is kept. `make layout` writes the result as build/extracted/kevco_osc_core_merged.spice, and kevco.toml names it as the core's `extracted` netlist, so signoff checks that it matches the schematic and holds at least half of Magic's capacitance before it simulates it. kevco_core.toml names it too, through its [vars] entry merged, and `make layout` extracts with `-D merged=`, which leaves the key empty so that signoff writes Magic's own netlist. LVS in kevco_core.toml still compares Magic's extraction of the GDS with the schematic, so the layout fault is caught as before. The runs limited by the kit's flip-flops (`make channel` and `make channel-check`) use the same file.

| Run at tt, 1.2 V, 27 C | Magic's netlist | Merged netlist |
|---|---|---|
| osc_sweep, CPU time | 120.6 CPU-s | 91.8 CPU-s |
| f at 0.4 V | 250.31 kHz | 250.14 kHz |
| Span | 189.00 kHz | 188.86 kHz |
| lin_pct | 0.295% | 0.289% |

Both runs were `signoff sim ... osc_sweep --corner tt -j 1 --samples 0 --at vdd=1.2 --at temp=27`, one on signoff/kevco.toml and one on a copy of it without the `extracted` key, side by side on this machine. The frequency moves by 0.07%, against a row margin of 30% at 0.4 V and 36% on the span.

The mismatch samples change too. The kit draws one threshold and one mobility offset for each device, with a sigma that scales as 1/sqrt(W L) of that device. Magic's netlist drew one for each finger, and the merged netlist draws one for the whole device. Both give the same sigma for the device's current, but the samples of a given seed are different, so the figures of osc_linearity_mismatch are new draws, not the old ones.

## Resistor bodies

Magic writes the body of every rppd segment as a net of its own, which no device and no port touches, with about 14 fF to the substrate for a 1 um by 96 um segment and an Rfloat of 1e15 ohm to ground. The kit's rppd model already holds the body's capacitance to its bulk terminal, half at each end: an AC run of one such segment with both ends at AC ground gave 6.79 fF from one end, so the segment holds about 13.6 fF in the model. The body nets therefore count that capacitance twice, on nets that load nothing else, and kevco/merge.py keeps them as Magic writes them.

A merged netlist without them was tried while the stops of the drawn chain were chased (the design note on those stops), and kept out. The ten bodies of kevco_vi hold 158 of the 170 fF that Magic finds in the block, so signoff refused that netlist as an extraction, in kevco_vi.toml and in kevco.toml alike, because it held under half of Magic's capacitance. Dropping them also removed none of the stops for a reason that could be named (the design note on those stops).
