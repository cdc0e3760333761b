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
