# Idle-core look of the stand-in check

## Symptom

In the CI rehearsal of commit d129a3e, `make channel-check` ran one run at a time for the first 25 minutes of the parts, while signoff's configurations ran only 2 to 6 runs on the 8 cores from the 15th minute to the 30th, and its last run, the reset-pulse window, ran alone for its last 3 minutes. The run took 54.7 minutes. The second attempt at the simulation time budget, commit fc2f0ac, let `make channel-check` start one more run whenever the machine had left a whole core idle over its 5 s poll (idle and iowait time from /proc/stat). That run took 59.0 minutes and 406.7 CPU-minutes, against 343.7 before, and the 211 signoff runs that both rehearsals ran took 30.5% more CPU time.

## Cause

The 5 s look found idle cores at the start of the parts, before signoff's configurations had started their runs, and in the seconds between two of their runs. `make channel-check` took them, and signoff then started its own runs as its jobs allowed, so 9 to 10 runs shared the 8 cores from the 6th minute to the 21st, where before had run 8 to 9. The machine also ran slower through the evening: the same 14 osc_sweep runs at tt, four at a time with nothing else running, took 38.0 CPU-s a run after the second attempt and 42.5 after the third, an hour later. The rehearsals cannot tell how much of the 30.5% was the oversubscription and how much the machine.

## Fix

The look spans a minute since the last start, or since the last look that found less than one core idle, so that a start-up or a gap between two of signoff's runs does not count. In the third attempt, commit e1a215a, no more runs ran than there were cores, 4 runs started on idle cores, and the same signoff runs took 15.8% more CPU time than before, on a machine that the probe found 11.7% slower. `make channel-check` still runs one loop window at a time for its first 25 minutes, because only handed and idle cores add to its one job; the cost table, section "Power-down: the second and third attempts at the bound", has the figures.
