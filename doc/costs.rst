Simulation cost
===============

Each figure below is the CPU time of one ngspice run. The single runs were read with ``time`` from ``signoff sim`` at tt with ``-j 1``, or from the CPU time that ``kevco.spice`` prints for each run of the step-limited model, on the 8-core machine of this work with other runs sharing it, so they are high by an unknown share against an idle machine. The CI column comes from the CI rehearsal (``.ci/run`` on a clean clone, see below).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Budget a run
     - Measured a run
     - Run
   * - osc_sweep, schematic core
     - none since the core is drawn
     - 2.5 CPU-min
     - 2.0 CPU-min
     - ``signoff sim signoff/kevco.toml osc_sweep --corner tt -j 1 --samples 0 --at vdd=1.2 --at temp=27``, before the core had its layout key
   * - osc_sweep, extracted core
     - 12 corner ends and 10 mismatch samples in kevco.toml, 3 in kevco_core.toml
     - 2.5 CPU-min (4 on the drawn core)
     - 3.2 CPU-min at tt, about 3.5 at ff_hot
     - ``signoff sim signoff/kevco_core.toml osc_sweep --corner tt -j 1``, and ``signoff sim signoff/kevco.toml osc_sweep --corner ff_hot --samples 0 -j 2``
   * - channel window, step-limited model
     - 9 in ``make channel-check``
     - 5 CPU-min
     - 27.5 CPU-min at ff_hot, 0.4 V, with gear and the extracted core; 9.1 CPU-min at tt and ss_cold, 0.1 V, and 13.7 at ff_hot, 0.4 V, with trap and the schematic core
     - the second CI rehearsal, and ``make channel`` before the fixture went back to gear
   * - channel, kit's model
     - 3 in signoff, each of three windows
     - 15 CPU-min
     - 26.2 CPU-min at tt with trap, where the 0.1 V and 0.4 V windows ran through and the 0.25 V window stopped at 107.2 us; a run now ends at the first window that ngspice aborts
     - ``signoff sim signoff/kevco.toml channel --corner tt -j 1``
   * - reset-pulse window, step-limited model
     - 1 in ``make channel-check``
     - 
     - 19.5 CPU-min at ss_cold, 0.1 V, 304.5 us
     - the second CI rehearsal
   * - power, step-limited model
     - 1 in ``make channel-check``
     - 8 CPU-min
     - 33.2 CPU-min, 40.5 us with 19.7 clock periods averaged
     - the second CI rehearsal
   * - snr (command)
     - 3, and 3 for the planted model fault
     - 4 CPU-min
     - 4.2 CPU-min at tt: the block sweep 3.8, the .noise run 1.5 CPU-s, and the model over 2^18 clocks in Icarus 8 s
     - ``signoff sim signoff/kevco.toml snr --corner tt -j 1``
   * - agreement (command), kit's model
     - 3
     - 6 CPU-min
     - 16.6 CPU-min at tt: the block runs 4.0 and the whole channel at three inputs 12.4, which ran through
     - ``signoff sim signoff/kevco.toml agreement --corner tt -j 1``
   * - agreement deck, step-limited model
     - none in CI
     -
     - 14.0 CPU-min at tt with the extracted core
     - ``kevco.spice.run`` of benches/agreement.sp by hand
   * - model block runs in ``make channel-check``
     - 3
     -
     - about 4 CPU-min each, as the block runs of snr
     - the block runs of ``signoff sim ... snr``
   * - logic (command)
     - 1, and 1 for the planted logic fault
     - 5 CPU-min
     - 3.2 CPU-s
     - ``signoff sim signoff/kevco.toml logic --corner tt -j 1``
   * - flow (command)
     - 1
     - 5 CPU-min
     - 2.8 CPU-min (170 CPU-s, one thread)
     - ``signoff sim signoff/kevco.toml flow --corner tt``, timed with ``/usr/bin/time -v``
   * - startup_core
     - 12
     - 1 CPU-min
     - 0.2 to 0.7 CPU-min
     - ``signoff sim signoff/kevco.toml startup_core --corner tt --at tramp=1e-5,1e-3 --at vin=0.1,0.4``
   * - startup
     - 6, and 6 for each of 2 planted faults
     - 0.2 CPU-min
     - 5.5 CPU-s
     - ``signoff sim signoff/kevco.toml startup --corner tt --at tramp=1e-5,1e-3``
   * - opamp_loop
     - 6
     - 0.2 CPU-min
     - 2.5 CPU-s
     - ``signoff sim signoff/kevco.toml opamp_loop --corner tt --at vin=0.1,0.4``

The channel window and the power deck are over budget. Their time points gather within a few nanoseconds after each clock edge, where the kit's cells switch, and every PSP device of the analog chain is evaluated at each of them (see the design note on the channel window's cost). The power deck also holds the counter's 30 flip-flops on transistors, and RUN rises only 17.5 us into the run, so half of its 40.5 us comes before the averaging starts. osc_sweep is over budget too, but only on the extracted core, where it and the channel window cost about 60% more than on the schematic. The channel fixture keeps gear and reltol=1e-4, because trap and reltol=1e-3, which cut the time points by a quarter and by a half, let the sample flip-flop change state between clock edges (see the design note on the channel window's cost).

CI
--

The third CI rehearsal ran ``.ci/run`` on a clean clone of commit 39cfee6 beside a copy of shared/, with an empty HOME, on 8 cores, with 5 of them given to ``signoff run signoff/kevco.toml``, 1 to ``signoff run signoff/kevco_core.toml`` and 3 to ``make channel-check``. It took 93 minutes of wall time and 585 CPU-minutes. kevco_core.toml ended 20 minutes after the builds and tests, kevco.toml after 89 and ``make channel-check`` after 91.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - CPU-min, measured or from the single runs above
   * - osc_sweep, extracted core, kevco.toml
     - 22
     - about 75
   * - channel and power with the kit's model, kevco.toml
     - 3 and 1
     - about 150: the tt and ff_hot channel runs went through all three windows in about an hour each, the ss_cold run stopped at 81.0 us of its first window, and the power run at 27.5 us
   * - snr and agreement, kevco.toml
     - 3 and 3
     - about 60: 4 for each snr run, 16 for each agreement run that went through (tt and ff_hot), and less for the ss_cold run that stopped at 58.5 us
   * - startup_core, startup, opamp_loop, logic, flow and the four planted faults of kevco.toml
     - 
     - about 35, of which the model fault's three snr runs take 12 and the flow 3
   * - kevco_core.toml: DRC, LVS, 3 osc_sweep runs and the layout fault
     - 3
     - about 13
   * - ``make channel-check``
     - 14
     - 250: 9 windows of 15.0 to 27.0 CPU-min, the reset-pulse window 19.0, the power deck 32.8 and 3 model block runs of 3.5 to 4.6
   * - builds and pytest
     -
     - about 3

CI does not fit 2 cores. The whole comes to about 585 CPU-minutes against the aim of about 200, so 2 cores would need about 290 minutes against CI's stop at 120, and 8 cores need the 90 to 95 minutes of the rehearsal, over the aim of 45. The shares of the cores follow the parts' CPU time (about 320 CPU-min for kevco.toml against 250 for the check). The way down is the channel window, whose time points at the clock edges each evaluate every PSP device of the analog chain, and the kit-model channel runs, which are needed because signoff judges any of them that finishes.
