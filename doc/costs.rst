Simulation cost
===============

The temperature mode and the power-down were measured on 2026-12-23 on a virtual machine whose CPU ``lscpu`` names "AMD EPYC", with 8 cores, one thread a core, 32 MiB of L3 cache and 23 GiB of memory. The loop mode's resolution at every corner and the CI cut were measured on 2026-12-22 and 2026-12-23 on a virtual machine whose CPU ``lscpu`` names "AMD EPYC", with 8 cores, one thread a core, 32 MiB of L3 cache and 23 GiB of memory. The loop mode's model, kevco_sinc3, the loop mode's drawn blocks and the loop mode over corners were measured on 2026-12-22 on a virtual machine whose CPU ``lscpu`` names "AMD EPYC", with 8 cores, one thread a core, 16 MiB of L3 cache and 23 GiB of memory. The loop mode, the stretch linearity, the window modes and the drawn chain were measured on a virtual machine whose CPU ``lscpu`` names "Intel(R) Xeon(R) Processor @ 2.00GHz", with 8 cores, one thread a core, 35.8 MiB of L3 cache and 23 GiB of memory, the loop mode, the stretch linearity and the window modes on 2026-12-21 and the drawn chain on 2026-12-20. The sections after them were measured earlier on other machines, which they name. Machines of this workplace differ by about two times in CPU time for the same run, so compare the figures as ratios, each against its own reference on its own machine.

Channel window profile
----------------------

This section shows where one open-mode window spends its CPU time and prices the levers that the profile suggests. Each run is a copy of the deck that ``python -m kevco.channel --corner tt --vin 0.25`` writes on commit 024e1fa, with the step-limited build and the merged extraction of the seven drawn blocks, cut to its first 60 us by the tran stop, with the waves written once at the end. The whole windows among the levers and the stand-in windows at the end are not cut. RUN rises at 17.5 us, so the span holds 35 clock edges in reset and 42 counted clocks. The runs were made on 2026-12-24 from 05:29 to 06:21 on a virtual machine whose CPU ``lscpu`` names "AMD EPYC", with 8 cores, one thread a core, 32 MiB of L3 cache and 23 GiB of memory, in batches of three that started together, each batch with a copy of the unchanged deck. Other runs of this work, three to five ngspice runs, shared the machine at the same time. Each run is named by the folder it ran in, under /tmp/helper-ci, which is not kept, and its CPU time is ngspice's user and system time from ``/usr/bin/time``.

The unchanged deck took 114.7 to 140.9 CPU-s from one batch to the next as the load beside it changed, and two copies in one batch (ref_5 and ref_6) took 140.9 and 139.4 CPU-s. So compare a variant only with the reference of its own batch, and read differences under about 2% as noise. Every copy of the unchanged deck gave the same 15,107 time points and 71,267 iterations.

Where the time points lie
^^^^^^^^^^^^^^^^^^^^^^^^^

The time points come from the saved time vector of ref_1. The iterations come from halts_1, the same deck with a ``stop when time > T`` at every clock edge of the source and 20 ns after it, which reads ngspice's running total at each halt and resumes. The halts themselves added 2.8% time points (15,526) and 1.4% iterations (72,264), so its split is an estimate for the unchanged deck.

.. list-table::
   :header-rows: 1

   * - Span of the first 60 us
     - Time points (ref_1)
     - Newton iterations (halts_1)
   * - Within 20 ns after a clock edge
     - 10,984 (72.7%)
     - 57,092 (79.1%)
   * - Between edges
     - 4,123
     - 15,089
   * - The 84 edges from 18 us on, after RUN, within 20 ns after each
     - 8,205, about 109 after a rising edge and 86 after a falling one
     - 43,383, about 516 an edge
   * - The whole span
     - 15,107 accepted and 6,083 rejected
     - 71,267

Of those 8,205 points, 6,870 lie within the clock source's 2 ns ramp, 918 in the 2 ns after its end and 417 in the 16 ns after that. The median step inside those spans is 9.4 ps, and between edges it is 10 ns. ngspice's own timers in ref_1 put 85% of the transient in loading the devices (112.4 of 131.6 s), 7.8% in factoring, 2.3% in solving and 3.1% in the truncation error, so the CPU time follows the iterations times the devices evaluated at each. The clock edges set the iterations, and every device of the channel pays at each of them.

Blocks taken out
^^^^^^^^^^^^^^^^

Each variant takes one block out of a copy of the channel netlist and runs beside a copy of the unchanged deck. The last column compares the ones of SD at 0.4 us after each rising clock edge, 60 samples with 13 ones, and the COUNT bus at the same instants, which holds 0 through the span because the counter's outputs change only at a window's end.

.. list-table::
   :header-rows: 1

   * - Variant (run)
     - CPU-s
     - Unchanged deck beside it
     - Ratio
     - Time points and iterations
     - SD and COUNT
   * - kevco_temp taken out and VIN wired to INP (no_temp)
     - 116.9
     - 133.1 (ref_1)
     - 0.878
     - 15,114 and 71,393
     - the same
   * - kevco_loop, kevco_dac and kevco_gm taken out and DRN wired to IIN (no_loop)
     - 93.9
     - 132.5 (ref_2)
     - 0.709
     - 14,852 and 69,825
     - the same
   * - sg13g2_buf_2 in place of the AND clock gate (clock_buffer)
     - 126.5
     - 132.5 (ref_2)
     - 0.955
     - 15,231 and 71,702
     - the same
   * - The counter's 21 output bridges that drive only ports taken out, with the 7 that drive RUN, LOOP, TEN and the selects kept (no_port_bridges)
     - 115.8
     - 114.7 (ref_3)
     - 1.010
     - 15,108 and 71,235
     - not written, since the ports float

Taking a block out leaves the time points and the iterations within 2%, so an idle block costs by its devices alone, at every iteration. The loop mode's three blocks cost 41% more on the open-mode window (1 / 0.709) and kevco_temp with its mux 14%, which is more than the 9% of its pricing in section "Temperature mode", and the AND gate 5% more than a buffer. The output bridges cost nothing, since they switch only at a window's end, so their rise times are no lever.

Levers priced
^^^^^^^^^^^^^

Each lever changes only the bench (the fixture's clock source, the co-simulated counter's bridges, an option or the tran line) and keeps gear, reltol=1e-4 and trtol=1. The last column ends with the largest shift of an FM rising edge against the unchanged deck, over the span's 7 edges.

.. list-table::
   :header-rows: 1

   * - Lever (run)
     - CPU-s
     - Unchanged deck beside it
     - Ratio
     - Time points and iterations
     - SD and COUNT, FM
   * - Clock source without breakpoints, a tanh of a sine with the pulse's edge instants (smooth_clock)
     - 128.7
     - 114.7 (ref_3)
     - 1.122
     - 14,820 and 77,012
     - all 13 ones of SD at the wrong clocks, 0.28 ns
   * - adc_bridge delays of 1 ns in place of 10 ps (adc_delay_1n)
     - 133.1
     - 131.8 (ref_4)
     - 1.010
     - 15,115 and 71,200
     - the same, 1.09 ns
   * - ``.option vntol=1e-5`` (option_vntol=1e-5)
     - 123.3
     - 131.8 (ref_4)
     - 0.936
     - 15,108 and 70,452
     - the same, 0.69 ns
   * - ``.option vntol=1e-5`` again (option_vntol=1e-5@2)
     - 129.1
     - 140.9 and 139.4 (ref_5 and ref_6)
     - 0.916 and 0.926
     - 15,108 and 70,452
     - the same, 0.69 ns
   * - ``.option abstol=1e-11`` in place of 1e-12 (option_abstol=1e-11)
     - 131.2
     - 128.1 (ref_8)
     - 1.024
     - 15,135 and 70,899
     - the same, 0.07 ns
   * - A maximum step of 200 ns in place of 100 ns in the tran line (tmax_200n)
     - 127.8
     - 128.1 (ref_8)
     - 0.998
     - 15,048 and 71,345
     - the same, 0.09 ns
   * - ``.option vntol=1e-5`` on the whole 256-clock window (whole_vntol)
     - 660.9
     - 683.0 (whole_ref)
     - 0.968
     - 76,306 and 357,803, against 76,100 and 362,074
     - count 79 in both, the same ones of SD at all 274 clocks, 2.15 ns

The clock source without breakpoints failed, because a flip-flop changed state between clock edges, which the channel post refuses (the design note on the clock source's breakpoints). The bridges' delay, abstol=1e-11 and a longer maximum step saved nothing. The maximum step of 200 ns took only 57 of the 4,123 points between edges away, so the cap of 100 ns seldom sets the step. vntol=1e-5 saved 6 to 8% on the first 60 us in both batches, with 1.1% fewer iterations and the same time points, so its saving does not come from fewer steps, and these runs do not show where it comes from. On the whole window it saved 3.2%, about twice the spread of two copies of one deck, and it kept the count and every one of SD, but it moved the FM edges by up to 2.15 ns, so the ring's frequency moves by about 8 ppm in every deck that includes the fixture, the agreement and loop windows among them, and where the kit's model stops in signoff's runs can move with it. The fixture keeps ngspice's default vntol until each of those rows has been run with it side by side.

Stand-in windows side by side
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make channel-check`` starts its runs in the order of their expected CPU time, so its longest two kinds were run side by side at 0.4 V on the same working tree and machine, from 05:55 to 06:13, each as the check writes it, with nothing but the extra control line ``set num_threads=1`` added. Five other ngspice runs of this work shared the 8 cores with them.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-s
     - Ratio to the channel window
   * - channel window at ss_cold and 0.4 V, 128 counts (standin_channel_ss_cold_0.4)
     - 859.5
     - 1
   * - loop window at ss_cold and 0.4 V (standin_loop_ss_cold_0.4)
     - 1090.5
     - 1.27
   * - loop window at ff_hot and 0.4 V (standin_loop_ff_hot_0.4)
     - 1088.5
     - 1.27

The loop windows at 0.4 V are the check's longest runs at both corners, as in the CI run of b484d39, where the ss_cold pair gave 1.27 as well. The check's table of expected costs therefore puts them ahead of the ss_cold channel windows.

Power-down repairs
------------------

The runs below were made on 2026-12-24 on the virtual machine of the section above ("AMD EPYC", 8 cores, 32 MiB of L3), with the step-limited build and the merged extraction of the seven drawn blocks unless a row says otherwise. Each CPU time is ngspice's user and system time from ``/usr/bin/time``.

The header on the counter's supply was first placed in kevco_channel, and it was priced there on one open-mode window, ``python -m kevco.channel --corner tt --vin 0.25`` on two copies of the tree with the VDDC port tied to VDD and on two with the 16 um header, its discharge nMOS and a 20 fF wire load, all four started together from 06:14 with three other ngspice runs of this work on the machine.

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU-s
     - Count
   * - kevco_channel without the header
     - 644.7 and 641.4
     - 79 and 79
   * - kevco_channel with the header
     - 633.0 and 640.2
     - 79 and 79

The header cost nothing that the pair can tell (0.994 of the window without it). It then moved into the counter's transistor view, circuits/kevco_decimator.spice, so no channel deck holds it, and every channel deck of this commit has the netlist of commit 024e1fa (the design note on the counter's supply header).

