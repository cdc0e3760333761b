Simulation cost
===============

Each figure below is the CPU time of one ngspice run. The single runs were read with ``/usr/bin/time -v`` from ``signoff sim`` with ``-j 1`` or ``-j 2``, or from the CPU time that ``kevco.spice`` prints for each run of the step-limited model, on the 8-core machine of this work with two to seven other runs sharing it. Load raises CPU time: the same tt window took 408.7 CPU-s with two other runs beside it and 465.5 CPU-s with four, so the single runs and the CI rehearsal (below) differ. The drawn core is the merged netlist of kevco/merge.py wherever the table says so (see the design note on the merged extraction).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Measured a run
     - Run
   * - osc_sweep, merged core
     - 20 corner ends and 10 mismatch samples in kevco.toml, 5 corners in kevco_core.toml
     - 91.8 CPU-s at tt, 1.2 V, 27 C; 103 to 112 CPU-s at the cross corners' ends with four runs sharing the machine
     - ``signoff sim signoff/kevco.toml osc_sweep --corner tt -j 1 --samples 0 --at vdd=1.2 --at temp=27``, and ``--corner ss_cold_bcs`` and ``--corner ff_hot_wcs`` with ``-j 2 --samples 0``
   * - osc_sweep, Magic's netlist
     - none since both configurations simulate the merged netlist
     - 120.6 CPU-s at tt, 1.2 V, 27 C
     - the same command on a copy of kevco.toml without the ``extracted`` key
   * - channel window, step-limited model, merged core
     - 9 in ``make channel-check``
     - 408.7 CPU-s at tt, 0.25 V, and 465.5 CPU-s in a clean clone
     - ``make channel CORNER=tt VIN=0.25``
   * - channel, kit's model, merged core, three windows in one run
     - 3 in signoff
     - 1135 CPU-s at tt, through all three windows (31, 79 and 127 counts); 538 CPU-s at ss_cold, stopped at 167.0 us of the 0.25 V window, after the 0.1 V window
     - ``signoff sim signoff/kevco.toml channel --corner tt -j 1``, and ``--corner ss_cold``
   * - power, step-limited model, merged core
     - 1 in ``make channel-check``
     - 1208 CPU-s for 40.5 us, of which the first 17.5 us, before RUN rises, took 416 CPU-s
     - ``kevco.spice.run`` of benches/power.sp at tt, and of a copy that stops at 17.5 us, side by side
   * - power, kit's model
     - 1 in signoff
     - 650 CPU-s, stopped at 27.5 us
     - ``signoff sim signoff/kevco.toml power --corner tt -j 1``
   * - agreement (command), kit's model
     - 3
     - 586 CPU-s at tt: the block sweep 97, the .noise run 2, the whole channel at five inputs 476; 127 CPU-s at ss_cold, stopped at 40.5 us of the 0.1 V input
     - ``signoff sim signoff/kevco.toml agreement --corner tt -j 1``, and ``--corner ss_cold``
   * - agreement deck at one input between the windows, step-limited model
     - 6 in ``make channel-check``
     - 128.5 CPU-s at tt, 0.175 V
     - the check's own job for that input
   * - snr (command)
     - 3, and 3 for the planted op-amp fault
     - 98.9 CPU-s at tt: the block sweep, the .noise runs and the model over 2^18 clocks in Icarus
     - ``signoff sim signoff/kevco.toml snr --corner tt -j 1``
   * - model block runs in ``make channel-check``
     - 3
     - about 100 CPU-s each, as the block runs of snr
     - the block runs of ``signoff sim ... snr``
   * - logic (command)
     - 1, and 1 for each of 2 planted logic faults
     - about 1 CPU-s: the counter bench 0.5, the reset test on the RTL 0.0 and on the gate netlist 0.5
     - ``signoff sim signoff/kevco.toml logic --corner tt -j 1``
   * - flow (command)
     - 1
     - 1.8 CPU-min
     - ``signoff sim signoff/kevco.toml flow --corner tt -j 1``
   * - startup_core
     - 20
     - 0.2 to 0.7 CPU-min
     - ``signoff sim signoff/kevco.toml startup_core --corner tt --at tramp=1e-5,1e-3 --at vin=0.1,0.4``, before this change
   * - startup
     - 6, and 6 for each of 2 planted faults
     - 5.5 CPU-s
     - ``signoff sim signoff/kevco.toml startup --corner tt --at tramp=1e-5,1e-3``, before this change
   * - opamp_loop
     - 6
     - 2.5 CPU-s
     - ``signoff sim signoff/kevco.toml opamp_loop --corner tt --at vin=0.1,0.4``, before this change

