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

## Chains of rppd segments in the loop mode's blocks

kevco_loop draws its 0.6 VDD divider as 32 and 48 segments of 71.9 um and Rs as 20 segments of 71 um, kevco_steer its DAC divider as 16 segments of 389 um and kevco_gm its degeneration as six of 109 um, so that each string fits beside the devices. Each segment is one r3_cmc device of the kit's rppd with a thermal node of its own. The first 40 us of the tt channel window at 0.25 V, cut from a CI rehearsal's run and run with the step-limited build, took 67.3 CPU-s with kevco_loop's 101 segments against 59.3 CPU-s with its four long resistors, 13.5% more, on the same 9,394 against 9,406 time points. Every channel deck would have paid that.

kevco/merge.py therefore joins, with `--join`, each chain of segments of one width and bulk whose strap nets touch the ends of exactly two segments and nothing but wiring capacitors. The joined device has the summed length plus the length of the two segment ends that each strap removes (rzspec / rsh, 0.135 um at the typical 260 ohm a square), so it has the chain's resistance at the typical sheet resistance. Each strap's capacitors move to the nearer end of its chain, and a capacitor that then joins a net to itself is dropped. The Makefile joins only kevco_loop, kevco_steer and kevco_gm. The open chain's four blocks keep the netlists that their rows were signed off on, because any change of those netlists moves where the kit's model stops.

An .op of a 32-segment chain of 0.5 um by 71.875 um against the joined device of 2308.35 um, at res_typ, res_wcs and res_bcs and at 0 C and 70 C, gave currents that differ by -0.041% to +0.062%, because the ends follow the corner and the temperature apart from the sheet. Both halves of each divider are made of segments of one length, so the error is the same fraction in both and the divider's ratio holds. Rs sets only the smoothing pole, which moves by as much.

## Device names

signoff's extraction keeps the schematic's net names, and kevco/merge.py, with `--schematic`, names each merged MOS device as the one device of the block's schematic that has its model, width, length, gate, bulk and pair of drain and source nets. Where two schematic devices share all of these, neither name is used. The names change no number of the simulation, since ngspice orders devices and nodes as the netlist lists them, and the open chain's four merged netlists differ from those of commit ed0f1a7 only in the names and the title line. With the names, the loop mode's start-up deck reads the currents of the DAC's copy XM3 and of the sink mirror's XN4 on the extraction as on the schematic.
