# Pivot order of the decks with the mapped counter

## Symptom

CI of commit af4c73f failed with exit code 1 after 4182 s. Its log was not kept, so which part failed is not known. In the CI rehearsal of commit 90b498e, on the same netlists, signoff's standby run at ff_hot with the kit's model took 28 minutes, against about 5 to 7 minutes at the other four corners. signoff gives a run 30 minutes, so that run had less than 2 minutes of margin. The counter wake run at ff_hot of the same rehearsal gave no value after about 30 minutes. A standby run at ff_hot that passes 30 minutes gives standby_current no value, and kevco_power.toml then ends SIGNOFF FAIL. That is the likeliest cause of the failure.

## Cause

The time went into factoring the matrix, not into extra time points. A copy of the ff_hot standby deck was cut to its first 4 us, with `rusage all`, one thread, and the kit's model loaded from the kit's .spiceinit. It took 491.5 CPU-s, of which 353.0 s was factoring, for 800 time points and 2,864 transient iterations. On ngspice's default two threads, the same copy spent 346.0 s in factoring at ff_hot and 22.6 s at ff_hot_wcs, for 800 and 799 time points and 2,864 and 2,855 iterations.

- With the processor's flush-to-zero and denormals-are-zero modes set in the ngspice process, factoring took 84.6 s. So many of the factors were denormal numbers, which this processor handles slowly.
- With the resistors alone at their wcs corner, factoring took 16.7 s, and with the HBT alone at wcs 24.1 s. With the capacitors alone at wcs it took 353.9 s.

ngspice's sparse solver picks its pivot order from the matrix's values, with a relative threshold pivrel of 1e-3 by default. The order that it picked at ff_hot filled the factors in, and the fill went denormal. A small change of the values gives another order, which is why a change of corner that touches no counter device removes the slowdown. The counter's 4,000 devices sit still behind the header at a few microvolts, so most of the matrix holds tiny conductances.

## What was tried

- KLU, whose ordering does not depend on the values, failed the standby run's operating point again at ss_cold: singular matrices at XRESTORER_MID of the core, at a noise node of a counter flip-flop and at kevco_temp's PG, through dynamic and true gmin stepping and source stepping. With `gshunt=1e-15` it failed the same way.
- pivrel=1e-2 made the ff_hot standby run take 6.7 minutes. But the tt and ss_cold standby runs and the tt and ss_cold counter wake runs were still running after 16 minutes, so they were stopped.

## Fix

benches/standby.sp and benches/counter_wake.sp set `.option pivrel=1e-4`. With the kit's model, in `signoff sim signoff/kevco_power.toml standby --corner CORNER` run at all five corners side by side with the three counter wake runs, the standby runs took 5.5 to 7.1 CPU-minutes. They gave the same figures as before to five digits: 20.645 nA at tt, 7.6607 at ss_cold, 7.7334 at ss_cold_bcs, 283.59 at ff_hot_wcs and 284.36 at ff_hot. The counter wake run at ff_hot ran through in 7.8 CPU-minutes with the figures of its stand-in, 0.0277 us and no stray output. The runs at tt and ss_cold still stop on clock edges after the release of PD. The stand-ins with the step-limited build gave their figures unchanged.

In the CI rehearsal of commit ea153bd, signoff's five standby runs took 4.9 to 6.6 minutes and the counter wake run at ff_hot 7.2 minutes, with the same figures. kevco_power.toml took 42.6 CPU-minutes there, against 100.1 at commit 90b498e (the cost table, section Power-down repairs: the second and third attempts at the bound).

The pivot order is chosen afresh from each netlist's values. So if any change to these two decks, to the counter or to the chain makes one of their runs much slower at one corner, look first at the factor time in `rusage all`.