The merged core cuts osc_sweep by 24% against Magic's netlist. The channel window fell from 15 to 27 CPU-min in the third CI rehearsal to 7 to 8 CPU-min in single runs, which is more than the merge's cut of about a quarter. The rest was not taken apart, and the CI rehearsal below gives the figures under CI's own load. The power deck is the longest single run of ``make channel-check``. A third of it comes before RUN rises, while the counter's 30 flip-flops and 87 gates on transistors clock through the reset synchronizer and the 16-clock hold. That part cannot be left out without a different counter, because RUN rises only on the 18th clock edge after RST_N, so the lever was measured and not taken. The kit's model stops the signoff power run at 27.5 us, the ss_cold channel run at 167.0 us of its 0.25 V window and the ss_cold agreement run at 40.5 us, so those runs cost less than a whole run would.

CI
--

The final CI rehearsal ran ``.ci/run`` on a clean clone of commit 51be33c beside a copy of shared/, with an empty HOME and CI=true, on 8 cores, with 5 of them given to ``signoff run signoff/kevco.toml``, 1 to ``signoff run signoff/kevco_core.toml`` and 3 to ``make channel-check``. ``/usr/bin/time -v`` gave 37.2 minutes of wall time and 249.5 CPU-minutes (14,891 s user and 79 s system). The venv, the builds and ``make test`` took the first 1.5 minutes, kevco_core.toml ended 10.7 minutes later, kevco.toml after 33.0 and ``make channel-check`` after 35.7.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - CPU-min
   * - ``make channel-check``
     - 23
     - 100.1, from the CPU time of each run: 9 windows 61.8 (4.8 to 9.7 each), the reset-pulse window 6.7, the power deck 18.1, 6 agreement runs 8.7 and 3 model block runs 4.8
   * - kevco_core.toml: DRC, LVS, 5 osc_sweep runs and the layout fault
     - 5
     - about 14, of which the KLayout DRC took 4.6 minutes on one thread
   * - builds and pytest
     -
     - about 2.5
   * - kevco.toml: everything else
     - 
     - about 133, the rest of the total: 30 osc_sweep runs, the three kit-model channel runs (tt and ff_hot through all three windows, ss_cold stopped at 167.0 us of its 0.25 V window), the power run stopped at 27.5 us, three agreement runs (ss_cold stopped at 40.5 us), three snr runs, the start-up, op-amp, logic and flow runs, and the five planted faults

signoff does not start a configuration's runs in the order of its [[bench]] entries, against what an earlier note said. In this rehearsal it started them in the order of the locked rows that use them: the 30 osc_sweep runs at once, and the channel decks 11 minutes later, then opamp_loop, startup, startup_core, power, snr, agreement, logic and flow. The planted faults run after the rows, and the op-amp fault's three snr runs on one core set the last 4 minutes of kevco.toml. The kit-model channel runs took 17 to 18 minutes each and no longer set the wall time, which ``make channel-check`` sets at 35.7 minutes, within CI's limit of 70 and its aim of 60.

The first rehearsal of this work, on a clean clone of commit ea3e335, took 42.5 minutes and 272 CPU-minutes, and failed on three faults that were then mended (the design notes on the timestep collapse in osc_sweep, on the reset test and on the repeated time in a channel waveform).

CI does not fit 2 cores. At 249.5 CPU-minutes 2 cores would need at least 125 minutes, over CI's stop at 120, and the three parts would share 2 cores among 3 jobs. The longest single runs are now the power deck (18 CPU-min) and the kit-model channel runs (17 to 18 minutes each), so 2 cores would be set by the total, not by one run.
