# signoff's channel runs timed out beside channel-check

## Symptom

In the CI rehearsal at commit b03668e, signoff's own channel runs of kevco.toml at tt and ff_hot did not end within the bench's 90 minutes, so channel_midscale_tt and channel_midscale_ff_hot gave no value and kevco.toml ended with an error. The tt run wrote its 0.1 V window 33 minutes after it started and its 0.25 V window 31 minutes later, where one such window takes about 18 CPU-minutes with the machine to itself. Each of signoff's runs therefore got about half a core, while 11 jobs ran on the 8 cores.

## Cause

The kernel's autogroup scheduler (on in this machine's kernel) gives each session one share of a busy machine, however many threads it holds. signoff starts its ngspice runs in its own session, so the five runs of kevco.toml shared one share. The project's tool runner started every run in a session of its own, so each of the three runs of `make channel-check`, each command bench of signoff's and each run of the other configurations took a whole share. With the cores oversubscribed, signoff's long channel runs lost most of the time to them.

## Fix

The tool runner starts each run in a process group of its own, so that a wall-time stop still ends its children, but keeps it in the caller's session. Every part of `.ci/run` then runs in the session of the CI script, and the scheduler shares the cores by thread. A test checks that a run shares the caller's session and leads its own group.

In the CI rehearsal at commit 1271b6b, with every run in the CI script's session and 7 to 11 ngspice threads on the 8 cores, signoff's tt channel run wrote its three windows 18.8, 19.7 and 22.0 minutes apart and ended 60.6 minutes after it started, and the ff_hot run 62.1 minutes after. kevco.toml ended SIGNOFF OPEN with no run timed out, and the whole CI run took 83.5 minutes.
