# Pin within spacing of a rail's via stack

## Symptom

The stock flow on the counter with window modes left two Metal3 spacing violations between clk and VDD at (1.06, 105.52) to (1.36, 105.94), and the detailed router's stubborn-tile iterations, each over a CPU-minute, did not clear them.

## Cause

The platform's Metal1 rails meet the core ring's left and right sides through via stacks from Metal1 to TopMetal1, which have pads on Metal3. The pins on the left and right edges are on Metal3 too, and with 24 pins the placer put clk beside the stack at the end of a VDD rail.

## Fix

flow/config.mk passes `-exclude left:* -exclude right:*` to place_pins, so the pins sit on Metal2 on the top and bottom edges, where no rail ends. The flow then routed with no violation, with a worst setup slack of 798.1808 ns at the slow corner and a worst hold slack of 0.1263 ns at the fast corner.
