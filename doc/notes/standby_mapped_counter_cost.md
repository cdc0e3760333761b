# Cost of the standby run with the mapped counter

## Symptom

With the mapped counter on transistors beside the chain, the standby deck took about 11 minutes a corner where it had taken 20 to 25 CPU-s with the counter co-simulated. The counter adds about 4,000 PSP devices to the chain's 350 or so, and every one of them is evaluated at every time point, although the whole counter sits still behind its header. A copy of the deck cut to its first 4 us, with `rusage all`, at tt with the kit's model on the schematic chain, took 207.3 CPU-s for 633 accepted time points: 104.6 s in loading the devices and 75.1 s in factoring the matrix with ngspice's default sparse solver.

## What was tried

KLU in place of the sparse solver took the same 4 us copy to 103.5 CPU-s, with the matrix factored in 3.5 s, and gave the same mean current to six digits (104.061 nA over its last 2 us). On the open-mode window at tt and 0.25 V, with the step-limited build on the drawn chain, KLU in the channel fixture took the window from 671.3 and 680.0 CPU-s to 633.9 and 643.9 CPU-s, two runs each side by side, with the count of 79 in all four.

KLU broke the operating point at ss_cold. On the drawn chain with the mapped counter, the kit's model ran dynamic and true gmin stepping into singular matrices (a PSP noise node of one of the counter's flip-flops, kevco_temp's PG and the op-amp's D2 at the steps), source stepping failed and the transient operating point failed too, at ss_cold and at ss_cold_bcs. The same deck with the sparse solver converged by dynamic gmin stepping in 101.6 CPU-s. The channel decks' operating points at ss_cold were never run with KLU, and a failed operating point there would void a row that signoff judges today, so KLU is in no deck.

The first standby runs with the counter on transistors let the gated clock reach the counter until PD rose at 1 us, and at ss_cold the kit's model stopped the run with "Timestep too small" at 0.5006 us, the first clock edge.

## Fix

The deck keeps the sparse solver, and its run is shorter. PD rises at 0.3 us, before CLK's first edge, so that no edge ever reaches the counter's flip-flops, and the mean runs from 11 us to 21 us, 10.7 us after PD rises, instead of from 21 us to 41 us. The chain's settling after PD rises can only make the shorter lead read high. The counter's wake deck starts the same way.