KLU in place of ngspice's default sparse solver was priced in the channel fixture on the same window, with the header in kevco_channel, two runs a side started together from 06:28: 671.3 and 680.0 CPU-s with the sparse solver, 633.9 and 643.9 CPU-s with KLU, 0.946 of it, each counting 79. KLU made the standby run's operating point fail at ss_cold, and no channel deck's operating point at ss_cold was run with it, so no deck uses it (the design note on the cost of the standby run with the mapped counter).

The new runs hold the mapped counter, about 4,000 PSP devices, on transistors beside the chain. With the kit's model in ``signoff sim signoff/kevco_power.toml``, on the final transistor view, the standby run took about 5 CPU-min at tt, ss_cold, ss_cold_bcs and ff_hot_wcs and about 24 CPU-min at ff_hot, where its time steps stayed small without a stop, against 20 to 25 CPU-s with the counter co-simulated. The counter's wake deck took 356 to 426 CPU-s a corner with the step-limited build, and with the kit's model it stopped after 5 to 6 CPU-min at tt and ss_cold and was still running after 16 CPU-min at ff_hot.

The CI rehearsal of commit 90b498e was ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, from 07:41, with nothing else running but this session's editing and a few short pytest runs. It ended with exit code 0 in 67.0 minutes and 472.1 CPU-minutes (28,150.1 s user, 177.3 s system). kevco.toml, kevco_loop.toml and kevco_power.toml ended SIGNOFF OPEN, only on items of ``signoff/pending``, every other configuration SIGNOFF PASS, and ``make channel-check`` CHANNEL-CHECK PASS. Nine runs shared the eight cores at the start: make channel-check one, kevco.toml three, kevco_loop.toml two, kevco_power.toml two and the chain of kevco_sinc3's flow, pytest and the drawn blocks' configurations one. The figures of 024e1fa come from the issue's record of its CI run on the same kind of machine, not from a run beside this one.

.. list-table::
   :header-rows: 1

   * - Part
     - 024e1fa, CPU-min
     - 90b498e, CPU-min
   * - build
     - 2.6
     - 3.1
   * - make test
     - 2.9
     - 3.3
   * - make channel-check
     - 183.9
     - 160.9
   * - kevco.toml
     - 144.8
     - 122.6
   * - kevco_loop.toml
     - 67.2
     - 60.3
   * - kevco_sinc3.toml and its flow
     - 16.8
     - 13.8
   * - kevco_power.toml
     - 5.3
     - 100.1
   * - kevco_temp.toml
     - 1.2
     - 0.9
   * - kevco_core.toml
     - 4.6
     - 4.0
   * - the other block configurations
     - 2.9
     - 3.0
   * - in all, and wall time
     - 432.8 and 62.1 minutes
     - 472.1 and 67.0 minutes

The kit's model stopped signoff's own runs of kevco.toml and kevco_loop.toml at the same times as at 024e1fa, since no channel deck's netlist changed: the ss_cold channel deck at 46.5 us, the ss_cold agreement run, the ss_cold and ff_hot loop windows at 207.0 and 136.0 us, and core_startup's run at ss_cold with the 1 ms ramp. The parts whose netlists did not change took 11 to 15% less, which a schedule cannot explain for the runs of signoff's own configurations, so the machine ran faster than at 024e1fa's run, and those parts give no ratio. The rise is kevco_power.toml's standby and counter wake runs: the standby run took about 28 CPU-min at ff_hot and 5 to 7 CPU-min at the other corners, and the counter wake runs with the kit's model gave no value at all three corners after 6.6, 11.8 and about 30 minutes, while their stand-ins in ``make channel-check`` took 453.5, 398.4 and 394.8 CPU-s and met both rows. The bound of 400 CPU-minutes and 58 minutes is missed, and ``signoff/pending`` lists it as power_down_repairs_ci_cost. On 2 cores this CI would need at least 236 minutes, and on a machine 2.5 times slower with 8 cores about 1180 CPU-minutes, about 168 minutes at the same packing, over CI's limit of 120.

Power-down repairs: the second and third attempts at the bound
--------------------------------------------------------------

CI of commit af4c73f, submitted after the rehearsal above, failed with exit code 1 after 4182 s, and its log was not kept. In that rehearsal signoff's standby run at ff_hot had taken 28 minutes of the 30 that signoff gives a run. A copy of that deck cut to its first 4 us, on one thread, spent 353.0 of its 491.5 CPU-s in factoring the matrix. On ngspice's default two threads the same copy spent 346.0 s in factoring at ff_hot and 22.6 s at ff_hot_wcs, for 800 and 799 time points. ngspice's sparse solver had picked a pivot order whose fill went denormal (the design note on the pivot order of the decks with the mapped counter).

The second attempt is commit ea153bd. The standby and counter wake decks set ``.option pivrel=1e-4``. The runs below were made on 2026-12-24 on the machine of the section above, with the kit's model, each in ``signoff sim signoff/kevco_power.toml BENCH --corner CORNER --out DIR``, the eight of a batch started together.

.. list-table::
   :header-rows: 1

   * - Run
     - Default pivrel (rehearsal of 90b498e, wall time)
     - pivrel=1e-2
     - pivrel=1e-4 (CPU time)
   * - standby at tt, ss_cold, ss_cold_bcs, ff_hot_wcs, ff_hot
     - about 6, 13, 5, 7 and 28 minutes
     - over 16 minutes at tt and ss_cold, where the two runs were stopped, and 6.9, 8.6 and 6.7 CPU-min at the other three
     - 6.4, 6.1, 5.5, 7.1 and 6.6 CPU-min, with the same figures to five digits
   * - counter wake at tt, ss_cold, ff_hot
     - stopped at 9.5 us after 6.6 minutes and at 7.5 us after 11.8, no value after about 30 minutes at ff_hot
     - over 16 minutes at tt and ss_cold, where the two runs were stopped, and stopped at 6.5 us after 5.0 CPU-min at ff_hot
     - stopped at 6.0 us after 4.9 CPU-min and at 7.5 us after 5.9, ran through at ff_hot in 7.8 CPU-min with 0.0277 us and no stray output

KLU, whose order does not follow the values, failed the standby run's operating point at ss_cold again, and so did KLU with ``gshunt=1e-15``. The three counter wake stand-ins with the step-limited build and pivrel=1e-4 took 469.6, 423.3 and 438.9 CPU-s beside the kit-model runs. They gave the same figures as before.

The third attempt was a shorter rest in the counter wake deck, priced on the same six runs and not kept. With PD falling at 2.7 us instead of 5.7 us, and the run ending at 9 us instead of 12 us, the three kit-model runs took 1,010 CPU-s against 1,115, and the three stand-ins 1,258 against 1,332. Most of the deck's cost lies after PD's fall, when the counter runs on transistors. So the attempt saved about 3 CPU-minutes in all, and the post would have judged only 1.4 us of rest after the rail empties, instead of 4.4 us.

Each CI run below is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on this machine with nothing else running but this session's editing: commit ea153bd from 11:29 and commit 024e1fa from 12:28. Both ended with exit code 0. In both, kevco.toml and kevco_loop.toml ended SIGNOFF OPEN only on items of ``signoff/pending``, and every other configuration ended SIGNOFF PASS but kevco_power.toml at ea153bd, which ended SIGNOFF OPEN on the counter wake's two rows at tt and ss_cold. ``make channel-check`` ended CHANNEL-CHECK PASS in both.

.. list-table::
   :header-rows: 1

   * - Part
     - 024e1fa, CPU-min
     - ea153bd, CPU-min
   * - build
     - 2.6
     - 3.0
   * - kevco_sinc3's flow and ``make test``
     - 5.3 and 2.7
     - 5.5 and 3.3
   * - ``make channel-check``
     - 132.1
     - 167.8
   * - kevco.toml
     - 118.4
     - 126.1
   * - kevco_loop.toml
     - 57.9
     - 60.5
   * - kevco_power.toml
     - 3.8
     - 42.6
   * - kevco_sinc3.toml, kevco_core.toml and kevco_temp.toml
     - 8.1, 4.1 and 1.0
     - 8.1, 4.2 and 0.9
   * - the other six block configurations
     - 3.0
     - 3.0
   * - in all, and wall time
     - 339.1 CPU-minutes (20,180.2 s user, 164.5 s system) and 47.7 minutes
     - 424.9 CPU-minutes (25,312.3 s user, 182.8 s system) and 58.6 minutes

Side by side, ea153bd took 125.3% of 024e1fa's CPU time and 122.9% of its wall time. 024e1fa itself took 339.1 CPU-minutes and 47.7 minutes here, against the 432.8 and 62.1 of its own CI run, so this machine ran faster today, and only the pair's ratios compare. The 85.8 CPU-minutes more are:

- 38.8 in kevco_power.toml. The five standby runs and the three counter wake runs hold the mapped counter on transistors, about 4,000 PSP devices, and took 4.5 to 7.2 minutes each.
- 21.0 in the three counter wake stand-ins of ``make channel-check``.
- 14.6 more in ``make channel-check``'s other runs, whose netlists did not change. Its channel and loop windows and its reset-pulse window took 8,003 CPU-s against 7,180, 11.5% more. The runs with the mapped counter ran beside them, and the pair cannot tell how much of that came from their larger matrices in the shared cache.
- 7.7 in kevco.toml and 2.6 in kevco_loop.toml, whose kit-model runs also stopped at the same times in both.

The bound of 400 CPU-minutes and 58 minutes is missed by 24.9 CPU-minutes and 0.6 minutes. On this pair, the repairs' rows cost about a quarter more CPU time than 024e1fa. ``signoff/pending`` keeps ea153bd's figures as the best, after three attempts:

- the longest-first order of ``make channel-check``, at 90b498e;
- the pivot threshold of the two decks with the mapped counter, at ea153bd;
- the shorter rest in the counter wake deck, priced and not kept.

KLU and vntol were priced besides and not kept (the section Channel window profile).

Temperature mode
----------------

kevco_temp and its mux add 20 MOS, 3 pnpMPA instances (10 units), 4 rppd instances and a cap_cmim to every channel deck, where they are off unless TSEL is 1 or 2. They were priced side by side on one open-mode window before they landed: ``python -m kevco.channel --corner tt --vin 0.25``, the step-limited build on the merged extraction of the seven drawn blocks, on two copies of the tree of commit 961977c, the last landing, and on two copies of the working tree with kevco_temp, the mux and the counter's TSEL logic, all four started together at 23:30 on the AMD EPYC machine with 32 MiB of L3, with nothing else running, each on a core of its own. Every run counted 79. The CPU time is ngspice's own, from each run's log.

.. list-table::
   :header-rows: 1

   * - Channel netlist
     - CPU time of the window
   * - 961977c, before
     - 568.8 and 565.5 CPU-s, in the two pairs
   * - With kevco_temp and the mux
     - 617.6 CPU-s (1.086 times) and 615.6 CPU-s (1.089 times)

