# Timestep collapse in osc_sweep

## Symptom

With the signoff options alone (method=gear, reltol=1e-4), runs of osc_sweep stopped with "Timestep too small ... timestep = 6.25e-20" in about one input in five. The node that ngspice named changed from run to run (iin, src, inp, clk, pc, nb, xcore.xring.e1, xcore.xring.c4). Every failure that was traced sat on an FM edge, with the clock either high or low. Any such error voids the run, so no figure was printed.

The first full `signoff sim signoff/kevco.toml osc_sweep --corner tt` (all four supply and temperature ends and ten samples) lost 3 of 4 ends and all 10 samples this way.

## What was tried

Each candidate was run on decks cut from failing signoff runs (tt 0.35 V at 18.7 us, tt supply +10 mV at 58.4 us, ss_cold 0.25 V at 39.0 us).

| Change | Result |
|---|---|
| 20 fF wire load on CLK and RESET_B | passed one case, the others still failed |
| 20 fF on FM | passed one case, failed the supply case |
| abstol=1e-13 | passed one case, failed the supply case |
| itl4=100, maxord=2 | no change, the failure time repeated to six digits |
| Output inverter of the restorer at L = 0.5 um | no change |
| Flip-flop removed | passed, 2.5 times faster, but the flip-flop load is required |
| vntol=1e-7 | passed two cases, failed at ss_cold and twice more at tt |
| chgtol=1e-16 | passed, 2.3 times slower |
| trtol=1 | passed every case tried, 1.4 to 2 times slower |

The same decks also showed that the time of the first FM edge moves by up to 4 ns between step choices, against 0.05% of a period that a 0.2% linearity figure can stand.

## Fix

The bench sets `.option trtol=1 vntol=1e-7`. The CLK and RESET_B wire loads of 20 fF stay in the bench because they are realistic. The cause inside the models was not found. If the failure comes back, read the failing run.log for the time, cut a one-input deck from its run.sp, and compare the options in the table above.

## Recurrence on Magic's netlist

In a CI rehearsal at commit ea3e335, kevco_core.toml still simulated Magic's own netlist of the drawn core, and its ss_cold run of osc_sweep stopped at the 0.3 V input with "Timestep too small" at 19.24 us ("trouble with node xamp.cz"). Every osc_sweep run of kevco.toml on the merged netlist went through in the same rehearsal. A one-input deck cut from the failing run.sp repeated the failure in 11 s, and each of abstol=1e-13, a maximum step of 20 ns, a print step of 20 ns and chgtol=1e-16 let it through, so the failure again sits on one netlist's step choices. kevco_core.toml now simulates the merged netlist, as kevco.toml does (see the design note on the merged extraction), and `signoff sim signoff/kevco_core.toml osc_sweep` then went through at all five corners. The deck's options were left as they were, because a change to them moves the step choices of all 35 osc_sweep runs and of the model's block runs.
