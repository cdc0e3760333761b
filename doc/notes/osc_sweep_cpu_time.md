# osc_sweep over its CPU budget

## Symptom

A full osc_sweep run cost 10.5 CPU-minutes at tt, 1.2 V and 27 C, and 8 to 10 at the other corner ends, against a budget of 2.5. osc_sweep runs 22 times in CI (12 corner ends and 10 mismatch samples), so it alone took about 200 CPU-minutes.

## Cause

The sample flip-flop on FM was clocked at 1 MHz, and ngspice takes about a hundred time points at each clock edge against some tens at each edge of the slow ring. On a 55 us cut of the bench, the core alone ran in 9 s, the core with a flip-flop whose clock was held took 9.4 s, and the clocked flip-flop raised it to 25 s. The stop time of each input also allowed for the slowest corner end, 1 us + 15 us / VIN, so the tt run simulated about 9.5 periods an input where 6.4 are needed (six periods timed from the first rising edge, which comes about 0.4 periods after EN).

## Fix

The flip-flop's clock is held high, so its D input loads FM as in the channel while its master latch stays closed. That alone took the tt run to 4.9 CPU-minutes. Each input then pauses at the first two rising edges of FM (`stop when` and `resume`), takes the period from them and stops 6.3 periods after the first edge. The stop time of 1 us + 15 us / VIN stays as the bound that voids a ring that runs too slow. The tt run then costs 2.0 CPU-minutes, and its frequency at 0.1 V moved by 0.01% against the run that simulated to the full stop time. The two supply steps, which feed no row, run only in the nominal run and in the first mismatch sample, because the deck skips them where the seed is above 1.

| Change | CPU time at tt, 1.2 V, 27 C |
|---|---|
| clocked flip-flop, full stop time | 10.5 min |
| clock held high | 4.9 min |
| clock held high, stop 6.3 periods after the first edge | 2.0 min |

Each figure is the user time of `signoff sim signoff/kevco.toml osc_sweep --corner tt -j 1 --samples 0 --at vdd=1.2 --at temp=27`, with other runs sharing the machine.

## Tried and dropped

- reltol=1e-3 in the deck cut the 0.1 V input from 24.6 to 18.8 CPU-s and moved its frequency by 0.005%, but the whole run then stopped with "Timestep too small" at 22.5 us of the 0.25 V input ("trouble with node inp"). The kit's compiled PSP model, which signoff loads, has no step limiting, so a looser tolerance lets a Newton iterate run away. The deck keeps reltol=1e-4.
- Without vntol=1e-7 the 0.1 V input took 34 CPU-s against 24.6, and with the default trtol as well it stopped with "Timestep too small" at 135 us ("trouble with node xcore.xring.d2").
- A maximum step of 200 ns, 500 ns or 1 us made the 0.1 V input slower (29 to 36 CPU-s) and moved its frequency by 0.01%.

Note that `signoff sim signoff/kevco.toml osc_sweep --corner tt` runs every row's supply and temperature ends and the ten mismatch samples on all cores. While you design, add `-j 1 --samples 0 --at vdd=1.2 --at temp=27` to get the single tt run.

## Integration settings, tried for the CI budget

osc_sweep runs about 45 times in a CI run (the 30 runs of kevco.toml, the 5 of kevco_core.toml and the block runs of the model), so its integration settings were priced again. Each figure below is one case of the deck (case 4, 0.25 V at tt, or case 7, 0.4 V at ss_cold_bcs) with the kit's PSP build, run by hand beside its reference on the machine of the cost table. The frequency that gear reaches as trtol falls to 0 is about 154.81 kHz at tt and 371.77 kHz at ss_cold_bcs, extrapolated from trtol = 1, 0.5 and 0.25.

| Setting | Time points at tt | Frequency at tt | Time points at ss_cold_bcs | Frequency at ss_cold_bcs |
|---|---|---|---|---|
| gear, trtol=1 (the deck's) | 5,196 | 154.740 kHz | 4,415 | 371.727 kHz |
| gear, trtol=2 | 4,284 | 154.682 kHz | 3,703 | 371.686 kHz |
| gear, trtol=3 | 3,812 | 154.642 kHz | 3,253 | 371.669 kHz |
| gear, trtol=7 | 2,917 | 154.496 kHz | | |
| trap, trtol=1 | 3,933 | 154.784 kHz | 3,365 | 371.760 kHz |
| trap, trtol=3 | 2,731 | 154.732 kHz | 2,373 | 371.730 kHz |
| gear, trtol=1, chgtol=1e-12 | | 154.501 kHz, 56.6 against 134.0 CPU-s for the whole run | | |

A looser setting times the single case as well as the deck's own, but the whole runs did not hold. With trap at trtol=3, signoff's osc_sweep of kevco_core.toml stopped with "Timestep too small" at 4 of its 5 corners (at tt at 43.1 us, "trouble with node xcore.xmirror_x1"). With gear at trtol=2, it stopped at ss_cold ("trouble with node inp" at 25.1 us). chgtol=1e-13 stopped the whole run at tt at 11.1 us, and chgtol=1e-12 lowered the frequency by 0.13% and raised the tt deviation from the best-fit line from 0.289% to 0.323% of span, more than a tenth of the row's margin. The kit's compiled PSP model has no step limiting, so each change of the step sequence moves where a Newton iterate runs away. The deck keeps gear, trtol=1 and vntol=1e-7. maxord=3, 4 or 6 changed no time point of the tt case.
