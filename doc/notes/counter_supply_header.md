# The counter's supply header

## Symptom

With the clock gated and PD high, the mapped counter on transistors leaked 41.6 nA at tt, 3.3 nA at ss_cold and 1214.5 nA at ff_hot (a 20 us transient of build/netlist/kevco_decimator.spice alone, with the kit's model, before the counter was split into its two modules). Beside the chain's 10.78 nA at tt (the CI rehearsal at commit 2ed0ec7), that breaks standby_current_tt, and at ff_hot the counter alone breaks standby_current. So PD cuts the counter's supply, as the plan's fallback gives.

The first header, a 16 um by 0.13 um pMOS with nothing else on the gated rail, let the rail fall to 1.047 V at tt on clock edges, 153 mV under VDD. A 64 um header still let it fall by 77 mV at tt, 61 mV at ss_cold and 102 mV at ff_hot. Each run is the counter's wake deck, the counter running on its gated rail for six clocks after the release of PD.

## Cause

The dips come on the gated clock's edges, deepest on its falling edges, and on its rising edges the rail overshoots VDD (1.215 V at tt). The clock net, driven from VDD, couples into the rail through the cells, and the flip-flops' clock inverters draw their charge from the rail within tens of picoseconds. That charge comes from the rail's own capacitance, faster than any header can refill it, so a wider header helps little.

## Fix

Decoupling on the rail carries each edge, and a small header refills it between edges. With a 4 um header the rail fell by 57, 44 and 89 mV at tt, ss_cold and ff_hot with 7.5 pF, and by 42, 32 and 68 mV with 11.25 pF, still 5.2% at ff_hot. With 15 pF of cap_cmim in four plates it falls by 55 mV at ff_hot, 4.2% of VDD, and comes within 5% of VDD 28 ns after PD falls there, long before the release of PD clears the counter two clocks later. An 8 um header with the same 15 pF gave 32, 24 and 53 mV, but with it the kit's model stopped signoff's standby run at tt as PD rose, where the 4 um header's run went through at every corner, and a weaker XCD (0.15 um by 1 um) left the rail at 178 mV 1 us after PD rose. Each droop figure is the counter's wake deck with the step-limited build, on the schematic chain for the 16 um and 64 um headers and for 7.5 pF, and on the merged extraction of the drawn blocks for the rest.

The header first sat in kevco_channel, where it cost nothing measurable on the open-mode window at tt and 0.25 V (636.6 against 643.1 CPU-s, two runs a side with the step-limited build, each counting 79). It sits in the counter's transistor view, circuits/kevco_decimator.spice, instead. The channel decks co-simulate the counter, which draws no current from any rail, so there the header has nothing to supply, and every channel deck keeps the netlist on which its rows and the kit's model's stops were read. The standby deck and the counter's wake deck include the transistor view with the mapped cells.

## Where the kit's model stops

With the kit's model the counter's wake deck stopped with "Timestep too small" at 0.3006 us at tt, as PD rose and XCD emptied the rail, and at 7.5006 us at ss_cold, on a clock edge after the release. At ff_hot it went through and met both rows. With the 64 um header and no decoupling it had stopped at 5.7006 us at tt and ff_hot, as the header filled the rail, and its operating point had failed at ss_cold. Both rows are pending with reasons that start with 'tool:', and `make channel-check` runs the deck at its three corners with the step-limited build.