So the new devices make every channel deck about 9% dearer, where the power-down's devices in the blocks made it 1.078 times as dear. A first pricing at 22:57 gave 1.117 and 1.103 times, on a netlist whose co-simulated counter held kevco_temp half on at the operating point (the design note on the selects at zero in the co-simulated counter's operating point), so it is no cost figure. The same window of 961977c took 565.5 to 600.9 CPU-s in these pairs, against 480.0 CPU-s for the same netlist in the power-down's pricing, so only the ratio of a pair is a cost figure.

The new benches are DC runs and short transients without a ring: the temperature balance about 10 CPU-s at a corner, kevco_temp's block bench and the mux's leakage run a few CPU-s each, and the start-up bench about 21 CPU-s with its planted fault's run as much again.

``.ci/run`` ran once on a clean clone of commit 2ed0ec7 beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, from 00:44 on 2026-12-24 on the same machine with nothing else running, and ended with exit code 0. The run before it is the closing rehearsal of commit 961977c, the last landing, at 20:17 on 2026-12-23, four and a half hours earlier and not right before it, so the ratio holds the machine's drift as well, which the power-down's section put at a tenth or more over a few hours.

.. list-table::
   :header-rows: 1

   * - Part
     - 961977c, 2026-12-23 20:17
     - 2ed0ec7, 2026-12-24 00:44
   * - Wall time
     - 54.2 min
     - 58.7 min, 108.3%
   * - CPU time of the whole run
     - 368.4 CPU-min (21,916.7 s user, 189.6 s system)
     - 418.5 CPU-min (24,903.9 s user, 203.7 s system), 113.6%
   * - ``make channel-check``
     - 175.5 CPU-min
     - 171.2 CPU-min
   * - signoff/kevco.toml
     - 89.2 CPU-min
     - 142.4 CPU-min
   * - signoff/kevco_loop.toml
     - 70.3 CPU-min
     - 68.1 CPU-min
   * - signoff/kevco_power.toml and kevco_temp.toml
     - 3.7 CPU-min and not in the run
     - 4.9 and 1.2 CPU-min
   * - Build, ``make test`` and the other configurations
     - 29.7 CPU-min
     - 30.7 CPU-min

Most of the rise is in kevco.toml, where the kit's model now lets the tt channel deck go through whole and the ss_cold one through its first window, where both stopped at 67.5 us before, while ``make channel-check`` now runs the ff_hot channel windows in place of the tt ones and two loop windows fewer (the design note on the kit-model stops on the drawn chain). The rest is the new devices' 9% on every channel deck. The bound is missed, and ``signoff/pending`` lists it as temperature_ci_cost with this figure and one recorded attempt, the pricing and placing of the devices above.

Power-down
----------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, on the AMD EPYC machine with 32 MiB of L3. After is commit b544bcf, run from 13:25, with the power-down: PD's buffer and inverter, the AND clock gate, the power-down devices of kevco_bias, kevco_opamp and kevco_loop, their redrawn layouts, signoff/kevco_power.toml and the pending list of the netlist's stops. Before is commit 79286d9, the last landing, run from 14:14, right after it. Beside after ran this session's editing, one datasheet write of a few CPU-seconds and a sampler that read the ngspice runs' CPU time from /proc every 2 s. Beside before ran the editing, one run of the datasheet's tests and one run of ``duplicates``, under a CPU-minute together. A first rehearsal, of commit 852d41e from 12:14, ran the same simulations but for the stand-ins, and ended with exit code 1, because the kit's model stopped runs of the new netlist that the pending list did not name yet (the design note on the kit-model stops on the drawn chain). A second, of commit 20bc445, was stopped after 29 minutes, because a test of the pending list's plan still expected the old list.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (79286d9)
     - First rehearsal (852d41e)
     - After (b544bcf)
   * - Wall time
     - 36.5 min
     - 39.0 min
     - 45.6 min, 124.8%
   * - CPU time of the whole run
     - 240.0 CPU-min (14,254.5 s user, 144.6 s system)
     - 225.5 CPU-min (13,383.5 s user, 145.6 s system), exit code 1
     - 289.7 CPU-min (17,231.2 s user, 147.8 s system), 120.7%
   * - Build (``make -j``)
     - 7.2 CPU-min
     - 7.3 CPU-min
     - 7.5 CPU-min
   * - ``make test``
     - 2.1 CPU-min
     - 2.2 CPU-min
     - 2.1 CPU-min
   * - ``make channel-check``
     - 57.5 CPU-min
     - 65.4 CPU-min
     - 136.0 CPU-min
   * - signoff/kevco.toml
     - 96.3 CPU-min
     - 74.0 CPU-min
     - 71.0 CPU-min
   * - signoff/kevco_loop.toml
     - 62.8 CPU-min
     - 59.0 CPU-min
     - 56.6 CPU-min
   * - signoff/kevco_power.toml
     - not in the run
     - 3.1 CPU-min
     - 3.2 CPU-min
   * - signoff/kevco_core.toml and kevco_sinc3.toml
     - 3.7 and 7.7 CPU-min
     - 3.6 and 8.0 CPU-min
     - 3.6 and 7.0 CPU-min
   * - The other six block configurations
     - 2.6 CPU-min
     - 2.7 CPU-min
     - 2.7 CPU-min

The devices were priced side by side on one open-mode window before they landed: ``python -m kevco.channel --corner tt --vin 0.25``, the step-limited build, on a copy of the tree of 79286d9 and on the working tree, at the same time on this machine with nothing else running, each of the four runs of a pair on a core of its own. Every run counted 79.

.. list-table::
   :header-rows: 1

   * - Channel netlist
     - CPU time of the window
   * - 79286d9, before
     - 433.1 and 430.6 CPU-s, in the two pairs
   * - Power-down with the latched gate sg13g2_lgcp_1 ahead of the clock buffer
     - 590.0 CPU-s (1.362 times) and 580.4 CPU-s (1.348 times)
   * - The blocks' power-down devices alone, with the old clock buffer and PD tied low
     - 464.2 CPU-s (1.078 times)
   * - Power-down with sg13g2_and2_2 in the clock buffer's place, as landed
     - 480.0 CPU-s (1.115 times)

The new runs cost seconds each, read by the sampler in the run after: the standby deck 19.8 to 25.2 CPU-s at a corner, the wake deck about 2 CPU-s and the loop mode's wake deck about 4 to 5 CPU-s at a corner and input, and signoff/kevco_power.toml 3.2 CPU-min in all with the planted fault's ten wake runs. The wake runs cost a tenth of a core_startup run (7.4 to 32.1 CPU-s in the same ``make channel-check``), because their transient starts from zero with no flip-flop and the supply steady for 190 us.

The rise is in the stand-ins. The kit's model stops more of signoff's runs on the power-down's netlist, the tt channel deck, the ss_cold agreement run and the loop windows at tt and ff_hot as well as those at ss_cold, so ``make channel-check`` runs them again with the step-limited build: the three tt windows took 371.8 to 583.5 CPU-s, the five ss_cold agreement inputs 46.3 to 95.5 CPU-s, and the six loop windows 515.8 to 802.7 CPU-s, about 74 CPU-minutes more than in the first rehearsal, while signoff's own runs that stop early cost less. The window's own rise of 11.5% adds about a tenth to every channel deck that goes through.

The bound is missed. After took 289.7 CPU-minutes and 45.6 minutes against the simulation time budget's 250 and 45 on this kind of machine, and 120.7% and 124.8% of before, run one after the other. Before itself took 240.0 CPU-minutes and 36.5 minutes here, so this machine ran slower than on the day of the budget, and the ratio is the figure to compare. ``signoff/pending`` lists the bound as power_down_ci_cost with this figure. The first attempt is the AND gate in the latched gate's place, which took the window from 1.36 to 1.115 times. The second and third attempts follow in the next section. Every stand-in runs signoff's own bench at its row's corners and nothing more, so what is left of the rise follows where the kit's model stops, which the netlist sets and no option of ngspice moves (the design note on the flip-flop NaN).

Commit b19beda, which changes only documents, the pending list's own rows and the datasheet's generator after b544bcf, ran ``.ci/run`` once more on a clean clone from 15:00 and ended with exit code 0 in 54.3 minutes and 334.1 CPU-minutes (19,893.4 s user, 153.2 s system). It is no cost figure, because ``make loop-settling`` and ``make power-down-window`` ran beside its first 20 minutes.

On 2 cores the run after would need at least 289.7 / 2 = 145 minutes, over CI's 120. On a machine 2.5 times slower, with 8 cores, it would take about 724 CPU-minutes and, at the same packing, about 114 minutes of wall time, at CI's limit.

Power-down: the second and third attempts at the bound
-------------------------------------------------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on the AMD EPYC machine with 32 MiB of L3, on 2026-12-23 from 16:51 to 20:03. Before is commit d129a3e, the last landing, which runs the same simulations as b544bcf. The second attempt is commit fc2f0ac, from 18:03: ``make channel-check`` starts one more run whenever the machine left a whole core idle over its 5 s poll. The third attempt is commit e1a215a, from 19:06: that look spans a minute, and kevco_sinc3's flow runs at the head of the chain of pytest and the block configurations instead of before every part. Beside the runs ran this session's editing and a sampler that read each ngspice run's CPU time from /proc every 2 s. Between the runs ran one open-mode window alone (17:50 to 18:01) and two probes (19:03 and 20:03), each ``signoff sim signoff/kevco.toml osc_sweep --corner tt -j 4`` on d129a3e's clone, 14 runs four at a time with nothing else running. All three ended with exit code 0 and the same verdicts: kevco.toml and kevco_loop.toml SIGNOFF OPEN only on the items of ``signoff/pending``, every other configuration SIGNOFF PASS, and CHANNEL-CHECK PASS.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (d129a3e)
     - Second attempt (fc2f0ac)
     - Third attempt (e1a215a)
   * - Wall time
     - 54.7 min
     - 59.0 min, 107.9%
     - 55.9 min, 102.1%
   * - CPU time of the whole run
     - 343.7 CPU-min (20,436.7 s user, 184.0 s system)
     - 406.7 CPU-min (24,191.6 s user, 207.8 s system), 118.3%
     - 383.7 CPU-min (22,833.8 s user, 186.8 s system), 111.6%
   * - Build until the first part starts
     - 5.5 min, 8.5 CPU-min
     - 6.2 min, 9.6 CPU-min
     - 2.2 min, 3.0 CPU-min; kevco_sinc3's flow 6.7 CPU-min in the chain
   * - ``make test``
     - 2.4 CPU-min
     - 2.9 CPU-min
     - 2.8 CPU-min
   * - ``make channel-check``
     - 170.3 CPU-min
     - 186.0 CPU-min, 8 runs started on idle cores
     - 184.8 CPU-min, 4 runs started on idle cores
   * - signoff/kevco.toml
     - 79.4 CPU-min, ended 36.2 min after CI's start
     - 102.5 CPU-min, ended 46.5 min after it
     - 92.1 CPU-min, ended 37.9 min after it
   * - signoff/kevco_loop.toml
     - 64.0 CPU-min
     - 82.1 CPU-min
     - 72.4 CPU-min
   * - signoff/kevco_power.toml, kevco_core.toml and kevco_sinc3.toml
     - 3.4, 3.7 and 9.1 CPU-min
     - 4.8, 4.8 and 9.9 CPU-min
     - 3.8, 4.4 and 10.1 CPU-min
   * - The other six block configurations
     - 2.9 CPU-min
     - 3.9 CPU-min
     - 3.5 CPU-min
   * - The same signoff runs (211 in the second, 209 in the third, matched by folder)
     - 137.2 CPU-min
     - 179.0 CPU-min, 130.5%
     - 158.9 CPU-min, 115.8%
   * - The same 48 runs of ``make channel-check``
     - 168.9 CPU-min
     - 184.8 CPU-min, 109.4%
     - 183.3 CPU-min, 108.6%
   * - signoff's 14 osc_sweep runs at tt, mean
     - 34.6 CPU-s
     - 48.7 CPU-s
     - 40.5 CPU-s

