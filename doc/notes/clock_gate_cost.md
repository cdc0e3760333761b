# Cost of a latched clock gate

## Symptom

The first power-down netlist put the kit's latched clock gate sg13g2_lgcp_1 ahead of the clock buffer. Priced side by side on one open-mode window (`python -m kevco.channel --corner tt --vin 0.25`, the step-limited build, at commit 79286d9 and on the working tree, at the same time on the cost table's machine), the window took 590.0 CPU-s against 433.1 CPU-s before, 1.36 times, and a second pair gave 580.4 against 430.6 CPU-s. Both counted 79. At that rate every channel deck of CI would have grown by about a third and taken CI past the simulation time budget.

## Cause

The gate holds 20 MOS devices, a latch and two clock inverters that switch at every clock edge, so it adds device evaluations at every time point and Newton iterations at every edge. Two variants of the same window in the same batch split the rise: the blocks' power-down devices alone, with the old clock buffer and PD tied low, took 464.2 CPU-s (1.078 times), and an sg13g2_and2_2 in the clock buffer's place with PD's buffer and inverter took 480.0 CPU-s (1.115 times). The latch and its inverters therefore cost about a quarter of a window by themselves.

## Fix

The clock gate is an sg13g2_and2_2 where the clock buffer was. It is safe without the latch, because every flip-flop behind it is in reset or holds its state when PD changes: PD's rise can only cut a high phase short, and PD's fall, which can give a late or runt rising edge, finds RUN low, so the two flip-flops are held in reset, and every flip-flop of the counter has its input equal to its output but the first stages of its two synchronizers. The logic bench and the model gate their clocks the same way and count the late edge as the counter's first. The gate also removed the latch's share of the standby current: `signoff sim signoff/kevco_power.toml standby` gave 22.8 nA at tt with the latched gate and 10.4 nA with the AND gate.
