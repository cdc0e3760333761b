Design review
=============

The plan of KEVCO was read by reviewers who had no part in it, and each finding below came with a failing case. The table gives the fix and the test or run that shows it holds. A finding whose test is not built yet says so, and stays in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A dead ring passes the midscale rows: every node rests at the odd ring's trip point, COUNT is 0, 0 and 0, and the midscale error is 0 counts.
     - Critical
     - The ring has an EN input that holds one stage while the conversion is not running. The channel post prints no figure when SD never toggles, when COUNT disagrees with the ones of SD, or when the count span is under 61 counts. The osc_sweep deck prints nothing for an input with fewer than six periods.
     - ``tests/test_counts.py`` (flat SD and disagreeing COUNT refused) and ``tests/test_posts.py`` (span under 61 counts refused). Every window of ``make channel-check``, whose post states for each input that COUNT equals the ones of SD and the FM edges.
   * - The start-up bench compares the bias with itself: a .op from zero lands on the zero-current state, and a settle time of 0 us passes with a dead bias.
     - Critical
     - The reference current comes from a .op with a .nodeset into the running state and must lie within 30% of n UT ln(K) / R. The figure is the last exit from the 5% band after the ramp ends, and nothing is printed when the current never enters the band.
     - The startup bench at every corner and both ramps, and the planted fault ``tests/faults/bias_no_startup.patch``, which must fail bias_startup.
   * - The 256-clock count cannot reach 50 dB: the window count is a first difference at 3.9 kHz and gives about 45.5 dB with the full-span sine.
     - Critical
     - model_snr is measured on the 1 MHz SD stream. The snr bench prints the SNR of the window count as a figure of its own, and the datasheet states that a sinc-squared decimator is needed.
     - The snr bench at every corner, which prints snr_db on SD and count_snr_db on the window counts. ``tests/test_spectrum.py`` runs an ideal phase accumulator at the 1 MHz clock with the full-span sine at 625 kHz/V. Its count gives 43.9 dB, inside the test's 43 to 48 dB. Its SD gives 63.70 dB, under the 65 dB of this case, because the accumulator advances exactly 3125 half cycles in each period of the sine and its quantization pattern repeats. That case stays in as a listed miss (a strict xfail that ``make test`` prints).
   * - The first window counts an edge that never happened: with FM high at reset release, the second and third flip-flops differ for one clock.
     - Major
     - The ring is held with FM low, the flip-flops' reset value, and one synchronized RUN releases the ring, the flip-flops and the counter on the same clock edge.
     - Every window of ``make channel-check``, in which the FM edges that the first window's SD bits cover must equal its ones of SD, and the reset-pulse window, which must count as the window from rest does. The logic bench case ``fm_high_release``, in which FM is high both as RST_N falls and as it rises, for 8 releases at sub-clock times.
   * - osc_sweep steps its input through the 20 us sensor pole, so the mean input lags by up to 22 mV and bends the fit.
     - Major
     - Each input is its own run from its own operating point (alterparam and reset), and only then is EN released.
     - The osc_sweep bench, whose log shows one operating point and one transient for each input.
   * - The ring capacitor was sized 30% small, so the fast case runs at about 437 kHz, above the 400 kHz row, and loses edges against the 1 us clock.
     - Critical
     - 1.25 pF of cap_cmim a stage, and the node capacitance confirmed from a timed tt run before the core is drawn.
     - osc_fmax at every corner and at both supply and temperature ends, and the node capacitance note in ``doc/notes/``.
   * - The midscale budget had no margin at ff_hot: with 2 counts of quantization an oscillator that just meets 1% gives 3.9 counts.
     - Major
     - The conversion starts the ring and the window on one clock edge, which keeps the quantization part of the midscale error under 1 count.
     - channel_midscale at every corner in ``make channel-check``, which stands in for the signoff row while the kit's model stops the channel deck.
   * - The plan's run costs exceeded its own CPU budget.
     - Major
     - agreement times six periods, osc_sweep starts each input from its operating point, the power deck averages 16 to 20 clock periods, and each bench's cost is measured.
     - The cost table in ``doc/costs.rst``, from ``signoff sim`` at tt.
   * - The supply sets the gain, not the clock alone, and supply noise in the band becomes frequency noise.
     - Minor
     - The transfer is stated as proportional to VIN / (R C VDD), and osc_sweep prints the supply sensitivity.
     - The figure vdd_sens_pct_per_v of osc_sweep, and the supply-noise budget that ``make datasheet`` writes beside the SNR.
   * - The mirror's cascode bias has a dead state: the current that biases PC flows only through cascodes gated by PC, so after a supply ramp PC stays near VDD, the follower carries nothing and the ring never starts. Every bench that starts from an operating point passes on such a chip.
     - Critical
     - The PC bias current comes from an uncascoded pMOS gated by PB, which conducts as soon as the follower pulls DRN down. The startup_core bench ramps the whole analog chain from zero supply with no operating point and no node set.
     - core_startup at every corner, both ramps and both input ends, and the run of the earlier mirror through the same bench in the design note on the mirror's dead state.
   * - Start-up time was measured at the last exit from the 5% band: a current that leaves the band upwards at 8 us and returns for good at 90 us gives 8 us, and a slow start that enters without overshoot gives no exit at all.
     - Major
     - settle_us is the last time after the ramp's end at which the current lies outside the band, and no figure is printed when the run ends outside it. The measurement is a Python post.
     - ``tests/test_settle.py``: an overshooting waveform that returns late, a slow one that enters without overshoot, one that never settles, and a truncated file.
   * - The kit's flip-flops do not simulate through a window: the kit's compiled PSP model has no Newton step limiting, the iterates inside a latch edge run to a NaN, and ngspice stops with "Timestep too small". Runs that finish can miss toggles at the default trtol.
     - Critical
     - A project build of the kit's PSP 103.6 source with step limiting (``make osdi``), trtol=1 in every deck with flip-flops, a channel post that checks SD against the FM edges, and 'tool:' rows with ``make channel-check`` as their stand-in.
     - ``tests/test_psp_limited.py`` (I-V, C-V and transients against the kit's build), ``make channel-check`` at every corner in CI, and the smallest failing deck in the design note on the flip-flop NaN.
   * - The first CI took 329 CPU-minutes and 74 minutes, and a machine with 2 cores would need 165 minutes against the 120-minute stop.
     - Major
     - osc_sweep holds its flip-flop's clock high and stops six periods after the first FM edge, the reset synchronizer moves into the logic block so that two flip-flops stay on transistors, and ``make channel-check`` runs beside signoff.
     - The cost table in ``doc/costs.rst``, from ``signoff sim`` at tt and from the CI rehearsal's log.
   * - Wrong latch behaviour went unseen: the post compared COUNT with the ones of SD, which the same flip-flops make, so a missed sample changes both alike.
     - Major
     - The post also counts the FM edges over the interval that the window's SD bits cover and refuses a window whose ones of SD differ from them.
     - ``tests/test_counts.py`` (a window in which SD drops one FM edge is refused), and every window of ``make channel-check``.
   * - startup_core could never print at 0.1 V, because three FM periods need 54.6 us at tt against the 50 us window.
     - Critical
     - The bench asks for two rising edges of FM within 50 us of EN rising.
     - core_startup at 0.1 V at every corner.
   * - startup_core's sensor capacitor started at 0 V, so the follower current settles 60 us after t = 0 from the sensor alone, and a reference checked against the nominal 200 kohm fails at ff_hot.
     - Major
     - The sensor source is on from t = 0, the supply ramp starts at 200 us, and the reference uses the resistor read at the corner.
     - core_startup at the 10 us ramp at every corner.
   * - The CI budget was short by about 80 CPU-minutes: a held clock divides osc_sweep's cost by about 2.7, the power deck holds 35 flip-flops on transistors, and agreement needs a clocked channel.
     - Major
     - The power deck averages 16 to 20 clock periods, the supply steps leave the later mismatch samples, ``make channel-check`` runs beside signoff, and the cost table holds measured figures.
     - The cost table in ``doc/costs.rst``, which says whether CI fits 2 cores.
   * - model_agreement had no stand-in, because its transistor run needs clocked flip-flops and stops with the kit's model.
     - Major
     - ``make channel-check`` times FM over every whole period of its windows and compares it with the model's frequency from block runs at the same corner, through the agreement bench's own comparison.
     - model_agreement at every corner in ``make channel-check``, and signoff's agreement bench wherever its run with the kit's model finishes.
   * - A short reset pulse restarted the ring at an unknown phase, because RUN fell for only 2 to 3 us while a ring at 0.1 V needs about 4.8 us to come to rest with FM low.
     - Major
     - RUN rises on the 18th clock edge after RST_N rises, at least 17 clock periods later, from a two-flop synchronizer and a 16-clock hold in kevco_decimator.
     - The reset-pulse case of ``make channel-check`` at ss_cold and 0.1 V, and the logic bench case ``one_clock_reset``, in which 10 pulses of one clock must each hold RUN low for at least 16 clocks and leave the next window's count equal to the FM edges.
   * - The FM-edge check allowed the very error it was for: a difference of one let a single dropped edge through, and one count is the whole margin at ff_hot.
     - Minor
     - The post requires equality, except where an FM edge lies within 1 ns of a boundary clock edge.
     - ``tests/test_counts.py``: a dropped edge is refused, an edge 0.7 ns after the boundary clock edge may differ by one, and an edge just outside the interval is not counted.
   * - The ring's frequency extremes lay outside the corners: slow MOS with low R and C at 1.08 V and 0 C ran at 371.97 kHz at 0.4 V, and fast MOS with high R and C at 1.32 V and 70 C gave a span of 125.50 kHz, while osc_sweep's stop time of 1 us + 15 us / VIN timed no input at 41.9 kHz.
     - Major
     - Two cross corners, ss_cold_bcs and ff_hot_wcs, in the locked limits for the oscillator rows, core_startup and core_linearity. osc_sweep's stop time is 1 us + 20 us / VIN, which allows 8.4 periods at 0.1 V at the slowest corner against the 6.7 that it times.
     - The oscillator rows and core_startup at all five corners in ``signoff run signoff/kevco.toml``, and core_linearity at all five in ``signoff run signoff/kevco_core.toml``.
   * - The agreement row did not look at the model's output: the model bench timed its frequency from the integrated phase, at three of the cubic's own fit points, so a model whose FM ran at twice its rate, or that had no XOR, still agreed.
     - Critical
     - The model places FM's edges at the times within each clock period at which its phase crosses them, and its bench times the frequency from those edges over whole periods. The agreement compares it with the whole channel at 0.1, 0.175, 0.25, 0.325 and 0.4 V, and ``make channel-check`` also compares the model's first-window count with the channel's COUNT at 0.1, 0.25 and 0.4 V, within one count.
     - ``tests/test_agreement.py``: a copy of the model with ``tests/faults/model_fm_doubled.patch`` fails the frequency comparison against the recorded tt channel, a copy with ``tests/faults/model_no_xor.patch`` fails the count comparison, and the real model passes both. model_agreement in signoff's agreement bench and in ``make channel-check`` at tt, ss_cold and ff_hot.
   * - The README's set-up failed on a fresh machine: ``make build`` stopped with "No module named 'gdstk'", and only .ci/run made the virtual environment.
     - Major
     - The Makefile makes build/venv from requirements.txt and runs every Python step in it, and .ci/run calls ``make test``, the README's test command.
     - CI on a clean clone with an empty HOME, and ``make channel CORNER=tt VIN=0.25`` on a clean clone with an empty HOME (see the cost table).
   * - The reset test passed a counter that never ran: with the window phase left out of reset, Icarus kept RUN a known 0, and the test printed no unknown output and judged no window.
     - Minor
     - The reset test checks that RUN rises on the 18th clock edge after RST_N and stays high, and that at least two VALID pulses follow. It runs on the RTL and on the Yosys netlist with the kit's cell models, where x-optimism does not hide state. A wrong release gives no figure unless an output went unknown, and the count of unknown outputs otherwise.
     - ``tests/test_logic.py`` (on a copy with ``tests/faults/reset_phase_free.patch`` the gates show 11 unknown outputs and the bench prints them, and the RTL alone gives no figure), and the planted fault of the same patch on logic_reset in ``signoff/kevco.toml``.
   * - The transfer was stated as VIN / (R C VDD), while the measured supply sensitivity is -98 to -117 %/V against -76 to -93 %/V from 1/VDD, and a slower MOS makes the ring run faster.
     - Minor
     - The README, the datasheet and the design note on the ring's supply sensitivity give the measured dependence. benches/ring_supply.sp shows that each node swings to within about 80 mV of the far rail before the next stage answers, and that the source current sags by 8 to 17% at that point as the cascode's VSD falls to 6.5 to 9.6 mV.
     - osc_sweep's figure vdd_sens_pct_per_v at every corner, and the run of benches/ring_supply.sp in the design note.
   * - CI took 94 minutes of its 120 and 585 CPU-minutes: the channel decks, about an hour each, started 31 minutes into the run, behind the 22 osc_sweep runs.
     - Major
     - Both signoff configurations and ``make channel-check`` simulate Magic's extraction with each device's fingers merged and the rail dummies dropped (kevco/merge.py), which signoff matches with the schematic before it simulates it. That cut the channel window to 4.8 to 9.7 CPU-min and the kit-model channel runs to 17 to 18 minutes. kevco.toml also lists the channel, power and agreement benches first, which did not move signoff's order of runs, because signoff starts them in the order of the locked rows.
     - The cost table in ``doc/costs.rst``, from the CI rehearsal's log, with the time on 8 and on 2 cores.
   * - The model's current noise left out the mirror: control_noise sensed the follower's drain, 105 pA rms in band at tt and 0.25 V, while a ring-source replica carried 195 pA rms, and scaling the model's noise by 2.1 moved its SNR at tt from 65.8 to 64.1 dB.
     - Major
     - The noise deck refers the sinks' gate line NB to the input, which holds the follower, the mirror input, the replica leg and the sink diode, and multiplies it by the V-I transconductance. It also prints the sources' gate line PB and the follower current. The design note on the control-current noise estimate says what the estimate leaves out.
     - The control-noise run inside the snr bench, and model_snr at tt, ss_cold and ff_hot.
   * - The restorer drew 16 uA peak at tt and 47 uA at ff_hot with 1.32 V and 70 C, against its comment of under 10 uA.
     - Minor
     - The comments give the measured peaks, which come from the minimum-size output inverter, and the average of 0.04 to 0.44 uA that the power budget carries.
     - supply_power in ``make channel-check``, which includes the restorer.
   * - The SNR's noise sum started at 19 Hz, not at the band's lowest bin.
     - Minor
     - The spectrum subtracts the window-weighted mean, which removes the mean's whole main lobe, and sums the noise from bin 1 (3.8 Hz).
     - ``tests/test_spectrum.py``: an 8 Hz tone that carries the band's noise power lowers the SNR by 2.9 dB, and a large offset leaves it unchanged.
   * - The flow timed both Liberty corners with the nominal SPEF, and the datasheet gave tt as the corner of the slack rows.
     - Minor
     - The flow times the slow corner with the capacitance scaled up by 1.12 and the fast one scaled down by 0.88, as signoff's own timing does, and prints the Liberty and RC corner of each worst slack, which the datasheet names.
     - ``tests/test_flow.py`` (the scaled SPEF and the worst-slack lines), ``tests/test_datasheet.py`` (the slack rows' corners), and flow_setup_slack and flow_hold_slack.
   * - The sink diode XM5 sat 130 um from the first sink, unmatched.
     - Minor
     - XM5 is drawn beside the middle sink, at the centroid of the five, in the same orientation and size, and its gate bar carries NB along the row.
     - DRC and LVS of ``signoff run signoff/kevco_core.toml``.
   * - opamp_loop lacked the channel's wire loads.
     - Minor
     - opamp_loop carries the same estimated wire loads on GATE, IIN and FM as the other benches.
     - opamp_phase_margin at tt, ss_cold and ff_hot.
   * - The mirror's XR1 dropped 1 to 2 mV with no stated purpose.
     - Minor
     - Its comment gives its purpose: it keeps IIN and PB apart as ports of the mirror, since two ports join only through a device and LVS takes no ideal part. It drops 1.5 mV at 1.26 uA and adds no current noise.
     - LVS of the drawn core, and osc_sweep.
   * - The generated files in tests/cases/ did not say so.
     - Minor
     - Each generated case names its generator in its first line, and the cases written for a test say so. The wrdata reader skips a leading comment line.
     - ``tests/test_counts.py`` (a leading comment is skipped, and a file of only a comment is refused).
   * - ``make test`` hung for good with TERM unset: every Yosys run inside pytest waited on yosys-abc, and yosys-abc on its input, both at 0% CPU, while kevco/logic.py limited CPU time only.
     - Major
     - Every external tool run has a wall-time limit beside its CPU limit (kevco/tools.py, and ``timeout`` with ``prlimit`` in the Makefile) and fails with the tool's name and the tail of its log. Every Yosys run gets TMPDIR=/tmp, since the hang needs TERM unset or dumb and a TMPDIR of 36 characters or more (the design note on the Yosys hang).
     - ``tests/test_logic.py`` maps the counter with TERM unset under a TMPDIR of over 100 characters. ``tests/test_tools.py`` stops a tool that sleeps at its wall-time limit, with its children, and a tool that spins at its CPU limit. The CI rehearsal of the cost table ran with TERM unset.
   * - CI fitted only a fast 8-core machine: the same design took 37.2 minutes and 249.5 CPU-minutes on one machine and 74.8 minutes and 498.2 CPU-minutes on another, and 2 cores would need over 120 minutes.
     - Major
     - The lock splits the midscale and agreement rows by corner, and ``make channel-check`` stands in only for the 'tool:' rows of ``signoff/pending``. The channel fixture drives CLK from a kit inverter, with which signoff's own runs of every clocked deck went through, so no 'tool:' row is left and the stand-in runs only the reset-pulse window and its reference. signoff's agreement bench compares the model's ones of SD with the channel's, the power deck is factored with KLU, and the step-limited PSP build targets x86-64-v3 where the CPU has AVX2 and FMA.
     - The cost table, with the CPU-minutes of a whole CI run before and after on one machine, side by side.
   * - A later 'tool:' row at tt or ff_hot would have had no judge: the stand-in ran a fixed list of rows, so a tt window that signoff could not finish would have passed CI unjudged.
     - Major
     - ``make channel-check`` plans its runs from the 'tool:' rows of ``signoff/pending``, each at the corners of its own locked row, and fails on a 'tool:' row that names no row it can run. The reset-pulse window and its reference window at ss_cold run in every case. The count comparison that the stand-in made at its own corners now runs inside signoff's agreement bench at every corner: the ones of the model's SD over each run's clocks after RUN must equal the channel's within one, so a model whose counting is wrong fails at every corner.
     - ``tests/test_agreement.py``: a 'tool:' row for channel_midscale_tt plans the three tt windows, a 'tool:' row for a row of no channel, power or agreement bench fails the plan with CHANNEL-CHECK FAIL, and the model without its XOR misses the first-window counts at ss_cold (133 against 31 counts at 0.1 V) and the ones of SD over the agreement runs' clocks at all five inputs. model_agreement_tt, _ss_cold and _ff_hot in the CI rehearsal of the cost table.
   * - A 2-core machine was priced by its total CPU time alone, while .ci/run gave kevco.toml one job there, so it took its own CPU time.
     - Major
     - .ci/run gives kevco.toml three quarters of the cores and at least two jobs, and ``make channel-check`` a quarter and at least one. The cost table gives the 2-core time as the larger of the total over two and each part's CPU time over the jobs that it gets.
     - The cost table, from the per-part CPU times that .ci/run now prints: about 98 minutes on 2 cores of the machine that measured it, and about 73 on the faster machine of this finding.
   * - The priced levers did not reach the CPU bar: the stand-in's cut leaves about 78% of the CPU time, ordering saves wall time only, and the merged core was already counted.
     - Major
     - Each lever was measured side by side on one machine and is listed in the cost table, kept or not. Kept: the stand-in's cut, the inverter that drives CLK (7% fewer Newton iterations a clock edge, and every kit-model run through), and the x86-64-v3 build (12% less CPU time a channel deck). Not kept: a larger chgtol, which lets the flip-flops miss and stopped the kit's model, sharper clock source edges and trap or a larger trtol in osc_sweep, which stopped the kit's model at some corners. Also kept: the count comparison inside signoff's agreement bench, and KLU in the power deck (13% less CPU time there). The rehearsed CI run took 192.8 CPU-minutes, 57.5% of the 335.2 of the run before on the same machine.
     - The cost table and the design notes on the channel window cost and on osc_sweep's CPU time.
   * - The channel's ports could not carry the window modes: with COUNT[8:0] and no WINDOW or LENGTH, a 1024-clock window at tt and 0.4 V counts about 512, which nine bits read as 0, and every transistor bench holds WINDOW at 0, so nothing would have caught it.
     - Major
     - kevco_channel has the ports VDD VSS VIN CLK RST_N WINDOW[1:0] SD FM COUNT[14:0] LENGTH[1:0] VALID, the d_cosim wrapper carries all of them, and the channel post reads all fifteen COUNT bits and refuses a window whose LENGTH differs from its setting. The logic bench drives the d_cosim wrapper beside the model and compares its outputs bit for bit, in a case whose count exceeds 511.
     - The logic bench cases ``window_1024`` (counts of 512) and ``window_16384`` (8192), in which the wrapper must match the model's counter on every clock, and ``tests/test_logic.py``, in which a wrapper with two COUNT bits swapped fails the bench. ``tests/test_cosim.py`` runs the co-simulated counter alone in ngspice with SD high on every clock, where COUNT must read 1024 and LENGTH 1 at WINDOW = 1, and a subcircuit with COUNT10 and COUNT9 swapped reads 512. ``tests/test_counts.py`` reads a generated 1024-clock window of 512 counts and refuses it read as a 256-clock window. The 1024-clock window on transistors of ``make channel CORNER=tt VIN=0.25 WINDOW=1``, recorded in the datasheet.
   * - The logic block's row described the reset without its 16-clock hold, so a counter built to it would raise RUN 2 to 3 us after a one-clock RST_N pulse, before a ring at 0.1 V has come to rest.
     - Major
     - The counter keeps the two-flop synchronizer and the 16-clock hold in every window mode, so RUN rises on the 18th clock edge after RST_N, and WINDOW is taken on that edge.
     - The logic bench, which fails a RUN that rises on any other edge, in every case and mode, with the case ``one_clock_reset``. The reset test on the RTL and on the gates, which also requires the VALID pulses of a 1024-clock window with LENGTH 1. The reset-pulse window of ``make channel-check`` at ss_cold and 0.1 V.
   * - The wider counter was not priced in the power deck, which runs the mapped logic on transistors: the counter grows from 30 to about 52 flip-flops.
     - Major
     - The mapped counter has 51 flip-flops and 203 cells, against 30 and 117. Its power deck was measured against the one before on the same machine, side by side, before the counter landed.
     - The cost table, section Window modes: the power deck with the step-limited build took 2553.4 CPU-s against 1425.3 (1.79 times), side by side, and supply_power gave 14.67 uW against 14.06 uW. signoff's own power deck now runs through with the kit's model, and the whole CI run took 402.5 CPU-minutes against 378.0 before (106.5%) on the same machine.
   * - The resolution figure would have measured where the input falls: at a constant input the counts take only the two values next to 2 f T, with rms sqrt(p (1 - p)) for a fractional count p, 0.46 count at 0.25 V and about 0.05 count 1 mV higher at WINDOW = 0.
     - Minor
     - ``make resolution`` pools the rms of each mode over 16 constant inputs whose expected counts step by 1/16 count across one count, with 64 windows at each after the first, at every corner, and gives the quantization part of the same runs with the noise off beside it. The model's noise follows the flicker shape of the .noise fit, S(f) = S_w + K / f, so that the long windows see the low-frequency noise.
     - ``tests/test_resolution.py`` (the pooled rms of two inputs in either order, counts of two values that give sqrt(p (1 - p)), the 16 inputs stepping the expected count by a sixteenth, a short or garbled count file failing), ``tests/test_model.py`` and ``tests/test_noise.py`` (a known fit gives back S_w and K, a fit that misses the band total by over 1 dB or a garbled density line fails, and the noise source follows the fit within 1 dB from 0.03 Hz to 1 kHz in runs at three steps). ``make resolution`` at commit 75cc31e, whose table is in the datasheet: 0.403 to 0.414 count at WINDOW = 0 and 1, against 0.409 to 0.411 for quantization alone, and 49 to 56 uV rms at the input at WINDOW = 3.
   * - Each half of the op-amp loop would have run its partner with no load: a drawn block loses its estimated wire loads, and each loop configuration ran the other half as its schematic, so the loop's phase margin at the cross corners was never judged with real loads on GATE, SRC and DRN.
     - Minor
     - The bias reference, the op-amp and the V-I converter are drawn, and their schematics carry no estimated wire loads. kevco_opamp.toml and kevco_vi.toml read the other half of the loop, the bias reference and the core from the merged extractions that ``make layout`` writes, ahead of the deck, so ngspice keeps those in place of the deck's schematics. kevco.toml names the layouts of all four blocks, so every row of the channel runs on the extracted chain.
     - opamp_phase_margin in kevco_opamp.toml and kevco_vi.toml at all five corners and both input ends, in the CI rehearsal at commit 730b638 (the cost table, section Drawn chain): 82.38 deg at worst (ss_cold_bcs, 0.4 V), against 55.
   * - A missed stretch row was printed nowhere that CI lists: osc_linearity_stretch missed at 0.6834% of span (ff_hot, 1.08 V, 70 C), and signoff prints it as a note and gates nothing, but signoff/pending did not list it and no attempt at it was recorded.
     - Minor
     - While it was missed, the stretch row stood in ``signoff/pending`` under a key with no colon, with its best figure. The ring's sources and NB leg are now degenerated by a pMOS in triode and the switches are 2 um wide, so that the compensation follows temperature and supply. The row is met at every corner and end, and its pending row is removed.
     - osc_sweep of kevco.toml at all five corners and four ends in the CI rehearsal at commit e5f04a2 (the cost table, section Stretch linearity): 0.2541% of span at worst, at ff_hot, 1.08 V, 70 C. The design note on stretch linearity over temperature and supply records the analysis and the one attempt.
   * - The loop's feedback was positive: the 4:1 copy sourced I_in / 4 into SUM and the DAC sank SD I_d from it, so more ones raised LF, sped the ring and gave still more ones, and at tt and 0.25 V LF ran to a rail within tens of microseconds, with counts that did not follow VIN.
     - Major
     - The input copy sinks I_in / 4 from SUM through an nMOS 1:1 mirror, and the DAC sources SD I_d into SUM through its pMOS cascoded copy, so dLF/dt = (I_in / 4 - SD I_d) / C1. The loop window's deck ends the run with no figure when LFS reaches 0.1 V or 0.95 V after RUN, as a loop that has lost its balance does.
     - loop_count_tt of ``signoff/kevco_loop.toml``, and the planted fault ``tests/faults/dac_steering_swapped.patch``, which swaps the DAC's steering and must fail loop_gain_error. In the CI rehearsal at commit 1271b6b (the cost table, section Loop mode) signoff's own loop window at tt and 0.4 V, with the kit's model, counted 114 against 113.78, with SD equal to the FM edges in both windows. The kit's model now stops signoff's clean tt window, so the fault is judged on the balance, a DC run that signoff finishes at every corner. With the fault applied the balance gives a gain near -1 and a gain error of 199.94 to 200.02% at all five corners and both supply ends, against 0.012 to 0.125% on the clean tree (``signoff sim`` of loop_balance at commit e7f9dce, and the CI rehearsal at commit c23ce69).
   * - The loop's op-amp could not carry a clock's net current: it leaves SUM only through C1 into LF, up to 1.23 uA at ff_hot, and a class-A side cannot exceed its quiescent current.
     - Major
     - The loop's op-amp has a push-pull output whose nMOS side takes its gate from the pair's diode side, so it sinks up to twice its current at rest, and its pMOS side sources 1.5 uA. The DAC's dump node is held at 0.6 VDD by a 3.2 R rppd string, which carries I_d while SD is low, so the steered node barely moves between SUM and the dump.
     - ``benches/loop_block.sp`` at five corners: SUM moved by 2.3 to 4.1 mV while the output sank 1.5 uA and by 1.1 to 1.4 mV while it sourced 1.5 uA, with LF at the reference. loop_count_tt, whose count holds 2 counts of quantization and 1% of gain.
   * - The ripple budget divided a clock's charge by C1 + C2, where it sits on the capacitance nearest the gate, and the ring could reach 480 kHz, so a clock could hold two ring transitions.
     - Major
     - C1 alone sets the loop's bandwidth, with no series resistor, and the smoothing pole is an rppd and cap_cmim ahead of kevco_gm's gate near 200 kHz (721 kohm and 1.02 pF at tt).
     - ``make loop-fastest``, a recorded run that is not in CI, at ss_cold_bcs and 0.1 and 0.4 V, which gives the fastest ring frequency of each run and needs SD equal to the FM edges in both windows. On the circuits and decks of commit b3b8329 its 0.1 V run gave 268.1 kHz at most and its 0.4 V run 331.9 kHz, with SD equal to the FM edges in both windows of each. The loop window in CI needs SD equal to the FM edges at tt, where ``make loop-counts`` found 287.9 kHz at most, at 0.4 V.
   * - The loop's blocks could start dead, and the filter could not be reset: a cascode biased only through cascodes gated by that bias stays dead for longer than the 64-clock hold, and kevco_loop had no RUN port, so 64 us of I_in / 4 would have left LF at a rail.
     - Major
     - Every new cascode takes its bias through a path that conducts in the zero state: the DAC's from NBIAS, which the bias block starts on its own, and the loop copy's from an uncascoded pMOS gated by the input diode. kevco_loop takes RUN, and a pMOS switch shorts C1 while RUN is low.
     - loop_startup_dac and loop_startup_copy of ``signoff/kevco_loop.toml`` at ss_cold and ff_hot: an RST_N pulse that changes MODE from the open mode, with no node of the new blocks set, and I_d and I_in / 4 within 5% of a .op with .nodeset into the running state when RUN rises. loop_opamp_pm_shorted and loop_opamp_pm_integrating at tt, ss_cold and ff_hot. In the CI rehearsal at commit 1271b6b, with the kit's model, I_d lay within 0.0007% and I_in / 4 within 0.17% of their references, and the phase margins were 113.1 to 122.4 deg.
   * - The loop mode's benches would have broken CI's time limit: three inputs, an LF step and a second power deck would have added 200 to 300 CPU-minutes, and the new blocks add devices to every open-mode window.
     - Major
     - CI keeps one loop-mode window, at tt and 0.4 V, and takes the loop mode's power from its supply current. The logic's share was first the power budget's estimate of 1.8 uW, because the power deck with an ammeter in the counter's supply did not finish (the design note on the power deck's ammeter). It is now the routed counter's power from the flow's report, with the activity of a gate-level run in the loop mode. The other inputs, the step and the fastest ring are the make targets ``loop-counts``, ``loop-step`` and ``loop-fastest``. The loop window's deck ends a run that has lost its balance early, which keeps the planted DAC fault short.
     - The open-mode window at tt and 0.25 V, run side by side with and without the new blocks: 1057.4 CPU-s against 638.9 CPU-s. The CI rehearsals of the cost table, section Loop mode, at commits 1271b6b and 38c4999: 526.3 against 363.1 CPU-minutes (144.9%) and 83.5 against 61.1 minutes of wall time.
   * - The drift row could pass where most chips drift: it ran on the nominal netlist and the mismatch run only at 27 C, while XN1 and XN2 of 1 um by 4 um give I_in / 4 a sigma of about 4% at gm/ID 15, which drifts by about 130 ppm/K at one sigma as gm/ID falls with temperature.
     - Critical
     - Every copy pair is sized for a sigma of its current ratio under 0.5%: XN1 and XN2 6 um by 48 um (288 um2), XL1 and XL3 60 um by 10 um and 15 um by 10 um, and the DAC's XM1 and XM3 18 um by 6 um. Each mismatch sample runs at 0 C and at 70 C on one draw and must hold the drift and the DC linearity on its own.
     - The balance bench ``benches/loop_balance.sp``, which holds SUM at 0.6 VDD and reads I_d and I_in / 4 at seven inputs at 0 C and at 70 C in one run, and its rows in ``signoff/kevco_loop.toml``: loop_gain_error, loop_dc_linearity and loop_gain_drift at all five corners and both supply ends, and loop_drift_mismatch and loop_dc_linearity_mismatch over ten fixed-seed samples at tt and 1.2 V. On the circuits of commit 4542cbf the ten samples drifted by -103.2 to +103.6 ppm/K, and five missed 50 ppm/K. On the resized copies they drift by -13.1 to +17.8 ppm/K (the design note on the loop copies' mismatch).
   * - The resolution target was below the op-amps' own floor: the loop mode keeps the input op-amp and adds the DAC's, whose noise reaches the input scaled by VIN / (0.1875 VDD), so the two alone give about 24.5 uV at tt and 0.25 V and 36 uV at 0.4 V and 1.08 V in a 16384-clock window, against a target of 10 uV.
     - Major
     - The budget expects about 25 uV at tt, prints each device's share of the noise, and names a lower-noise input pair or a chopped op-amp as the step after it.
     - Built. ``python -m kevco.loop_noise`` runs a .noise of the two current paths into SUM at each corner and prints each device's share. At tt and 0.25 V it gave 56.2 uV rms in the band at the input, of which the two op-amps alone give 30.8 uV, as the finding expected, but the flicker of the current copies nearly doubles it (the design note on the copies' noise). The model's loop mode takes that noise at SUM, and loop_model_snr of ``signoff/kevco_loop.toml`` misses its 70 dB with 62.40 dB at tt, with the noise scaled to the whole band (the design note on the loop mode's SNR). ``make resolution`` now gives both modes with the count and with kevco_sinc3's word, and prints each device's share. ``python -m kevco.resolution -j 6 --channel-mode loop`` at commit e6f4def ran the loop mode in every window mode at all five corners: its word at 16384 clocks reads 41.7 to 47.6 uV rms over the corners and 44.4 uV at tt and 0.25 V, of which the op-amps' 30% of the power gives about 24 uV, as the finding expected, and the copies most of the rest (the design note on the loop mode's resolution).
   * - A sinc-cubed filter in the channel would break CI's limit and the loop mode's power: the power deck runs the mapped logic on transistors, and about 300 more flip-flops would take that one single-threaded run past 120 minutes and add 5 to 9 uW.
     - Critical
     - The filter is a logic block of its own, kevco_sinc3, beside the channel, with its power from the flow's report at 1 MHz with SD's activity, and it never enters a transistor deck.
     - ``signoff/kevco_sinc3.toml``, a block configuration of the project's own, in which signoff runs kevco_sinc3's bench, gate simulation, timing, routing, DRC, LVS and the power of its workload. Its power is not in loop_power_tt, and the channel's decks never include it. loop_power_tt takes the counter's share from the flow's report at 1 MHz with the activity of a gate-level run in the loop mode (``make flow``).
   * - The word was wrong after a change of window length, and still flagged valid: with lengths a, a and b the third difference keeps a term in (b - a) t0 squared, so going from 16384 clocks back to 256 the first word reads about -3.7 million times the right value.
     - Major
     - The filter restarts whenever RUN rises or the length changes, and flags no word valid until three windows of one length have passed.
     - kevco_sinc3's self-checking bench (model/kevco_sinc3_bench.sv), which drives WINDOW from 0 to 3 and back among its five runs and compares WORD, LENGTH and VALID on every clock with a direct convolution, and the planted slip tests/faults/sinc3_no_restart.patch, which drops the restart on a change of length and fails the bench in signoff's fault run and in pytest.
   * - The loop has about one clock of delay, not two: an FM edge in one clock sets SD for the next and the DAC's charge for that bit flows through the whole of it, so the integrator sees z^-1 (1 + z^-1) / 2, whose excess phase is omega T, and a bench with two clocks would have read about 14 degrees low at 40 kHz.
     - Major
     - The loop_dynamics bench takes K_ring from the core's own f(I), G_m and the integrator's response from block runs of kevco_loop at the corner and input end, forms the clocked loop with the quantizer's delay and the smoothing pole, and predicts the step's overshoot from the same transfer. C1 is 9.1 pF, so that the unity-gain frequency is 10 kHz or more at ff_hot_wcs and 0.1 V.
     - loop_phase_margin and loop_unity_frequency of ``signoff/kevco_loop.toml`` at all five corners and both input ends, and ``tests/test_dynamics.py``, which checks the clocked loop against its difference equations and a margin computed by hand. With C1 of 10.1 pF the bench found 9.53 kHz at ff_hot_wcs and 0.1 V, under the 10 kHz floor, and with 9.1 pF 10.52 kHz there and 32.97 kHz at ss_cold_bcs and 0.4 V, with 62.09 degrees at least (the design note on the loop dynamics at the corners). ``make loop-step`` compares a recorded LF step at ss_cold_bcs and 0.4 V with the overshoot that the same transfer predicts.
   * - The planted fault that moves a figure of the model was no longer caught: with the op-amp's pair at the kit's default size, signoff's snr runs at tt and ff_hot gave 41.64 and 41.13 dB against 50, but the faulted copy's ss_cold block run stopped in the kit's model at 85.8 us of its osc_sweep, so signoff counted no catch.
     - Major
     - The stop is a NaN of the kit's model on an edge of FM, not a fault of the faulted op-amp: the front end stays quiet, and the same deck runs through with the step-limited build. osc_sweep's block runs for the model (with model_sweep set) cap the time step at 10 ns, which the kit's model follows on the clean and the faulted netlists, and the 30 ordinary osc_sweep runs keep their step. The design is unchanged.
     - The planted fault ``tests/faults/opamp_pair_default_size.patch``, which must fail model_snr at tt, ss_cold and ff_hot. With the cap, ``signoff sim`` of the snr bench gave 41.64, 41.94 and 41.10 dB on the faulted copy and 62.02, 61.06 and 61.10 dB on the clean tree (the design note on the op-amp pair fault's stop). In the CI rehearsal at commit a603751 signoff counted the fault as caught.
   * - Two 'tool:' texts were not what the code did: the loop model's block runs in ``make channel-check`` took the ring's f(I) from the kit's build, where the stand-in was said to use the step-limited build, and the DAC steering fault was aimed at loop_count_tt, whose clean run the kit's model stops, so signoff could count no catch. The tt channel row named the 0.1 V window, where signoff's run had stopped in the 0.4 V window.
     - Minor
     - ``loop_model.block_runs`` passes its build to the ring's core run, so the loop block runs of ``make channel-check`` use the step-limited build throughout, and signoff's loop benches keep the kit's. The fault fails loop_gain_error, whose balance deck signoff finishes at every corner. The balance post reads a negative DAC step as positive feedback and prints a failing gain, with no linearity or drift, instead of refusing it. The faulted window and the redraw left ``make channel-check``. The tt channel row names the 0.4 V window.
     - ``tests/test_loop_model.py`` and ``tests/test_dynamics.py``, in which a fake run records each deck's build. ``tests/test_loop.py``, where ``tests/cases/loop_balance_steering_swapped.log`` gives gains of -1.003 and -1.005 and 200.5%, the same currents steered right 0.5%, a reversed copy and DAC 200.5%, and a truncated log fails. With the fault applied the balance gave a gain error of 199.94 to 200.02% at all five corners and both supply ends (``signoff sim`` of loop_balance on a patched copy at commit e7f9dce), against 0.012 to 0.125% on the clean tree. In the CI rehearsals at commits 11c4c56 and 764289f signoff's faults check of kevco_loop.toml passed its one item, so signoff itself catches the fault.
   * - CI would not land on the slower machines of this workplace: CI of c23ce69 took 73.7 minutes and 406.9 CPU-minutes on an 8-core AMD EPYC, and a machine that takes 2.4 to 2.5 times its CPU time would need about 1000 CPU-minutes. The power deck ran 51 mapped flip-flops on transistors, the ss_cold agreement row's stand-in ran three whole windows, the DAC fault's stand-in redrew kevco_steer and ran a window, every loop-mode run spent a whole 256-clock window on settling, and ``make channel-check`` ran its 37 runs at three jobs after signoff's configurations had ended.
     - Critical
     - The power deck co-simulates the counter, and the logic's share is the routed counter's power in OpenROAD's report with the open mode's gate-level activity at 0.4 V. Each stand-in runs signoff's own bench at its row's corners and nothing more, longest first, and takes the cores that each configuration hands over as it ends. The loop mode counts from a settling span of 64 clocks after RUN. osc_sweep and the agreement deck time two FM periods, and the channel deck runs its fastest ring first. The build runs a job a core, and pytest runs beside signoff.
     - The cost table, section CI cut: c23ce69 took 447.9 CPU-minutes and 78.3 minutes on the AMD EPYC machine with 32 MiB of L3, and commit 764289f, run after it on the same machine, 310.1 CPU-minutes (69.2%) and 46.0 minutes (58.8%), with every locked row that was met still met and the DAC fault caught by signoff. The third attempt, commit b484d39, rehearsed after a055fd6 on the same machine, took 264.2 CPU-minutes (59.0%) and 40.2 minutes (51.3%), so both bounds hold and ci_cost left ``signoff/pending``, by a margin of 1 percentage point in CPU time that this machine's speed can move. It times two FM periods in osc_sweep and the agreement deck, lets signoff's own ss_cold agreement converge, and reads the loop agreement from the loop window bench's own windows. A 2-core machine would still need over 132 minutes.
   * - The loop mode discarded its whole first window as settling: every loop-mode run spent 256 clocks on it (the loop window deck ran to 578.5 us for one counted window), and at WINDOW = 3 a first count came 32.8 ms after RUN, where LFS settles within about 35 us.
     - Major
     - The counter counts no SD bit over a span of 64 clocks after RUN rises in the loop mode, presents nothing and gives no VALID for it, and every window after it has VALID. kevco_sinc3 keeps its windows from RUN's edge, since its first word's settling share is under 0.012 counts of a window.
     - ``make loop-settling`` and ``tests/test_loop_settling.py`` (a closed loop with a known mean trajectory, a flat record, a cut file, a record that ends early, an SD that drops an FM edge). Transistor records at all five corners and both input ends put the settling's share of a first count at 64 clocks within 0.071 counts, within what the measure reads for windows that start after settling (the design note on the loop mode's settling span). The logic bench's loop-mode cases, the reset test and ``tests/test_cosim.py``. The loop window at tt with the step-limited build took 811.4 CPU-s against 1205.1 CPU-s for the deck before the span, run one after the other on one machine.
   * - Three figures of the benches cost more than their rows need: osc_sweep and the agreement deck timed six FM periods of a ring that has no jitter in a simulation, and the fixture's trtol=1 was set before CLK and RST_N came from kit cells.
     - Minor
     - Both decks timed three periods, and since the CI cut's third attempt two, which moved no row's figure by more than a tenth of its margin. trtol stays at 1, because the default of 7 gave the same time points.
     - The design note on the bench cost levers: three periods gave every osc_sweep figure of six within 0.0003% of span and 3 Hz at tt and ff_hot_wcs, and the agreement's 0.1 V input within 0.0004% of span, at 61 to 63% of the CPU time. trtol=7 gave the same 76,697 time points and 79 counts in the tt window at 0.25 V.
   * - The loop margin left out the core mirror's input pole: K_ring is a DC slope and the loop's .ac stops at LFS, while PB carries 7.25 units of 24 um by 4 um gate that only the diode's gm drives, and the sink current lags once more through NB.
     - Minor
     - The loop_dynamics bench runs an .ac of the held core at the balance current (benches/core_input.sp), takes the mean of PB's and NB's transfers, each against its value at 10 Hz, and multiplies Z(f) by it ahead of the clock's images. The pole of PB lies at 413 to 1016 kHz and costs 0.89 to 3.53 degrees.
     - loop_phase_margin and loop_unity_frequency of ``signoff/kevco_loop.toml`` at all five corners and both input ends, and ``tests/test_dynamics.py``, where a known single pole moves the loop's phase by its angle and a missing or garbled mirror_input log fails. ``signoff sim`` at commit 4bee8d4 gave 57.96 degrees at worst (ss_cold_bcs, 0.4 V, 60.29 before) and unity-gain frequencies within 0.1% of before (the design note on the core mirror's input pole).
   * - The spectrum's SNR read 0.82 dB high: the noise was summed over the band's bins less the lobes of the tone and of harmonics 2 to 5 (45 of 262 bins with 2^18 clocks) and not scaled back to the band, and the same function gives the locked model_snr.
     - Minor
     - The band's noise is the mean power of the kept bins times the band's full bin count, and the harmonics' power is their lobes' less that mean, so SNDR counts the noise under them once.
     - ``tests/test_spectrum.py``: white noise of a known 60 dB SNR must read within 0.1 dB on a record of 2^20 samples, and within 0.15 dB in SNR and SNDR on the mean of 128 records of the model's bin layout, where the old rule gave 60.86 dB. ``signoff sim`` of the snr and loop_figures benches at commit 909ae38 gave model_snr 61.30, 60.43 and 60.81 dB and loop_model_snr 62.40, 61.81 and 62.94 dB at tt, ss_cold and ff_hot, each 0.82 dB under before (the design note on the spectrum's noise over the whole band).
   * - The note on the loop mode's SNR overstated what larger copies would give: with its own shares, four times the copies' gate area leaves about 52% of the in-band noise power, 40.6 uV rather than 31 uV, under 3 dB, and noiseless copies still leave the two op-amps' 30.8 uV, under 70 dB.
     - Minor
     - The note gives the corrected analysis, and signoff/pending records it as loop_model_snr's second attempt, with the SNR of the whole band: larger copies would give about 65.2 dB at tt and noiseless copies about 67.6 dB, so the op-amps' flicker must come down with or before the copies'.
     - The design note on the loop mode's SNR, with the .noise shares at tt and 0.25 V and the SNR of ``signoff sim`` of loop_figures at commit 909ae38. Its third attempt ran the model on a trial copy of the schematics at commit e6f4def, with W and L of the copies and of kevco_opamp's pair and load scaled together: four times the gate area gave 67.81 dB at tt, and nine times 70.51, 69.95 and 70.96 dB at tt, ss_cold and ff_hot, with the balance bent at ff_hot. The trial was not kept, and loop_model_snr stays in ``signoff/pending``.
   * - kevco_sinc3's power workload was not the loop mode's: its modulator ran at a density of 0.27 and toggled SD on about 52% of the clocks, where the loop mode at 0.4 V has a density of 0.444 and toggles SD on 89% of them.
     - Minor
     - The workload's second-order modulator runs at 0.444, the loop mode's density at 0.4 V and 1.2 V and the input of the counter's activity bench.
     - ``signoff run signoff/kevco_sinc3.toml --record`` on the sources of commit 286972a ended SIGNOFF PASS and gave 15.93 uW at 1 MHz, against 15.70 uW at 0.27, because the flip-flops and the clock tree draw most of it whatever SD does. runs/signoff.csv holds the new figure.
   * - The loop agreement compared two different stretches: the transistors' FM edges from 40 to 100 us after RUN in a short run of its own, two or three ring periods at 0.1 V, against the model's mean over 16 windows, while the start phase of SD's pattern moves a 60 us mean by 0.6 to 1.0% of span against a limit of 1%.
     - Major
     - The loop window bench runs the counted window at 0.4 V and the same deck at 0.1 V, and reads both sides over the counted window's 256 clocks after the settling span with one function. The frequency row takes the density from the ones of SD corrected by C1's charge at the stretch's ends, C1 (V_end - V_start) / (N I_d T) with V = LF - SUM, which no start phase moves. The model writes a trace of its clocks, SD, LF and FM's edges from RUN, slides the stretch over 128 starts, and the bench refuses a frequency spread over a tenth of the row's limit. The short agreement runs are gone.
     - ``tests/test_loop_agreement.py``: a first-order loop gives I_in / I_d exactly at every start, while its plain ones move, a charge of the wrong sign misses, and a short record, a held ring, a run far from a clock edge and a garbled trace fail. ``signoff sim`` of loop_window at ss_cold gave 0.047% of span with a spread of 0.0074%, and 0.568% of LF's range with a spread of 0.315%. The model's mean from FM's edges would need about 1024 clocks to move by under a tenth of the limit (the design note on the loop agreement over one stretch).
   * - The drift rows left out the DAC's steering charge, which the balance deck, with SD static, never saw. Run at 0 C and 70 C and folded in, it took loop_gain_drift at ss_cold_bcs and 1.08 V from 0.39 to 66.09 ppm/K against 50, because the dump's diode clamp moved with temperature and SUM - dump changed sign.
     - Major
     - The balance deck runs the steering transient at 0 C and 70 C on its own netlist, with SUM at the integrator's REF, and folds (q_rise + q_fall) / (I_d T) into each temperature's gain before the gain error and the drift are taken, mismatch samples included. The dump is held at 0.6 VDD by a 3.2 R rppd string that carries I_d while SD is low, in place of the diode, so SUM - dump stays within 1.3 mV at the end of every zero. It is drawn as seven 351.8 um segments above the divider, with its track away from the steered node.
     - ``tests/test_loop.py`` (a known charge gives a known gain change, a missing or garbled charge line fails) and ``tests/test_steer_layout.py`` (the string against the layout and against 3.2 times kevco_vi's R). On the drawn string ``signoff sim`` of loop_balance gave 1.50 and 0.03 ppm/K at ss_cold_bcs and 0.41 and 0.82 ppm/K at tt at 1.08 and 1.32 V, with the steering term drifting by at most 1.76 ppm/K, and ``signoff run signoff/kevco_steer.toml`` ended SIGNOFF PASS (the design notes on the dump clamp's drift and on the dump's coupling to the steered node).
   * - The loop agreement's frequency rows no longer measured the ring: their figure, the ones of SD corrected by C1's charge, is by C1's charge balance the ratio I_in / I_d with the steering charge whatever the ring does, so a model whose ring table was several percent off met the 1% row, and only the LF row saw it.
     - Major
     - The rows are loop_agreement_density_tt, _ss_cold and _ff_hot, with the figure density_error_pct, and their texts, the datasheet's sentence and the README say that they compare the running loop's density with the model's balance. The LF rows are stated to be the loop mode's check of the ring and kevco_gm in the model. They keep their 2% of LF's range, because the spread of the mean LF over start offsets, 0.32 to 0.43% of LF's range (the design note on the loop agreement over one stretch), is over a tenth of the tighter 1%.
     - The loop_window bench of ``signoff/kevco_loop.toml`` at tt and ff_hot and its stand-in at ss_cold in ``make channel-check``, which prints density_error_pct and lf_spread_pct. ``tests/test_loop_agreement.py``.
   * - The settling span rested on a superseded DAC: the 64-clock span was chosen from transistor records made before the dump's resistor string, with ff_hot_wcs only at its own 1.32 V. Also minor: the steering transient holds SUM ideal, supply_power's From column named only the kit's cells, kevco_sinc3's comment on WINDOW and the datasheet's sentence on the loop rows' supply ends were wrong.
     - Minor
     - The span's first-count records are rerun on the drawn chain as it is (``make loop-settling``). supply_power's From column names the flow's power report, kevco_sinc3's comment gives the loop mode's 64-clock offset, the datasheet names the rows that run at both supply ends, and the design note on the dump clamp's drift says what the ideal SUM leaves out and what the density rows show of it.
     - ``make loop-settling`` on the circuits of commit b544bcf, recorded in the design note on the loop mode's settling span: at 64 clocks every first count's share of settling lies within 0.0475 counts, against 0.026 on the records of commit e76fb16, so no first count moved by 0.1 count and the span stays at 64 clocks.
   * - The clock kept running through the power-down: the two flip-flops held in reset and the clock buffer take about 85 nA at 1.2 V against the 50 nA row, and the routed counter's flip-flops and clock tree 1.2 to 1.5 uW.
     - Critical
     - An sg13g2_and2_2 in the clock buffer's place gates the channel's clock with PD's complement. The kit's latched gate sg13g2_lgcp_1 cost a quarter of every channel deck's CPU time, and the AND gate is safe because every flip-flop behind it is in reset or holds its state when PD changes (the design note on the cost of a latched clock gate).
     - standby_current_tt and standby_current of ``signoff/kevco_power.toml``, whose post refuses a run where the gated clock rose with PD high or CLK did not run. The logic bench's power_down cases, whose counter and model gate their clocks as the channel does.
   * - Gates at VSS left three leakage paths through long nMOS: the bias's XM2A to XM2D with drains at PBIAS, the op-amp's NBIAS copy XMB1, and the follower's leakage through the open mode's switch into the core's mirror, about 60 nA at tt and 0.58 uA at ff_hot.
     - Major
     - kevco_bias opens its string's foot with XMF, clamps NBIAS and PBIAS and heads XMS1 with XMS4 while XMS5 empties XCS. kevco_opamp opens XMB1's drain with XMS, pulls PB to its supply and holds OUT at VSS. kevco_loop opens XS1 through a NAND of LOOPN and PDN. Each block was redrawn and signed off alone.
     - The standby rows at every corner, and signoff/kevco_bias.toml, kevco_opamp.toml and kevco_filter.toml, each SIGNOFF PASS with DRC, LVS, LEF and its row at all five corners.
   * - The energy rows left out the loop mode's standby and the temperature conversions: a loop-mode reading of 16384 clocks costs about 0.47 uJ, and with 50 nA of standby and the counter's leakage a reading a second averages about 0.58 uW against 0.5 uW.
     - Major
     - The average-power target is given for each mode, 0.5 uW in the open mode and 0.7 uW in the loop mode. The datasheet computes each mode's reading from PD's fall to the close of the first window of 16384 clocks at that mode's running power, and the average with the standby current and the counter's leakage. The temperature pair comes with the temperature mode.
     - The datasheet's energy table from supply_power, loop_power_tt and standby_current_tt of one rehearsal, and ``tests/test_energy.py`` and ``tests/test_datasheet.py``.
   * - The new runs and devices did not fit the simulation time budget: wake runs as channel decks, a counted temperature window in CI and about 30 new devices in every channel deck would add about 100 CPU-minutes.
     - Major
     - The wake benches are built as startup_core, with EN low, no clock and no flip-flop, and the standby bench runs 41 us with the clock gated. The devices were priced side by side on one open-mode window before they landed, and the latched clock gate gave way to an AND gate.
     - The cost table, section Power-down: the pricing pairs and CI of the power-down against the commit before, one after the other on the same machine.
   * - The mux's off switches leak 240 to 380 uV into the electrode at ff_hot: with kevco_temp off, VP and VC sit at 0 V, and an nMOS select switch leaks about 1.26 nA/um at ff_hot even at the minimum length, into the sensor's 1 Mohm, against a budget of 50 uV.
     - Major
     - The select switches are pMOS with their gates at VDD when open, 1 um by 0.13 um, with their bodies on INP, so that a closed switch conducts at VSG of 0.29 to 0.38 V. The electrode switch, the only one that stays closed on the electrode, is a 0.15 um by 0.13 um nMOS, because the gate current of a 1 um switch gave 173 uV at ff_hot (the design note on the mux's gate current).
     - mux_leakage_ff_hot of ``signoff/kevco_temp.toml``: the DC run with kevco_temp off and the electrode at 0.1, 0.25 and 0.4 V behind 1 Mohm gave 13.2 uV at ff_hot and 2.0 uV at tt (``signoff sim`` of mux_leakage on the circuits of commit 52715be). The loop mode's balance deck now holds the mux with kevco_temp off, so the loop-mode balance rows include its leakage.
   * - mu cancelled the conversion's offset only where VP equals VC: the offset enters mu as (VC - VP) / (VP + VC)^2 per volt, and with VP equal to VC near 70 C the 3.2 mV of the loop mode's worst sample left 0.5 to 0.7 K at 0 C after the trim. Also minor: pnpMPA's beta rises from 0.87 to 1.52 over 0 to 70 C, the kit gives pnpMPA no mismatch parameters, an uncascoded copy into R2 moves VP by 0.4 to 0.6 K over the supply, and kevco_temp's start-up leg must be armed by its own enable.
     - Minor
     - VP equals VC at 27 C, the trim point, within 0.1 mV at tt and 1.2 V (0.3221 V). B comes from the design and takes up the slow rise of VP + VC. A diode-connected pMOS between XMP3 and R2 gives the copy the core's VSD at every supply. The start-up leg senses the tail bias and is reset while EN is low, so it fires at every rise of EN. The datasheet says that the pnps have no mismatch and that beta rises with temperature.
     - temp_error_tt and temp_supply_tt of ``signoff/kevco_temp.toml``: 0.380 K over 0 to 70 C and 0.035 K over 1.08 to 1.32 V at tt (``signoff sim`` of temp_balance on the circuits of commit 52715be). temp_startup_tt, with a one-clock RST_N between two conversions, and the planted fault ``tests/faults/temp_no_startup.patch``, which must fail it. ``make temp-corners`` for the other corners, recorded in the datasheet. The mismatch row is not built yet and stands in ``signoff/pending``.
   * - The wake hold is lost in ordinary sequences: the counter added it only where a synchronizer that RST_N clears with PD low survived until the release, so RST_N low as PD falls, an RST_N pulse within about 60 us after PD falls, or a power-up with PD high and no RST_N pulse gave RUN 18 edges after the release, against a wake of up to 57.7 us at tt and 0.1 V.
     - Major
     - One wake flag in the always-on cells, which PD sets asynchronously and only the held RUN clears, gives the hold. The documented power-up holds PD high while the supply ramps, since the flag has no value at a power-up with PD low, and the README says so in place of its instruction to pulse RST_N after power-up. RUN rises on the 84th clock edge after PD falls in the open mode and the 132nd in the loop mode, or on the 82nd and 130th after RST_N where RST_N was low as PD fell or pulsed before RUN rose.
     - logic_bench and logic_reset of ``signoff/kevco.toml``: the logic bench and the Icarus reset test, on the RTL and on its gate netlist, run the three sequences from a power-up with PD high and fail on any unknown output. The four planted logic faults are caught on the split RTL.
   * - The standby rows left out the largest standby current: the co-simulated counter draws nothing, and the routed counter's 63.0 nA by the flow's report at tt, about 2 uA at ff_hot by the nMOS off-current ratio, was only printed beside a 10.78 nA figure.
     - Major
     - The standby deck runs the mapped counter on transistors beside the chain at every corner. With the clock stopped its cells leak 41.6 nA at tt and 1214.5 nA at ff_hot, which breaks both rows, so the counter sits behind a 4 um pMOS header with 15 pF of decoupling and a discharge nMOS, in its transistor view circuits/kevco_decimator.spice.
     - standby_current_tt and standby_current of ``signoff/kevco_power.toml`` on the transistor view, whose post refuses a run where the counter's rail stayed up, the gated clock ran or CLK stopped.
   * - The counter's power-up behind a header would lose its own reset: with the clear formed inside the gated domain, PD is already low as the supply returns, so every flip-flop powers up at random while the output holds release.
     - Critical
     - kevco_always_on, on VDD and set by PD, holds the wake flag, a two-flop release of PD, the counter's clear (RST_N and the release) and one gate on each of the counter's 28 outputs, which holds it at its cleared level until the release. The release comes two clocks after PD falls, and the rail is back within 5% of VDD 15 to 34 ns after PD falls.
     - counter_wake_rail and counter_wake_outputs of ``signoff/kevco_power.toml``, on the transistor view at tt, ss_cold and ff_hot, where the kit's model lets signoff's run through at ff_hot since the decks' pivrel of 1e-4 and stops it at tt and ss_cold, and ``make channel-check`` stands in at all three corners. The first count after a wake on transistors is not built and stands in ``signoff/pending``.
   * - Output holds on transistors would make every channel deck about three quarters dearer: 28 kit gates of about 175 MOS against the channel's 259.
     - Major
     - kevco_always_on is logic of its own in rtl/, co-simulated with the counter in every channel deck, and on transistors only in the standby deck and the counter's wake deck. The header, its decoupling and its discharge sit in the counter's transistor view, not in kevco_channel, so every channel deck keeps its netlist.
     - ``tests/test_cosim.py``, which checks the co-simulated subcircuit's and the transistor view's ports against the mapped netlist, its rails and the one gate of each hold.
   * - The power-down and the temperature mode doubled CI's cost: 62.1 minutes and 432.8 CPU-minutes at 024e1fa, about 140 minutes on the slower Xeon kind, and the stand-in's ss_cold windows set its last 18 minutes.
     - Major
     - ``make channel-check`` starts its runs in the order of their expected CPU time from the last CI run, the loop windows at 0.4 V first, with one eighth of the cores from CI's start and the cores that each other part hands over as it ends. One window was profiled by time point and by block, and the levers it suggests were priced side by side.
     - The cost table, sections Channel window profile, Power-down repairs and Power-down repairs: the second and third attempts at the bound, and ``signoff/pending``, which holds the simulation time budget and this work's bound with their figures.
   * - The work items' CI bounds could not hold together: 105% of 432.8 CPU-minutes cannot finish in under 56.8 minutes on 8 cores, and the standby decks with the mapped counter use about 5% alone.
     - Major
     - The repairs' bound is 400 CPU-minutes and 58 minutes on the cost table's machine, with the profile and the scheduling as levers, and the simulation time budget stays in ``signoff/pending``.
     - The cost table, sections Power-down repairs and Power-down repairs: the second and third attempts at the bound. The best figure, commit ea153bd, took 424.9 CPU-minutes and 58.6 minutes, against 339.1 and 47.7 for commit 024e1fa right after it on the same machine, so the bound is missed, and it stands in ``signoff/pending`` after three attempts.