None of the three attempts changes a simulation, so every rise of CPU time above is the machine's, not the work's. The machine ran slower through the evening: the probe took 38.0 CPU-s a run at 19:03 and 42.5 CPU-s a run at 20:03, 11.7% more, and the open-mode window at tt and 0.25 V, alone at 17:50, took 680.6 CPU-s where the same netlist took 480.0 CPU-s beside commit 79286d9's in the pricing above. The second attempt ran 9 to 10 runs on the 8 cores from its 6th to its 21st minute, where before ran 8 to 9, because its 5 s look found the cores idle while signoff's configurations started their runs and between two of them, and signoff then took them back. Its same runs took 30.5% more CPU time, and the probe right after it took 38.0 CPU-s a run, signoff's posts included, against 34.6 in before and 48.7 in the second attempt, so some of that rise was the oversubscription and some the machine, which these runs cannot tell apart (the design note on the idle-core look). The third attempt's minute-long look never ran more runs than cores, and its build change started the parts 3.3 minutes sooner than before.

The bound stays missed. The one pair run against commit 79286d9 itself is b544bcf's, 120.7% of its CPU time and 124.8% of its wall time, and it remains the best figure in ``signoff/pending`` as power_down_ci_cost. The second and third attempts are each within the machine's drift of before on CPU time, which none of them could change, The third attempt's 102.1% of before's wall time and 111.6% of its CPU time came on a machine that ran its same runs 15.8% slower and the probe 11.7% slower; divided by those, they would be 88 to 91% of before's wall time and 96 to 100% of its CPU time on a machine of before's speed, an estimate and not a measurement. Every CPU-minute that the power-down added is in a run that a row needs: the stand-ins of the runs that the kit's model now stops take 170 to 185 CPU-minutes of ``make channel-check``, and the power-down's devices make each channel deck about 11.5% dearer. Where the sampler shows cores idle, it is in ``make channel-check``'s first 25 minutes, when it runs one loop window at a time, and in its last 3 minutes, when the reset-pulse window runs alone; a larger first share for ``make channel-check`` is the lever left, for a later change.

Loop mode's resolution at every corner
--------------------------------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on the AMD EPYC machine with 32 MiB of L3, with nothing else running but this session's editing. Before is commit 7b2d1b9, the last landing, from 07:24. After is commit 74b6874, from 08:05, right after it. After changes no simulation that CI runs: ``make resolution``, which CI does not run, now runs the loop mode in every window mode at every corner, and the rest is documents, the datasheet's generator, the pending list and the resolution tests. Both ended with exit code 0, and every figure of the README's row tables came out the same in both.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (7b2d1b9)
     - After (74b6874)
   * - Wall time
     - 37.5 min
     - 34.2 min, 91.1%
   * - CPU time of the whole run
     - 238.4 CPU-min (14,154.0 s user, 150.6 s system)
     - 221.1 CPU-min (13,127.8 s user, 137.2 s system), 92.7%
   * - Build (``make -j``)
     - 9.3 CPU-min
     - 7.8 CPU-min
   * - ``make test``
     - 2.1 CPU-min
     - 2.0 CPU-min
   * - ``make channel-check``
     - 55.2 CPU-min
     - 52.4 CPU-min
   * - signoff/kevco.toml
     - 95.2 CPU-min
     - 88.3 CPU-min
   * - signoff/kevco_loop.toml
     - 62.8 CPU-min
     - 57.7 CPU-min
   * - signoff/kevco_core.toml and kevco_sinc3.toml
     - 3.7 and 7.5 CPU-min
     - 3.3 and 6.9 CPU-min
   * - The other six block configurations
     - 2.7 CPU-min
     - 2.5 CPU-min

Both runs did the same simulations, so the 7.3% less CPU time after is this machine's speed, not the change. Every part took 5 to 16% less. Commit b484d39, whose CI runs the same simulations, took 264.2 CPU-minutes on this machine two and a half hours earlier (section CI cut), so its speed moved by about a tenth within the day. The loop mode's model and decimator were to raise CI's CPU time by at most a fifth, and that bound holds. Commit eaf1fea, which changes only how the datasheet's generator words a missing window mode, ran ``.ci/run`` once more on a fresh clone from 08:48, after both, and took 35.4 minutes and 232.3 CPU-minutes (13,802.5 s user, 132.8 s system), 97.4% of 7b2d1b9's, with exit code 0.

``python -m kevco.resolution -j 6 --channel-mode loop`` at commit e6f4def, which ran the loop mode in every window mode at all five corners, took 54.5 minutes and 321 CPU-minutes on the same machine from about 06:30, before the two rehearsals. Beside it, for its first 15 minutes, ran the model runs of the loop-mode SNR trial, two at a time for all but a few seconds (the design note on the loop mode's SNR).

CI cut
------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on the AMD EPYC machine with 32 MiB of L3, with nothing else running but this session's editing. Before is commit c23ce69, the last landing, from 20:25. During its last 30 minutes nothing but editing ran beside it. The first attempt is commit 11c4c56, from 23:06, and the second is commit 764289f, from 23:56, which changes only how .ci/run starts the parts. Beside the second ran one datasheet write of a few CPU-seconds during its build. Each run's CPU-seconds were read from /proc every 2 s by a sampler outside the project, and from ``make channel-check``'s own log. For the run before, the sampler started at 21:21, so its signoff runs that ended earlier are not in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (c23ce69)
     - First attempt (11c4c56)
     - Second attempt (764289f)
   * - Wall time
     - 78.3 min
     - 48.4 min, 61.9%
     - 46.0 min, 58.8%
   * - CPU time of the whole run
     - 447.9 CPU-min (26,673.8 s user, 197.4 s system)
     - 319.8 CPU-min (19,003.0 s user, 186.8 s system), 71.4%
     - 310.1 CPU-min (18,426.0 s user, 181.2 s system), 69.2%
   * - Build (``make -j`` in the attempts)
     - within make test
     - 8.7 CPU-min, 5.7 min of wall time
     - 9.2 CPU-min
   * - ``make test``
     - 12.6 CPU-min with the serial build, 13.0 min of wall time
     - 2.5 CPU-min, pytest beside signoff
     - 2.4 CPU-min
   * - ``make channel-check``
     - 149.6 CPU-min
     - 91.5 CPU-min
     - 85.4 CPU-min
   * - signoff/kevco.toml
     - 170.6 CPU-min
     - 116.3 CPU-min
     - 115.5 CPU-min
   * - signoff/kevco_loop.toml
     - 94.2 CPU-min
     - 81.4 CPU-min
     - 80.3 CPU-min
   * - signoff/kevco_core.toml and kevco_sinc3.toml
     - 8.6 and 9.0 CPU-min
     - 5.3 and 10.0 CPU-min
     - 5.3 and 8.8 CPU-min
   * - The other six block configurations
     - 3.2 CPU-min
     - 4.1 CPU-min
     - 3.3 CPU-min

The wall-time bound of 60% holds in the second attempt. The CPU bound of 60% (268.7 CPU-min here) is missed in both, and ``signoff/pending`` lists it as ci_cost with the best figure, 69.2%. The first attempt started up to 20 runs at once on 8 cores, and its stand-in windows took 30 to 50% more CPU time than the same windows in the run before (777.4 against 579.2 CPU-s for the tt window at 0.4 V). The second starts kevco.toml with four jobs, kevco_loop.toml with three, ``make channel-check`` with one and pytest and the block configurations one after the other, so that no more runs go than there are cores until a part hands its jobs on, and its windows took 11 to 33% more than before.

.. list-table:: CPU-seconds of the transistor runs
   :header-rows: 1

   * - Run
     - Before (c23ce69)
     - Second attempt (764289f)
   * - power deck at tt, stand-in
     - 1518.2, with the mapped counter on transistors
     - none: signoff's own run with the counter co-simulated goes through, 67.8
   * - loop window at tt, stand-in
     - 1432.2
     - 943.0, with the 64-clock settling span
   * - loop window at ss_cold, stand-in
     - 1488.8
     - none: signoff's own run now goes through, 891.7
   * - tt windows at 0.4, 0.25 and 0.1 V, stand-in
     - 579.2, 455.9 and 344.9
     - 652.1, 562.1 and 458.1
   * - ss_cold windows at 0.4, 0.25 and 0.1 V, stand-in
     - 534.8, 447.9 and 346.6
     - 0.1 V only, as the reset test's reference, 438.4
   * - reset-pulse window at ss_cold and 0.1 V
     - 415.5
     - 481.8
   * - agreement at ss_cold, stand-in
     - 112.4 and 84.9 at 0.175 and 0.325 V, beside the three windows
     - 120.0, 82.8, 74.0, 59.8 and 71.5 at the five inputs, three periods each
   * - loop agreement at tt, stand-in
     - 249.7 and 404.9
     - 254.8 and 351.2
   * - DAC steering fault
     - 102.3 for the faulted tt window, with kevco_steer redrawn in a copy
     - ten balance runs in signoff's faults check
   * - signoff's channel deck at ss_cold, ff_hot and tt
     - not sampled
     - 1558.8, 1564.4 and 116.4 (tt stops at 61.5 us of its first window, 0.4 V)
   * - signoff's agreement runs at tt, ss_cold and ff_hot
     - not sampled
     - 408.9, 343.2 (its transient operating point fails) and 387.9
   * - signoff's loop windows at tt, ss_cold and ff_hot
     - not sampled
     - 101.5 (stops at 75.0 us), 891.7 and 824.1
   * - signoff's osc_sweep runs
     - 60.0 to 91.5 each, six periods
     - 37.8 to 65.8 each, three periods

Runs that cannot be made smaller without losing what their rows check: the channel decks that signoff finishes (three 256-clock windows each), the three tt windows of channel_midscale_tt's stand-in, since signoff's tt deck stops in its first window, the ss_cold reset-pulse window with its window from rest, and the loop windows, whose settling span is already the loop's own. The loop mode's blocks cost 56% more CPU time in every open-mode deck (the design note on the bench cost levers), and no device of theirs can be merged.

On 2 cores the second attempt would need at least 310.1 / 2 = 155 minutes, over CI's 120. On a machine 2.5 times slower, with 8 cores, it would take about 775 CPU-minutes and, at the same packing, about 115 minutes of wall time, at CI's limit.

Third attempt
^^^^^^^^^^^^^

The third attempt was rehearsed twice on 2026-12-23, on the same machine and in the same way, with nothing else running but this session's editing: commit a055fd6 from 04:01 and commit b484d39 from 04:54, right after it. a055fd6 changes these against the second attempt:

- signoff's own ss_cold agreement run converges, because the agreement deck starts SUM and LFS at rest with a nodeset, so the ss_cold agreement row's stand-in (five agreement runs and the model's block runs) is gone (the design note on the bench cost levers);
- osc_sweep and the agreement deck time two FM periods instead of three, which moved no row's figure by more than a tenth of its margin and cuts each osc_sweep run by 22% and each agreement input by 14% (the same note);
- the loop window bench reads the loop agreement from its own windows at 0.4 and 0.1 V, so the short agreement runs at 0.1 and 0.4 V at every corner are gone (the design note on the loop agreement over one stretch);
- the balance deck runs the DAC's steering transient at 0 C and 70 C, and its 1 Tohm shunt makes each balance run cheaper than before;
- the loop_dynamics bench runs an .ac of the core's mirror input, about 2 CPU-s a run;
- kevco_steer holds the DAC's dump with a 3.2 R rppd string, which moves where the kit's model stops: signoff's tt channel deck and tt loop windows now go through, and its ss_cold channel deck (at 197.0 us) and its ss_cold loop window at 0.1 V (at 78.0 us) now stop (the design note on the kit-model stops on the drawn chain).

a055fd6 still listed the tt channel and loop window rows on the pending list, so its stand-in ran the tt windows again beside the new ss_cold ones, and it took 332.3 CPU-minutes (74.2%) and 49.7 minutes (63.5%). b484d39 takes those rows off the pending list, as signoff's own runs met them, and takes the reset pulse's reference from the ss_cold stand-in window again. It is the attempt that counts.

.. list-table::
   :header-rows: 1

   * - Part
     - Second attempt (764289f)
     - a055fd6
     - Third attempt (b484d39)
   * - Wall time
     - 46.0 min, 58.8%
     - 49.7 min, 63.5%
     - 40.2 min, 51.3%
   * - CPU time of the whole run
     - 310.1 CPU-min, 69.2%
     - 332.3 CPU-min (19,760.5 s user, 174.6 s system), 74.2%
     - 264.2 CPU-min (15,693.1 s user, 159.4 s system), 59.0%
   * - Build (``make -j``)
     - 9.2 CPU-min
     - 9.1 CPU-min
     - 7.9 CPU-min
   * - ``make test``
     - 2.4 CPU-min
     - 2.7 CPU-min
     - 2.4 CPU-min
   * - ``make channel-check``
     - 85.4 CPU-min
     - 112.9 CPU-min
     - 63.1 CPU-min
   * - signoff/kevco.toml
     - 115.5 CPU-min
     - 115.0 CPU-min
     - 106.9 CPU-min
   * - signoff/kevco_loop.toml
     - 80.3 CPU-min
     - 76.0 CPU-min
     - 69.1 CPU-min
   * - signoff/kevco_core.toml and kevco_sinc3.toml
     - 5.3 and 8.8 CPU-min
     - 4.8 and 8.6 CPU-min
     - 3.6 and 8.1 CPU-min
   * - The other six block configurations
     - 3.3 CPU-min
     - 3.2 CPU-min
     - 3.2 CPU-min

Both bounds hold in the third attempt: 59.0% of c23ce69's CPU time and 51.3% of its wall time, each run one after the other on this machine. The CPU bound holds by 1 percentage point, about 4.6 CPU-minutes, which is within the spread of this machine's speed between runs (an osc_sweep run took 49.6 CPU-s alone and 53.1 CPU-s in a rehearsal), so a rehearsal on another day could read either side of it.

.. list-table:: CPU-seconds of the transistor runs, third attempt
   :header-rows: 1

   * - Run
     - Second attempt (764289f)
     - Third attempt (b484d39)
   * - signoff's channel deck at tt, ss_cold and ff_hot
     - 116.4 (stops), 1558.8 and 1564.4
     - 1465.3, 387.4 (stops at 197.0 us) and 1448.9
   * - signoff's loop window bench at tt, ss_cold and ff_hot, with its block runs
     - 101.5 (stops), 891.7 and 824.1, the 0.4 V window alone
     - 1280.2, 90.5 (stops at 78.0 us of its 0.1 V window) and 1240.4, both windows
   * - signoff's loop agreement runs at three corners
     - 1227.5
     - none, the loop window bench reads them
   * - signoff's agreement runs at tt, ss_cold and ff_hot, with their block runs
     - 454.6, 389.2 (its operating point fails) and 435.2
     - 296.1, 285.2 and 307.3, two periods
   * - signoff's 30 osc_sweep runs of kevco.toml and 5 of kevco_core.toml
     - 1430.9 and 287.8
     - 1283.1 and 194.5, two periods
   * - signoff's balance runs and the faulted ones
     - 220.2 and 121.0
     - 88.8 and 43.8, with the steering transient and the shunt
   * - stand-in, channel windows at 0.4, 0.25 and 0.1 V
     - 652.1, 562.1 and 458.1 at tt
     - 674.2, 522.4 and 389.1 at ss_cold
   * - stand-in, reset-pulse window
     - 481.8 at ss_cold, beside its own reference window at ss_cold, 438.4
     - 413.1 at ss_cold, its reference being the stand-in's ss_cold window at 0.1 V
   * - stand-in, loop windows
     - 943.0 at tt and 0.4 V, and the short agreement runs 351.2 and 254.8
     - 859.4 and 526.7 at ss_cold and 0.4 and 0.1 V
   * - stand-in, agreement at ss_cold with its block runs
     - 408.1 for the five inputs and 73.5 for the block runs
     - none

On 2 cores the third attempt would need at least 264.2 / 2 = 132 minutes, still over CI's 120. On a machine 2.5 times slower, with 8 cores, it would take about 660 CPU-minutes and, at the same packing, about 100 minutes of wall time.

Loop mode's model and the sinc-cubed decimator
-----------------------------------------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on the AMD EPYC machine, with nothing else running beside them but this session's editing. Before is commit 3e62c99, the last landing, from 13:46. After is commit 7403335, from 14:26, right after it, with the loop_agreement and loop_figures benches of the model's loop mode, kevco_sinc3 and its block configuration, the counter's routed power in ``make flow``, and kevco_gm's shorter segments. It ended with exit code 1, because the kit's model now stops signoff's tt channel run and its ss_cold loop window, whose rows were not on the pending list. Commit d86a0d3 lists them and ran next, from 15:24, so its figures follow after's and not before's.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (3e62c99)
     - After (7403335)
     - Listed (d86a0d3)
   * - Wall time
     - 39.7 min
     - 55.1 min
     - 87.1 min
   * - CPU time of the whole run
     - 272.5 CPU-min (16,294.5 s user, 55.1 s system)
     - 341.9 CPU-min (20,427.0 s user, 90.0 s system), 125.5%
     - 489.1 CPU-min (29,212.6 s user, 134.5 s system), 179.5% of before
   * - ``make test`` (builds and pytest)
     - 2.3 CPU-min
     - 10.2 CPU-min, with the counter's flow and kevco_sinc3's flow
     - 11.4 CPU-min
   * - ``make channel-check``
     - 81.5 CPU-min
     - 93.3 CPU-min, with the tt loop agreement runs and their block runs
     - 177.4 CPU-min, with the tt channel windows and the ss_cold loop window as well
   * - signoff/kevco.toml
     - 126.8 CPU-min
     - 143.7 CPU-min, with its tt channel run stopped at 61.5 us and its ss_cold channel run through
     - 180.6 CPU-min
   * - signoff/kevco_loop.toml
     - 52.8 CPU-min
     - 77.9 CPU-min, with loop_agreement at three corners and loop_figures at three, and its ss_cold window stopped at 543.0 us
     - 98.9 CPU-min
   * - signoff/kevco_sinc3.toml
     - none
     - 7.5 CPU-min
     - 9.3 CPU-min
   * - signoff/kevco_core.toml
     - 6.6 CPU-min
     - 6.7 CPU-min, on the same netlist
     - 8.4 CPU-min
   * - The block configurations
     - 2.3 CPU-min, six blocks
     - 2.4 CPU-min, six blocks
     - 3.1 CPU-min, six blocks

The bound of a fifth is missed, and ``signoff/pending`` lists it as loop_model_ci_cost. The new benches cost what their runs by hand did: loop_agreement about 7.7 CPU-min at a corner where the kit's model lets both short runs finish, and loop_figures 3.5 CPU-min at a corner. The two routed logic blocks add 13 CPU-min. The rest comes from where the kit's model stops: kevco_gm's shorter segments moved the stops, so that signoff's ss_cold channel run now goes through, which costs its three windows, while the tt channel run and the ss_cold loop window stop and need their stand-ins in ``make channel-check``.

Loop mode's blocks drawn
------------------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on the AMD EPYC machine. After is commit 763fd32, from 08:37, with kevco_loop, kevco_steer and kevco_gm drawn, their three block configurations, every channel deck on the merged extraction of all seven blocks, the loop mode's rppd chains joined and the pending list of those netlists. Before is commit ed0f1a7, the last landing, from 09:18. Both ended with exit code 0. Beside after ran only this session's editing. Beside before ran the editing, one datasheet write, a few short pytest runs and redraws of the seven GDS files, under a CPU-minute in all. The commits after 763fd32 change documents, the datasheet's generator and the drawing primitives, whose GDS keeps the same shapes in every block.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (ed0f1a7)
     - After (763fd32)
   * - Wall time
     - 40.3 min
     - 39.3 min
   * - CPU time of the whole run
     - 266.3 CPU-min (15,928.6 s user, 52.1 s system)
     - 270.3 CPU-min (16,162.5 s user, 52.5 s system), 101.5%
   * - ``make test`` (builds and pytest)
     - 2.2 CPU-min
     - 2.3 CPU-min
   * - ``make channel-check``
     - 94.6 CPU-min, with the three tt windows and the ss_cold loop window
     - 80.2 CPU-min, with the tt loop window, the ss_cold agreement inputs and the faulted tt loop window
   * - signoff/kevco.toml
     - 119.7 CPU-min, with its tt channel run stopped at 133.0 us of the 0.25 V window
     - 125.7 CPU-min, with its tt channel run through and its ss_cold agreement run stopped at 44.5 us
   * - signoff/kevco_loop.toml
     - 41.9 CPU-min, with its ss_cold window stopped at 160.5 us
     - 53.0 CPU-min, with its ss_cold window through and its tt window stopped at 215.0 us
   * - signoff/kevco_core.toml
     - 6.9 CPU-min
     - 6.7 CPU-min, on the same netlist
   * - The block configurations
     - 1.1 CPU-min, three blocks
     - 2.4 CPU-min, six blocks (kevco_filter.toml 0.8, kevco_steer.toml 0.3, kevco_gm.toml 0.2)

The drawn blocks stay within the bound of a 10% rise. The extraction makes each channel deck cost a little more, since its wiring adds nodes: the stand-in's ss_cold windows took 551.0, 449.5 and 338.1 CPU-s after against 510.3, 415.1 and 311.9 before, and its reset-pulse window 383.7 against 345.6 CPU-s. The kit's model now finishes the tt channel and the ss_cold loop window, and stops the tt loop window and the ss_cold agreement run instead, so the stand-in runs one loop window and two short agreement inputs where it ran three windows and a loop window. Without the joined chains every channel deck would have cost about 13% more (the design note on the merged extraction).

The same commit ed0f1a7 took 333.6 CPU-minutes at 06:50 (the section below) and 266.3 at 09:18, with the same runs and exit code, and kevco_core.toml, whose netlist did not change, took 8.6 and 6.9 CPU-minutes. The machine's speed therefore moves by a fifth over a few hours, and only runs made one after the other can be compared.

Commit 4542cbf, the base of the loop mode's corners, ran once more at 10:01, right after before, and took 33.6 minutes and 207.1 CPU-minutes (12,384.4 s user, 41.4 s system), with exit code 0: ``make test`` 2.2, ``make channel-check`` 54.8, kevco.toml 121.1, kevco_loop.toml 20.6, kevco_core.toml 7.0 and the three block configurations 1.3 CPU-minutes. Against it, ed0f1a7 took 128.6% and 763fd32 130.5%, so the loop mode's corners still miss their bound of a quarter, which ``signoff/pending`` lists as loop_corners_ci_cost. Of ed0f1a7's 59.2 more CPU-minutes, 39.8 are in ``make channel-check`` and 21.3 in kevco_loop.toml, while kevco.toml took 1.4 less.

Loop mode over corners
----------------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on the AMD EPYC machine. Before is commit 4542cbf, the last landing, from 01:20. After is commit a603751, from 04:47, with the loop mode's rows at every corner, the resized copies, C1 of 9.1 pF, the 1 Tohm shunt in the channel fixture and the 10 ns step of the model's block runs. Between them, a first rehearsal of commit ed8308e, from 03:50, ended with exit code 1, because the kit's model stopped signoff's own tt channel run, whose row was not yet on the pending list. Nothing else ran beside before. Beside each after run ran this session's editing and a few pytest runs of the datasheet's and the stand-in's tests, under 90 CPU-s in all, and one datasheet write of 4 CPU-s beside a603751.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (4542cbf)
     - First after (ed8308e)
     - After (a603751)
     - After against before
   * - Wall time
     - 41.9 min
     - 55.2 min
     - 53.0 min
     - 126.5%
   * - CPU time of the whole run
     - 259.8 CPU-min (15,525.1 s user, 63.0 s system)
     - 373.5 CPU-min (22,311.6 s user, 95.9 s system)
     - 353.3 CPU-min (21,113.5 s user, 83.3 s system)
     - 136.0%
   * - ``make test`` (builds and pytest)
     - 2.7 CPU-min
     - 3.5 CPU-min
     - 2.6 CPU-min
     -
   * - ``make channel-check``
     - 68.3 CPU-min, standing in for three 'tool:' rows
     - 104.4 CPU-min, standing in for four, with the ss_cold loop window
     - 123.5 CPU-min, standing in for five 'tool:' rows, with the tt windows and the ss_cold loop window
     -
   * - signoff/kevco.toml
     - 152.4 CPU-min
     - 182.1 CPU-min
     - 159.7 CPU-min, with its tt channel run stopped at 133.0 us of the 0.25 V window
     -
   * - signoff/kevco_loop.toml
     - 26.2 CPU-min, one counted window
     - 70.2 CPU-min, three counted windows (the ss_cold one stopped at 160.5 us), the balance, dynamics and margin runs at five corners
     - 56.8 CPU-min
     -
   * - signoff/kevco_core.toml
     - 8.6 CPU-min
     - 11.3 CPU-min, on an unchanged netlist
     - 9.1 CPU-min, on an unchanged netlist
     -
   * - signoff/kevco_bias.toml, kevco_opamp.toml and kevco_vi.toml
     - 1.6 CPU-min together
     - 2.0 CPU-min together
     - 1.6 CPU-min together
     -

The loop mode's corners were to raise CI's CPU time by at most a quarter, and they raised it to 136.0% of the run before. Two causes add up. The new counted windows at ss_cold and ff_hot cost a window each, about 20 CPU-min, and the kit's model stops signoff's ss_cold window at 160.5 us, so ``make channel-check`` runs it again with the step-limited build (1434.3 CPU-s in the run after). The resized copies and the shunt changed every channel deck's netlist, and the kit's model now stops signoff's tt channel run at 133.0 us of its 0.25 V window, so ``make channel-check`` also runs the three tt windows. The parts whose netlists and decks did not change cost about as much as before (kevco_core.toml 9.1 against 8.6 CPU-min on the same netlist), while the first rehearsal after, at ed8308e, had given them about a third more beside the same load, so each part's figure moves with the load beside it. The balance, dynamics and margin runs cost about 4 CPU-min together, and the 10 ns step of the model's block runs about 4 CPU-min. The wall time of 53.0 min is under 100 minutes.

On 2 cores of this machine the run after would need at least 353.3 / 2 = 177 minutes, over CI's limit of 120, as the run before (130 minutes) already did.

The bound stays missed, and ``signoff/pending`` lists it as loop_corners_ci_cost. A third pair, ed0f1a7 and 4542cbf run one after the other at 09:18 and 10:01, gave 128.6% (the section above). The two new counted windows cost what the plan expected. The overrun is the stand-ins for the two runs that the kit's model stops, the three tt channel windows (29.4 CPU-min in the run after) and the ss_cold loop window (23.9 CPU-min), less what signoff's own stopped runs no longer cost. The plan's budget holds only where the kit's model finishes these runs, and no option of ngspice removes its NaN (the design note on the flip-flop NaN). These levers were measured on the same machine and came to nothing:

- The 1 Tohm shunt costs no CPU time. The first 40 us of the tt window at 0.25 V, cut from the rehearsal's own run and run with the step-limited build, took 59.3 CPU-s with the shunt and 61.5 CPU-s without it, over the same 9,406 and 9,409 time points.
- Running eight ngspice jobs at once, as CI does, costs each about 5% more than running one alone. The tt osc_sweep run of kevco_core.toml, cut from the rehearsal, took 91.6 CPU-s alone and 93.7 to 99.8 CPU-s as one of eight copies started together.

A later rehearsal of commit ed0f1a7, whose CI runs are those of a603751, took 50.0 minutes and 333.6 CPU-minutes (19,939.3 s user, 78.3 s system) from 06:50, with nothing else running but file editing, and ended with exit code 0. That is 5.6% under the run of a603751 for the same work, and 128.4% of the run of 4542cbf from 01:20, so the figures of one machine move by about a twentieth between runs of the same work.


Loop mode
---------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on this machine with nothing else running but this session's editing. Before is commit 38c4999, the last landing. After is commit 1271b6b, with the loop mode's blocks in the channel, the channel fixture's nodesets, kevco_loop.toml, and every tool run kept in the CI script's session. After ran first, from 18:10, and before from 19:36.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (38c4999)
     - After (1271b6b)
     - After against before
   * - Wall time
     - 61.1 min
     - 83.5 min
     - 136.7%
   * - CPU time of the whole run
     - 363.1 CPU-min (21,646.3 s user, 142.1 s system)
     - 526.3 CPU-min (31,406.4 s user, 169.6 s system)
     - 144.9%
   * - ``make test`` (builds and pytest)
     - 4.4 CPU-min
     - 5.1 CPU-min
     -
   * - ``make channel-check``
     - 110.2 CPU-min, standing in for four 'tool:' rows
     - 142.4 CPU-min, standing in for three 'tool:' rows and the planted DAC fault
     -
   * - signoff/kevco.toml
     - 229.1 CPU-min
     - 302.4 CPU-min
     -
   * - signoff/kevco_loop.toml
     - none
     - 55.2 CPU-min, with its counted window through the kit's model and the planted DAC fault
     -
   * - signoff/kevco_core.toml
     - 16.6 CPU-min
     - 18.0 CPU-min, on an unchanged netlist
     -
   * - signoff/kevco_bias.toml, kevco_opamp.toml and kevco_vi.toml
     - 2.7 CPU-min together
     - 3.1 CPU-min together
     -

Both bounds of the loop mode's issue hold on this pair: the CPU time rose by 44.9%, under half, and the wall time of 83.5 minutes is under 90. Both runs ended with exit code 0. The commits after 1271b6b take the DAC fault's row off the pending list and change documents and tests, so their ``make channel-check`` runs without the fault's stand-in, which took 222.9 CPU-s here. A third rehearsal, of commit 0241bf7 from 20:42, ended with exit code 0 in 83.9 minutes and 516.5 CPU-minutes (30,827.6 s user, 165.1 s system), 142.3% of before.

The open-mode window was measured side by side before the blocks landed: ``make channel CORNER=tt VIN=0.25`` at commit 38c4999 and on the channel with the loop mode's blocks, at the same time on this machine with the step-limited build. Both counted 79. The window took 638.9 CPU-s before and 1057.4 CPU-s with the new blocks, 1.65 times, against the 1.4 times that the plan expected from the device count. The first 30 us of the same deck, with ``rusage all``, gave 9,005 and 9,068 time points, 29,853 and 30,198 iterations, and 721 and 1,065 circuit equations, and the matrix load time rose from 61.2 to 97.6 s. So the new blocks cost their device evaluations at every iteration, on or off, and add almost no time points. Variants of the first 80 us, each with one new block taken out, put about a fifth of the rise in kevco_dac and two fifths in kevco_loop.

In the run after, the longest single runs were signoff's tt and ff_hot channel runs through the kit's model, 60.6 and 62.1 minutes of wall time, the power deck of ``make channel-check`` (2894.5 CPU-s) and signoff's own loop window at tt and 0.4 V, which now goes through. The stand-in's three ss_cold windows took 1468.9, 1191.0 and 939.2 CPU-s and its reset-pulse window 1054.5 CPU-s. The whole run is shorter than the first rehearsal of the loop mode, at commit b03668e, which was still running after 112 minutes for two reasons that 1271b6b fixes. The tool runner then started each of ``make channel-check``'s runs in a session of its own, which the kernel's autogroup scheduler weighs as much as all of signoff's runs together, so signoff's channel runs got about half a core and timed out at 90 minutes (the design note on the CI's session shares). And with the open mode's operating point failing at ss_cold, more rows stood on the pending list, so ``make channel-check`` ran the loop window, the agreement inputs and their block runs again with the step-limited build.

Stretch linearity
-----------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on this machine. Before is commit 4f70d07, the last landing. After is commit e5f04a2, with the ring's triode degeneration, its 2 um switches and its 26.4 um caps, the stand-in for core_startup and the power deck back in ``make channel-check``. Neither had the machine to itself. Beside before ran the design's scratch sweeps, three to five ngspice threads for most of its run, and beside after ran ``make resolution JOBS=2`` and one 1024-clock ``make channel`` window, three threads for its first 43 minutes, and then the rerun of the power deck given below, with two channel windows, three threads for its last 23 minutes.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (4f70d07)
     - After (e5f04a2)
     - After against before
   * - Wall time
     - 81.6 min
     - 64.2 min
     - 78.7%
   * - CPU time of the whole run
     - 386.9 CPU-min (23,058.6 s user, 155.1 s system)
     - 278.1 CPU-min (16,571.0 s user, 112.9 s system)
     - 71.9%
   * - ``make test`` (builds and pytest)
     - 4.2 CPU-min
     - 3.9 CPU-min
     -
   * - ``make channel-check``
     - 96.9 CPU-min, standing in for three 'tool:' rows, with the tt and ss_cold channel windows
     - 87.5 CPU-min, standing in for four 'tool:' rows, with the power deck and 20 start-up runs and without the tt windows
     -
   * - signoff/kevco.toml
     - 262.9 CPU-min, with its power deck and tt channel through the kit's model
     - 170.9 CPU-min, with its tt channel through and its power deck stopped at 4.0 us by the kit's model
     -
   * - signoff/kevco_core.toml
     - 19.5 CPU-min
     - 13.1 CPU-min
     -
   * - signoff/kevco_bias.toml, kevco_opamp.toml and kevco_vi.toml
     - 3.4 CPU-min together
     - 2.7 CPU-min together
     -

The run after ended with exit code 1, for two reasons that later commits fix. ``make channel-check`` ran every run, but its post refused the power deck's average, which held 20.1 clock periods against the 16 to 20 that the power row needs, because five periods of the compensated ring at tt and 0.4 V (about 249 kHz) take just over 20 us. Commit 41c3158 averages over four ring periods where five exceed 20 clocks. And kevco.toml ended SIGNOFF FAIL, because the kit's model stopped the faulted snr run at ss_cold of the planted op-amp pair fault, which is now listed in signoff/pending. Neither change adds a simulation, so the whole run's CPU time stands. The CPU time fell most where the kit's model now stops signoff's power deck early, which ``make channel-check`` then runs with the step-limited build instead. Each part's figure moves by up to a sixth with the load beside it, so compare the whole run's figure.

After the rehearsal, the power deck of ``make channel-check`` was run again at commit 41c3158, with the step-limited build on the same netlists, beside the stand-in's ss_cold window at 0.1 V and the reset-pulse window, which every stand-in run plans. It took 2107.3 CPU-s, averaged over 16.0 clock periods (four ring periods), gave 14.71 uW against 14.67 uW before the compensation, and met supply_power, and that run of ``make channel-check`` ended CHANNEL-CHECK PASS in 49.9 CPU-minutes.

The 20 start-up runs of the stand-in took 643 CPU-s together. ``make resolution JOBS=2`` took 82.6 CPU-minutes and 42.9 minutes at commit c10fa0c, whose core e5f04a2 keeps, and the 1024-clock window of ``make channel CORNER=tt VIN=0.25 WINDOW=1`` took 2503.1 CPU-s.

On 2 cores of this machine the run after would need at least 278.1 / 2 = 139 minutes, over CI's limit of 120. CI runs on the submitting session's machine, which had 8 cores here.

Window modes
------------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on this machine. Before is commit 72cd692, the last landing, with the 256-clock counter. After is commit af407b1, with the window modes, the model's flicker noise and the wider counter in the power deck. After ran first. Its last 4 minutes, while kevco.toml ran its planted faults, overlapped the first 4 minutes of before, and a few single-threaded runs of a few CPU-seconds each (the datasheet's model window and its plots) ran beside before. Otherwise each had the machine to itself.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (72cd692)
     - After (af407b1)
     - After against before
   * - Wall time
     - 62.2 min
     - 70.6 min
     - 113.5%
   * - CPU time of the whole run
     - 378.0 CPU-min (22,531.8 s user, 146.4 s system)
     - 402.5 CPU-min (23,998.4 s user, 151.1 s system)
     - 106.5%
   * - ``make test`` (builds and pytest)
     - 3.2 CPU-min
     - 4.4 CPU-min, with the noise source's runs at three steps and the d_cosim port-order test
     -
   * - ``make channel-check``
     - 121.5 CPU-min in 11 runs, standing in for four 'tool:' rows, with the power deck
     - 103.9 CPU-min in 10 runs, standing in for three 'tool:' rows, without the power deck
     -
   * - signoff/kevco.toml
     - 231.4 CPU-min, with its tt and ss_cold channel runs, its power deck and its ss_cold agreement run stopped by the kit's model
     - 271.5 CPU-min, with its power deck through with the kit's model, and its tt and ss_cold channel runs and its ss_cold agreement run stopped
     -
   * - signoff/kevco_core.toml
     - 17.9 CPU-min
     - 19.6 CPU-min
     -
   * - signoff/kevco_bias.toml, kevco_opamp.toml and kevco_vi.toml
     - 4.0 CPU-min together
     - 3.0 CPU-min together
     -

The window modes stay within the bound of a 10% rise in CPU time. Both runs ended with exit code 0, with kevco.toml SIGNOFF OPEN and the four block configurations SIGNOFF PASS. The wall time rose more than the CPU time, because kevco.toml, the part that ends last, now holds the whole power deck with the kit's model, which ``make channel-check`` ran beside it before, and kevco.toml's 40 more CPU-minutes over its 5 jobs come to about 8 minutes. Each part's figure moves by up to a sixth with the load beside it, so compare the whole run's figure.

The power deck holds the mapped counter on transistors, which grew from 30 flip-flops and 117 cells to 51 and 203. Run side by side with the step-limited build on the extracted chain, both decks started together beside other work, the deck of 72cd692 took 1425.3 CPU-s and gave 14.06 uW, and the deck of af407b1 took 2553.4 CPU-s (1.79 times) and gave 14.67 uW. The review of the plan expected about two thirds more. With the wider counter signoff's own power deck goes through with the kit's model, where it stopped at 16.5 us before, so the deck now runs once in CI at its whole cost, in kevco.toml, and ``make channel-check`` no longer runs it.

The 1024-clock window of ``make channel CORNER=tt VIN=0.25 WINDOW=1`` took 3082.6 CPU-s with the step-limited build, about four times a 256-clock tt window (the tt windows of the rehearsal after took 668.5 to 1040.5 CPU-s). It is a make target and not part of CI. ``make resolution`` took 112 CPU-minutes and 38.1 minutes on 3 cores at commit 75cc31e, of which the block runs took 11.7.

On 2 cores of this machine the run after would need at least 402.5 / 2 = 201 minutes, over CI's limit of 120, as the run before already did. CI runs on the submitting session's machine, which had 8 cores here.

Drawn chain
-----------

Each CI run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME, CI=true and TERM unset, timed by ``/usr/bin/time -v``, one after the other on this machine, each with the machine to itself. Before is commit 6dd1b33, with the bias reference, the op-amp and the V-I converter on their schematics with estimated wire loads. After is commit 730b638, with all four blocks drawn and the three planted faults of the bias reference and the op-amp drawn in their layouts as well. Between them, commit 8da6982 moved the rppd bodies' capacitance to the ends of their segments in the merged netlists. That commit ended with SIGNOFF FAIL for kevco.toml, because the kit's model stopped its core_startup run at ss_cold, and the move was taken back (the design note on the kit-model stops on the drawn chain).

.. list-table::
   :header-rows: 1

   * - Part
     - Before (6dd1b33)
     - Bodies moved (8da6982)
     - After (730b638)
     - After against before
   * - Wall time
     - 58.3 min
     - 54.3 min
     - 55.1 min
     - 95%
   * - CPU time of the whole run
     - 325.9 CPU-min (19,430.7 s user, 121.7 s system)
     - 331.6 CPU-min (19,770.8 s user, 126.9 s system)
     - 347.7 CPU-min (20,727.8 s user, 133.5 s system)
     - 106.7%
   * - ``make test`` (builds and pytest)
     - 3.4 CPU-min
     - 2.7 CPU-min
     - 3.0 CPU-min, with the four layouts, their extractions and LEF views
     -
   * - ``make channel-check``
     - 24.2 CPU-min in 2 runs (the ss_cold window at 0.1 V 696.9 CPU-s, the reset-pulse window 751.2)
     - 102.2 CPU-min in 8 runs, standing in for three 'tool:' rows: the power deck 1372.1 CPU-s, three tt windows 540.8 to 866.7, three ss_cold windows 527.8 to 823.3, the reset-pulse window 617.0
     - 112.0 CPU-min in 11 runs, standing in for four 'tool:' rows: the power deck 1385.9 CPU-s, three tt windows 538.9 to 911.1, three ss_cold windows 528.6 to 825.6, the reset-pulse window 639.8, two ss_cold agreement runs 149.3 and 124.2, and the model's ss_cold block runs
     -
   * - signoff/kevco.toml
     - 279.5 CPU-min, every run through
     - 208.3 CPU-min, with its tt and ss_cold channel runs, its power deck and its ss_cold core_startup run stopped by the kit's model
     - 212.1 CPU-min, with its tt and ss_cold channel runs, its power deck and its ss_cold agreement run stopped by the kit's model
     -
   * - signoff/kevco_core.toml
     - 17.4 CPU-min
     - 15.0 CPU-min
     - 17.2 CPU-min
     -
   * - signoff/kevco_bias.toml, kevco_opamp.toml and kevco_vi.toml
     - 1.3 CPU-min together, schematic rows only
     - 3.4 CPU-min together, with DRC, LVS, LEF and the rows at five corners on the extraction
     - 3.4 CPU-min together, with DRC, LVS, LEF and the rows at five corners on the extraction
     -

The drawn chain stays within the bound of a 10% rise. The drawn netlists cost no more a run than the schematic chain did (the single runs below), and the three block configurations add 2.1 CPU-minutes. The rest of the rise is ``make channel-check``, which now runs with the step-limited build every run whose row the kit's model stopped (87.8 CPU-minutes more), while signoff's own runs of those rows stop early and cost less (kevco.toml 67.4 CPU-minutes less). Each part's figure moves by up to a sixth with the load beside it, so compare the whole run's figure.

An earlier pair of rehearsals on this machine gave 296.5 CPU-minutes before (6dd1b33, with up to five single-threaded runs of the drawing work beside it) and 426.7 after (commit 580fb1a, which named the same four layouts but ended with SIGNOFF FAIL, because three planted faults then patched only the schematics). Its channel-check took 142.1 CPU-minutes for the same four 'tool:' rows, and kevco.toml 255.3. The rehearsals of this section were made one after the other, each alone on the machine, and they replace that pair.

On 2 cores of this machine the run after would need at least 347.7 / 2 = 174 minutes, over CI's limit of 120, and the run before at least 163. CI runs on the submitting session's machine, which had 8 cores here, where the run after took 55.1 minutes.

Single runs, side by side
-------------------------

Each set ran at the same time on this machine, by kevco.spice with the netlists read ahead of the deck.

.. list-table::
   :header-rows: 1

   * - Run
     - Schematic chain with estimated wire loads
     - Drawn chain, merged
     - Other
   * - ss_cold channel window at 0.1 V, step-limited build, whole window
     - 666.4 CPU-s
     - 655.0 CPU-s
     - 620.9 CPU-s with the rppd body nets dropped
   * - tt channel deck at 0.25 V, kit's build, first 30 us, two pairs
     - 59.7 and 50.6 CPU-s, 29,990 Newton iterations
     - 51.4 and 50.2 CPU-s, 29,933 iterations
     - 48.8 and 46.5 CPU-s, 29,956 iterations, with the body nets dropped
   * - the same, once, beside Magic's own netlists of the three new blocks
     - 51.7 CPU-s
     - 54.6 CPU-s
     - 64.1 CPU-s with Magic's unmerged netlists of kevco_bias, kevco_opamp and kevco_vi, so the merge pays
   * - power deck, kit's build, first 10 us
     - 223.1 CPU-s
     - 223.9 CPU-s
     - 

Earlier work on another machine
-------------------------------

Every figure of the sections below was measured on one machine, on 2026-12-20: a virtual machine whose CPU ``lscpu`` names "AMD EPYC", with 8 cores, one thread a core, 32 MiB of L3 cache and 23 GiB of memory. Machines of this workplace differ by about two times in CPU time for the same run, so compare the figures as ratios, each against its own reference on this machine. The CPU time of a part is the user and system time of its process tree, which .ci/run now records with ``/usr/bin/time`` and prints at the end of its log. Load raises CPU time, so a run measured beside others costs more than the same run alone.

CI before and after
~~~~~~~~~~~~~~~~~~~

Each run is ``.ci/run`` on a clean clone beside a copy of shared/, with an empty HOME and CI=true, timed by ``/usr/bin/time -v``.

- Before: commit b20550f, the last landing, with the lock of that commit beside it, because its channel-check reads the rows of that lock. It ran with TERM=xterm, because with TERM unset its ``make test`` hangs for good (the design note on the Yosys hang). For about 25 of its 53 minutes up to four short runs of these measurements ran beside it, about 9 CPU-minutes in all, which is not in its figure but loaded the machine.
- Between: commit aed76e6, with TERM unset, after the stand-in's cut, the inverter that drives CLK and the x86-64-v3 build.
- After: commit 4a3a8f4, with TERM unset, which also compares the model's ones of SD inside signoff's agreement bench, so that the stand-in runs only the reset-pulse window and its reference, and factors the power deck with KLU.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (b20550f)
     - Between (aed76e6)
     - After (4a3a8f4)
   * - Wall time
     - 52.7 min
     - 42.3 min
     - 35.9 min
   * - CPU time of the whole run
     - 335.2 CPU-min (20,010.7 s user, 98.8 s system)
     - 244.9 CPU-min (14,599.6 s user, 95.8 s system)
     - 192.8 CPU-min (11,489.2 s user, 80.0 s system)
   * - Against the run before
     - 100%
     - 73.1%
     - 57.5%
   * - ``make test`` (builds and pytest)
     - not recorded apart
     - 1.9 CPU-min
     - 1.8 CPU-min
   * - ``make channel-check``
     - 142.3 CPU-min in its 23 ngspice runs (9 windows 91.7, the reset-pulse window 8.0, the power deck 23.0, 6 agreement runs 13.3, 3 model block runs 6.2)
     - 32.4 CPU-min in its 6 ngspice runs (3 ss_cold windows 24.1, the reset-pulse window 6.3, the model block runs 1.8)
     - 12.3 CPU-min in its 2 ngspice runs (the ss_cold window at 0.1 V 5.8, the reset-pulse window 6.4)
   * - signoff/kevco.toml
     - about 179, the rest of the total after the other parts, taking kevco_core.toml and ``make test`` at their figures after
     - 198.1 CPU-min
     - 166.8 CPU-min
   * - signoff/kevco_core.toml
     - not recorded apart
     - 11.6 CPU-min
     - 11.0 CPU-min
   * - signoff/kevco_bias.toml, kevco_opamp.toml and kevco_vi.toml
     - not in CI
     - 0.9 CPU-min together
     - 0.9 CPU-min together

signoff/kevco.toml costs more between than before, because its own runs with the kit's PSP model now go through where they stopped before: the ss_cold channel run (stopped at 167.0 us of its second window), the power deck (stopped at 27.5 us of its 40.5 us) and the ss_cold agreement run (stopped at 40.5 us of its first input). It cost 31 CPU-minutes less after than between, of which KLU in the power deck accounts for about 2.5 (its single runs below). The rest is load: after, ``make channel-check`` ended within 9 minutes, so kevco.toml ran its 6 jobs on a machine with cores to spare, where between, 9 to 12 jobs shared the 8 cores for its first 20 minutes. The figures of one part therefore move by up to a sixth with the load beside it, and the whole run's figure is the one to compare.

Levers
~~~~~~

Each lever was measured side by side with its reference on this machine, in runs started together.

.. list-table::
   :header-rows: 1

   * - Lever
     - What was measured
     - Kept
   * - ``make channel-check`` plans its runs from the 'tool:' rows of ``signoff/pending`` (the lock splits the midscale and agreement rows by corner)
     - With the three 'tool:' rows that the lock left, the baseline's own runs give 68.4 of its 142.3 CPU-minutes: the power deck 23.0, the three ss_cold windows 30.8, the reset-pulse window 8.0, two agreement runs 4.6 and one model block run 2.0
     - yes
   * - CLK driven from a kit inverter (sg13g2_inv_1) in place of a buffer
     - The first 30 us of the tt window at 0.25 V with the step-limited build: 29,774 against 31,943 Newton iterations and 52.1 against 57.9 CPU-s. With it, signoff's own runs of the channel, power and agreement decks went through at every corner, so no 'tool:' row is left and the stand-in runs only its ss_cold windows, the model's ss_cold block runs and the reset-pulse window
     - yes
   * - The step-limited PSP build for x86-64-v3 in place of generic x86-64
     - The same 30 us: 41.0 against 46.7 CPU-s at the same iteration count; the kit's own build took 40.0
     - yes, where the CPU has AVX2 and FMA
   * - Clock source edges of 0.1, 0.2 or 0.5 ns, in place of 2 ns, into the inverter
     - The first 30 us of the tt window with the kit's build: 26,247, 27,225 and 27,971 against 29,990 Newton iterations. With 0.1 or 0.2 ns edges signoff's ss_cold channel run stopped at 31.5 us of its first window, and with 0.5 ns edges its ss_cold agreement run stopped at 31.5 us, with "Timestep too small" each time
     - no, the 2 ns edges stay
   * - The model's ones of SD compared with the channel's over the clocks of each run of signoff's agreement bench, in place of the stand-in's first-window comparison at ss_cold
     - Frees the stand-in of its ss_cold windows at 0.25 and 0.4 V and its model block runs, 19.6 CPU-minutes in the run between, and adds no simulation to signoff. It compares every corner and all five inputs over 26 to 108 clocks, where the stand-in compared ss_cold alone over 256
     - yes
   * - KLU in the power deck
     - The first 10 us of the power deck with the kit's build: 188.4 against 238.1 CPU-s, at 10,696 against 10,700 iterations. The whole deck with the committed 2 ns edges: 970.5 against 1121.4 CPU-s, at 14.063 against 14.064 uW. In the channel deck KLU saved nothing (29.5 against 30.2 CPU-s)
     - yes, in the power deck alone, since KLU breaks .noise
   * - chgtol of 1e-13 to 1e-12 in the channel decks
     - 31% to 52% less CPU time on the first 30 us, but at 3e-13 the flip-flops missed edges in 7 of 8 windows and the kit's model stopped the tt window (the design note on the channel window cost)
     - no
   * - reltol of 3e-4, trtol of 2, abstol of 1e-10 or itl4=30 in the channel decks
     - reltol cut iterations by a quarter but lets a flip-flop change state between edges; the others moved no time point or less than 2%
     - no
   * - trap, or trtol of 2 or 3, in osc_sweep
     - 11% to 33% fewer time points in one input, but signoff's osc_sweep of kevco_core.toml then stopped with "Timestep too small" at one to four corners (the design note on osc_sweep's CPU time)
     - no
   * - Leaving out the power deck's time before RUN rises
     - about a third of the deck, but RUN rises only on the 18th clock edge after RST_N, so the deck cannot start later without another counter
     - no

Single runs
~~~~~~~~~~~

The ngspice runs of ``make channel-check`` print their own CPU time, and these come from its log in each CI run. The runs of signoff's clocked decks are ``signoff sim signoff/kevco.toml BENCH --corner CORNER -j 1`` under ``/usr/bin/time``, seven at a time on the machine, on the fixture that drives CLK from the inverter.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (b20550f, in its CI run)
     - After (in its CI run, or by hand)
   * - Channel window, step-limited build, ss_cold, 0.1, 0.25 and 0.4 V
     - 505.4, 618.2 and 723.5 CPU-s
     - 350.4 at 0.1 V (4a3a8f4); 376.6, 499.5 and 569.4 (aed76e6)
   * - Channel windows at tt and ff_hot, step-limited build
     - 492.5 to 766.5 CPU-s, six runs
     - not run, since signoff judges these corners
   * - Reset-pulse window, step-limited build, ss_cold, 0.1 V
     - 481.4 CPU-s
     - 386.3 CPU-s (4a3a8f4), 379.2 (aed76e6)
   * - Power deck, step-limited build, tt
     - 1380.6 CPU-s
     - not run, since signoff's own run goes through
   * - Agreement runs between the windows, step-limited build
     - 96.7 to 162.9 CPU-s, six runs
     - not run
   * - Model block runs (osc_sweep and .noise), step-limited build
     - 118.0 to 131.6 CPU-s, three runs
     - not run (110.1 CPU-s at ss_cold in aed76e6)
   * - signoff's channel deck, kit's build, three windows in one run
     - stopped at 167.0 us of the second window at ss_cold
     - 1270.2 at tt, 1277.6 at ff_hot, 1237.4 at ss_cold (by hand)
   * - signoff's power deck, kit's build, tt
     - stopped at 27.5 us of its 40.5 us
     - 970.5 CPU-s with KLU, 1121.4 without (by hand)
   * - signoff's agreement bench, kit's build, block runs and five inputs
     - stopped at 40.5 us of its first input at ss_cold
     - 571.0 at tt, 565.5 at ff_hot, 569.1 at ss_cold (by hand, before the agreement deck wrote CLK, SD and RUN too, which changes no time point)
   * - signoff's osc_sweep, kit's build, tt at 1.2 V and 27 C
     - 134.0 CPU-s, by hand beside the run before
     - unchanged deck

The step-limited windows fell by a quarter to a third, from the x86-64-v3 build, the inverter and a lighter load.

On 2 cores
~~~~~~~~~~

On 2 cores .ci/run gives kevco.toml two jobs and ``make channel-check`` one, and the three small configurations and kevco_core.toml one each. The least wall time is the larger of the total CPU time over two cores and each part's CPU time over the jobs that it gets, plus the serial ``make test``. For the run after, that is 192.8 / 2 = 96.4 minutes, against 83.4 for kevco.toml's 166.8 CPU-minutes over its two jobs, 12.3 for ``make channel-check`` and 11.0 for kevco_core.toml, so about 98 minutes with ``make test``, within CI's limit of 120. Scaled by the two runs of b20550f on other machines (249.5 and 498.2 CPU-minutes against 335.2 here), a 2-core machine of the faster kind would need about 73 minutes, within the aim of 110, and one of the slower kind about 145, over CI's limit.
